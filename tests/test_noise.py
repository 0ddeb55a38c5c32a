# ============================================================================
# test_noise.py  Known answers of the ISF, loop shaping and jitter
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.noise import NodeNoise, NoiseError  # noqa: E402

F_OSC = 4.0e9
F_REF = 250e6
SAMPLES = 64
PHASES = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
WHITE = 2.0e-24          # A^2/Hz
Q_MAX = 1.5e-15          # C
OFFSETS = np.array([1e5, 1e6, 1e7])


def node(gamma=None, q_max=Q_MAX, white=WHITE, flicker=0.0):
    gamma = np.sin(PHASES) if gamma is None else gamma
    return NodeNoise(gamma=gamma, q_max=q_max, white=np.full(SAMPLES, white) if np.isscalar(white) else white,
                     flicker=np.full(SAMPLES, flicker) if np.isscalar(flicker) else flicker)


def textbook(f, white=WHITE, q_max=Q_MAX):
    """Sinusoidal ISF, gamma_rms^2 = 1/2: L = (i_n^2/df) / (4 q_max^2 (2 pi f)^2)."""
    return 2 * white / (4 * q_max ** 2 * (2 * np.pi * f) ** 2)


def matches(s_phi, expected):
    return bool(np.allclose(s_phi, expected, rtol=0.03, atol=0))


def nominal():
    return Loop(icp=40e-6, r=6.0e3, c1=16e-12, c2=0.9e-12, kvco=2.5e9, ratio=16, delay=0.5 / F_REF)


# ----------------------------------------------------------------------------
# Ring phase noise
# ----------------------------------------------------------------------------
def test_sinusoidal_isf_gives_textbook_noise():
    assert matches(noise.ring_phase_noise(OFFSETS, F_OSC, [node()]), textbook(OFFSETS))


def test_textbook_level_in_dbc():
    level = noise.phase_noise_dbchz(noise.ring_phase_noise([1e6], F_OSC, [node()]))[0]
    assert level == pytest.approx(10 * math.log10(WHITE / (4 * Q_MAX ** 2 * (2 * math.pi * 1e6) ** 2)), abs=0.05)


def test_doubled_q_max_misses_textbook():
    assert not matches(noise.ring_phase_noise(OFFSETS, F_OSC, [node(q_max=2 * Q_MAX)]), textbook(OFFSETS))


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_swapped_convention_misses_textbook(scale):
    """Double-sided where single-sided is meant halves or doubles the level."""
    assert not matches(scale * noise.ring_phase_noise(OFFSETS, F_OSC, [node()]), textbook(OFFSETS))


def test_nodes_add_in_power():
    one = noise.ring_phase_noise(OFFSETS, F_OSC, [node()])
    assert noise.ring_phase_noise(OFFSETS, F_OSC, [node()] * 8) == pytest.approx(8 * one, rel=1e-12, abs=0)


def test_flicker_through_dc_term():
    dc, k = 0.2, 3.0e-20
    s_phi = noise.ring_phase_noise(OFFSETS, F_OSC, [node(gamma=dc + np.sin(PHASES), white=0.0, flicker=k)])
    assert s_phi == pytest.approx(dc ** 2 * k / OFFSETS / (Q_MAX ** 2 * 4 * np.pi ** 2 * OFFSETS ** 2), rel=1e-9)


def test_flicker_of_odd_isf_cancels():
    s_phi = noise.ring_phase_noise(OFFSETS, F_OSC, [node(white=0.0, flicker=3.0e-20)])
    assert np.all(s_phi < 1e-12 * textbook(OFFSETS))


@pytest.mark.parametrize("active, expected", [
    (np.abs(np.sin(PHASES)) > 0.999, 2.0),   # only at the ISF's peaks
    (np.abs(np.sin(PHASES)) < 1e-9, 0.0),     # only at its zeros
])
def test_cyclostationary_source_takes_effective_isf(active, expected):
    white = np.where(active, WHITE * SAMPLES / active.sum(), 0.0)
    s_phi = noise.ring_phase_noise(OFFSETS, F_OSC, [node(white=white)])
    assert s_phi == pytest.approx(expected * textbook(OFFSETS), rel=1e-9, abs=1e-30)


@pytest.mark.parametrize("change", [
    {"white": -WHITE},
    {"gamma": np.append(np.sin(PHASES)[:-1], np.nan)},
    {"gamma": np.sin(PHASES)[:-1]},
    {"flicker": np.full(SAMPLES + 1, 1e-20)},
    {"q_max": 0.0},
    {"q_max": float("nan")},
    {"gamma": ["high"] * SAMPLES},
])
def test_garbled_node_fails(change):
    with pytest.raises(NoiseError):
        node(**change)


@pytest.mark.parametrize("offsets, nodes", [
    ([1e6, -1e6], None),
    ([1e6, 1e6], None),
    ([3e9], None),
    ([1e6], []),
    ([float("nan")], None),
])
def test_garbled_ring_input_fails(offsets, nodes):
    with pytest.raises(NoiseError):
        noise.ring_phase_noise(offsets, F_OSC, [node()] if nodes is None else nodes)


def test_fom_known():
    assert noise.vco_fom_dbchz(-90.0, 4e9, 1e6, 1e-3) == pytest.approx(-90.0 - 20 * math.log10(4000), abs=1e-9)
    assert noise.vco_fom_dbchz(-90.0, 4e9, 1e6, 10e-3) == pytest.approx(-152.0412, abs=1e-4)


@pytest.mark.parametrize("power", [0.0, -1e-3, float("nan")])
def test_fom_garbled_power_fails(power):
    with pytest.raises(NoiseError):
        noise.vco_fom_dbchz(-90.0, 4e9, 1e6, power)


def test_jitter_fom_known():
    assert noise.jitter_fom_db(1e-12, 1e-3) == pytest.approx(-240.0, abs=1e-9)
    assert noise.jitter_fom_db(2e-12, 10e-3) == pytest.approx(-223.9794, abs=1e-4)
    assert noise.jitter_fom_db(4e-12, 0.8e-3) == pytest.approx(-228.9279, abs=1e-4)


@pytest.mark.parametrize("sigma, power", [(0.0, 1e-3), (-1e-12, 1e-3), (float("nan"), 1e-3), (1e-12, 0.0),
                                          (1e-12, -1e-3), (1e-12, float("inf"))])
def test_jitter_fom_garbled_fails(sigma, power):
    with pytest.raises(NoiseError):
        noise.jitter_fom_db(sigma, power)


# ----------------------------------------------------------------------------
# Tuning node noise
# ----------------------------------------------------------------------------
def test_tuning_noise_closed_form():
    """30.7 GHz/V and 23.2 nV/rtHz: L(1 MHz) = 20 log10(712.24 / (1e6 sqrt 2)) = -65.958 dBc/Hz."""
    s_phi = noise.tuning_phase_noise(OFFSETS, np.full(OFFSETS.size, 23.2e-9 ** 2), 30.7e9)
    assert s_phi == pytest.approx((30.7e9 * 23.2e-9) ** 2 / OFFSETS ** 2, rel=1e-12, abs=0)
    assert noise.phase_noise_dbchz(s_phi)[1] == pytest.approx(-65.958, abs=0.001)


def test_tuning_noise_sign_of_sensitivity():
    level = np.full(OFFSETS.size, 1e-16)
    assert noise.tuning_phase_noise(OFFSETS, level, -4.4e9) == pytest.approx(
        noise.tuning_phase_noise(OFFSETS, level, 4.4e9), rel=1e-12, abs=0)


@pytest.mark.parametrize("level, sensitivity", [
    (np.full(3, 1e-16), 0.0),
    (np.full(3, 1e-16), float("nan")),
    (np.full(3, 1e-16), "high"),
    (np.full(3, -1e-16), 30e9),
    (np.full(2, 1e-16), 30e9),
    (np.array([1e-16, np.nan, 1e-16]), 30e9),
])
def test_garbled_tuning_noise_fails(level, sensitivity):
    with pytest.raises(NoiseError):
        noise.tuning_phase_noise(OFFSETS, level, sensitivity)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
GRID = np.logspace(3, 9, 31)        # 5 points a decade, wider than the band


def test_flat_spectrum_jitter():
    level = 1e-12
    expected = math.sqrt(level * (100e6 - 10e3)) / (2 * math.pi * F_OSC)
    assert noise.integrated_jitter_s(GRID, np.full(GRID.size, level), F_OSC) == pytest.approx(expected, rel=1e-9)


def test_inverse_square_spectrum_jitter():
    a = 1e3
    expected = math.sqrt(a * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * F_OSC)
    assert noise.integrated_jitter_s(GRID, a / GRID ** 2, F_OSC) == pytest.approx(expected, rel=1e-9)


def test_band_edges_between_points():
    f = np.array([5e3, 3e4, 2e7, 4e8])
    expected = math.sqrt(1e3 * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * F_OSC)
    assert noise.integrated_jitter_s(f, 1e3 / f ** 2, F_OSC) == pytest.approx(expected, rel=1e-9)


def test_zero_spectrum_gives_zero():
    assert noise.integrated_jitter_s(GRID, np.zeros(GRID.size), F_OSC) == 0.0


@pytest.mark.parametrize("f, s", [
    (GRID, np.full(GRID.size, -1e-12)),
    (GRID, np.append(np.full(GRID.size - 1, 1e-12), np.nan)),
    (GRID, np.full(GRID.size - 1, 1e-12)),
    (GRID[::-1], np.full(GRID.size, 1e-12)),
    (np.logspace(5, 9, 21), np.full(21, 1e-12)),
    (np.logspace(3, 7, 21), np.full(21, 1e-12)),
])
def test_garbled_spectrum_fails(f, s):
    with pytest.raises(NoiseError):
        noise.integrated_jitter_s(f, s, F_OSC)


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------
BAND = np.logspace(4, 8, 81)


def test_loop_suppresses_vco_inside_bandwidth():
    free = 1e3 / BAND ** 2
    shaped = noise.loop_shaped(BAND, nominal(), {"vco": free})["vco"]
    inside = BAND < 1e6
    assert np.all(shaped[inside] < 0.1 * free[inside])
    assert shaped[-1] == pytest.approx(free[-1], rel=0.1)


def test_in_loop_transfers_at_low_offset():
    loop = nominal()
    f = np.array([1e4])
    assert abs(noise.pump_transfer(loop, f)[0]) == pytest.approx(2 * math.pi * loop.ratio / loop.icp, rel=0.01)
    assert abs(noise.reference_transfer(loop, f)[0]) == pytest.approx(loop.ratio, rel=0.01)
    vctrl = 2 * math.pi * loop.ratio * (loop.c1 + loop.c2) * 2 * math.pi * f[0] / loop.icp
    assert abs(noise.vctrl_transfer(loop, f)[0]) == pytest.approx(vctrl, rel=0.02)


# A type-II loop without C2 and delay has 1/(1+G) = s^2 / (s^2 + 2 zeta wn s
# + wn^2). Through it a free-running A/f^2 integrates over all offsets to
# A pi / (4 zeta f_n). At 200 kHz and zeta 0.7 the band of 10 kHz to 100 MHz
# leaves out 0.18% above and 4e-5 below.
NATURAL = 200e3
ZETA = 0.7
SHAPING_GRID = np.logspace(4, 8, 401)


def second_order():
    kvco, ratio, c1 = 2.5e9, 16, 16e-12
    wn = 2 * math.pi * NATURAL
    return Loop(icp=wn ** 2 * ratio * c1 / kvco, r=2 * ZETA / (wn * c1), c1=c1, c2=0.0, kvco=kvco, ratio=ratio,
                delay=0.0)


def shaped_phase_variance(source, spectrum):
    shaped = noise.loop_shaped(SHAPING_GRID, second_order(), {source: spectrum})[source]
    return noise.band_power(SHAPING_GRID, shaped, noise.F_LOW, noise.F_HIGH)


def test_ring_noise_through_second_order_loop():
    a = 1e3
    expected = a * math.pi / (4 * ZETA * NATURAL)
    assert shaped_phase_variance("vco", a / SHAPING_GRID ** 2) == pytest.approx(expected, rel=0.02, abs=0)


def test_bias_term_through_second_order_loop():
    """K^2 S_vbn / f^2 from 20 nV/rtHz white and 28.5 GHz/V integrates to K^2 S_vbn pi / (4 zeta f_n)."""
    level, sensitivity = 20e-9 ** 2, 28.5e9
    free = noise.tuning_phase_noise(SHAPING_GRID, np.full(SHAPING_GRID.size, level), sensitivity)
    expected = sensitivity ** 2 * level * math.pi / (4 * ZETA * NATURAL)
    assert shaped_phase_variance("bias", free) == pytest.approx(expected, rel=0.02, abs=0)


def test_second_order_loop_values():
    loop = second_order()
    wn = math.sqrt(loop.icp * loop.kvco / (loop.ratio * loop.c1))
    assert wn / (2 * math.pi) == pytest.approx(NATURAL, rel=1e-12)
    assert loop.r * loop.c1 * wn / 2 == pytest.approx(ZETA, rel=1e-12)


def test_shaped_sources_keep_their_names():
    flat = np.ones(BAND.size)
    shaped = noise.loop_shaped(BAND, nominal(), {"pump": 1e-24 * flat, "resistor": 1e-16 * flat})
    assert sorted(shaped) == ["pump", "resistor"]


@pytest.mark.parametrize("sources", [
    {"ring": np.ones(BAND.size)},
    {"vco": np.ones(BAND.size - 1)},
    {"vco": -np.ones(BAND.size)},
    {},
])
def test_garbled_sources_fail(sources):
    with pytest.raises(NoiseError):
        noise.loop_shaped(BAND, nominal(), sources)


# ----------------------------------------------------------------------------
# Sources inside the loop
# ----------------------------------------------------------------------------
F_ON = np.logspace(3, 11, 81)


def test_white_noise_through_switch_scales_with_duty():
    duty = 0.01
    gated = noise.gated_noise(BAND, F_ON, np.full(F_ON.size, 1e-22), duty, F_REF)
    assert gated == pytest.approx(duty * 1e-22, rel=0.01)


def test_slow_noise_through_switch_scales_with_duty_squared():
    duty = 0.01
    slow = np.where(F_ON < 1e8, 1e-22, 1e-40)
    gated = noise.gated_noise(BAND[BAND < 3e7], F_ON, slow, duty, F_REF)
    assert gated == pytest.approx(duty ** 2 * 1e-22, rel=0.01)


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.1, float("nan")])
def test_garbled_duty_fails(duty):
    with pytest.raises(NoiseError):
        noise.gated_noise(BAND, F_ON, np.full(F_ON.size, 1e-22), duty, F_REF)


def test_edge_noise_gives_its_phase_variance():
    sigma = 100e-15
    level = noise.edge_phase_noise(sigma, F_REF)
    assert level * F_REF / 2 == pytest.approx((2 * math.pi * F_REF * sigma) ** 2, rel=1e-12)


def test_negative_edge_noise_fails():
    with pytest.raises(NoiseError):
        noise.edge_phase_noise(-1e-15, F_REF)
