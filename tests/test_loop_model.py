# ============================================================================
# test_loop_model.py  Known answers of the loop equations and step model
# ============================================================================

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import (  # noqa: E402
    Loop,
    ModelError,
    bandwidth_figures,
    crossover_hz,
    figures,
    local_kvco,
    open_loop,
    phase_margin_deg,
)
from model.step import (  # noqa: E402
    _advance,
    locked_step_response,
    model_agreement,
    model_error_pct,
    step_agreement,
    step_from_params,
    step_response,
)

F_REF = 250e6
PERIOD = 1 / F_REF
STEP = 100e-12
RESET = 30e-12


def nominal(icp=40e-6, c2=0.9e-12, delay=PERIOD / 2):
    return Loop(icp=icp, r=6.0e3, c1=16e-12, c2=c2, kvco=2.5e9, ratio=16, delay=delay)


def table(kink_band=None):
    """Bands 2.5 GHz/V, band 16 through 4.0 GHz at 0.35 V, one band bent at 0.35 V."""
    voltages = np.round(np.arange(0.10, 0.601, 0.05), 3)
    frequencies = [4.0e9 + (band - 16) * 0.1e9 - 2.5e9 * (voltages - 0.35) for band in range(32)]
    if kink_band is not None:
        above = voltages > 0.35
        frequencies[kink_band][above] = 4.0e9 - 5.0e9 * (voltages[above] - 0.35)
    codes = np.arange(32)
    return {
        "corner": "tt", "vdd": 0.7, "f_ref_hz": F_REF, "vctrl_v": list(voltages),
        "freq_hz": [list(row) for row in frequencies],
        "icp_up_a": list(2.5e-6 * codes * 1.025), "icp_dn_a": list(2.5e-6 * codes * 0.975),
        "r_ohm": 6.0e3, "c1_f": 16e-12, "c2_f": 0.9e-12, "pfd_reset_s": RESET,
    }


# ----------------------------------------------------------------------------
# Loop equations
# ----------------------------------------------------------------------------

def test_second_order_loop_matches_closed_form():
    loop = nominal(c2=0.0, delay=0.0)
    gain = loop.icp * loop.kvco / (loop.ratio * loop.c1)
    zero = loop.r * loop.c1
    natural = math.sqrt(gain)
    damping = zero * natural / 2
    crossover = math.sqrt((gain ** 2 * zero ** 2 + math.sqrt(gain ** 4 * zero ** 4 + 4 * gain ** 2)) / 2)
    a = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(a + math.sqrt(a ** 2 + 1))

    result = figures(loop)
    assert result.crossover_hz == pytest.approx(crossover / (2 * math.pi), rel=1e-3)
    assert result.phase_margin_deg == pytest.approx(math.degrees(math.atan(crossover * zero)), rel=1e-3)
    assert result.bandwidth_hz == pytest.approx(bandwidth / (2 * math.pi), rel=1e-3)


def test_third_order_phase_at_crossover():
    loop = nominal()
    fc = crossover_hz(loop)
    zero = loop.r * loop.c1
    pole = zero * loop.c2 / (loop.c1 + loop.c2)
    w = 2 * math.pi * fc
    margin = math.degrees(math.atan(w * zero) - math.atan(w * pole)) - 360 * fc * loop.delay
    assert abs(open_loop(loop, fc)) == pytest.approx(1.0, rel=1e-6)
    assert phase_margin_deg(loop) == pytest.approx(margin, rel=1e-4)


def test_sampling_delay_costs_its_phase():
    delayed = figures(nominal())
    plain = figures(nominal(delay=0.0))
    assert delayed.crossover_hz == pytest.approx(plain.crossover_hz, rel=1e-6)
    cost = 360 * delayed.crossover_hz * PERIOD / 2
    assert plain.phase_margin_deg - delayed.phase_margin_deg == pytest.approx(cost, rel=1e-2)
    assert 3.5 < cost < 5


def test_nominal_loop_gives_the_planned_figures():
    result = figures(nominal())
    assert result.bandwidth_hz == pytest.approx(9.3e6, rel=1e-2)
    assert result.phase_margin_deg == pytest.approx(59.0, abs=1.0)


def test_pump_current_moves_the_bandwidth():
    base = figures(nominal()).bandwidth_hz
    assert figures(nominal(icp=80e-6)).bandwidth_hz > 1.5 * base
    assert figures(nominal(icp=20e-6)).bandwidth_hz < base / 1.5


def test_impossible_loop_values_fail():
    with pytest.raises(ModelError):
        nominal(icp=-40e-6)
    with pytest.raises(ModelError):
        nominal(icp=float("nan"))
    with pytest.raises(ModelError):
        nominal(delay=-1e-9)


# ----------------------------------------------------------------------------
# Parameter table
# ----------------------------------------------------------------------------

def test_bandwidth_figures_from_the_table():
    result = bandwidth_figures(table(), band=16, vctrl_lock=0.35, trim_code=16, ratio=16)
    assert result.kvco_hz_per_v == pytest.approx(2.5e9, rel=1e-9)
    direct = figures(nominal())
    assert result.bandwidth_hz == pytest.approx(direct.bandwidth_hz, rel=1e-9)
    assert result.phase_margin_deg == pytest.approx(direct.phase_margin_deg, rel=1e-9)


def test_local_gain_follows_a_kink():
    params = table(kink_band=16)
    assert local_kvco(params, 16, 0.32) == pytest.approx(2.5e9, rel=1e-9)
    assert local_kvco(params, 16, 0.38) == pytest.approx(5.0e9, rel=1e-9)
    assert local_kvco(params, 16, 0.35) == pytest.approx(5.0e9, rel=1e-9)
    assert local_kvco(params, 16, 0.60) == pytest.approx(5.0e9, rel=1e-9)
    assert local_kvco(params, 15, 0.38) == pytest.approx(2.5e9, rel=1e-9)
    low = bandwidth_figures(params, 16, 0.32, 16, 16).bandwidth_hz
    high = bandwidth_figures(params, 16, 0.38, 16, 16).bandwidth_hz
    assert high > 1.5 * low


def test_table_read_from_json(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(table()))
    result = bandwidth_figures(json.loads(path.read_text()), 16, 0.35, 16, 16)
    assert result.bandwidth_hz == pytest.approx(figures(nominal()).bandwidth_hz, rel=1e-9)


@pytest.mark.parametrize("garble", [
    lambda p: p.pop("r_ohm"),
    lambda p: p.pop("freq_hz"),
    lambda p: p.update(c1_f="16p"),
    lambda p: p.update(f_ref_hz=0.0),
    lambda p: p["freq_hz"][16].__setitem__(3, float("nan")),
    lambda p: p["freq_hz"].pop(),
    lambda p: p["icp_up_a"].pop(),
    lambda p: p.update(vctrl_v=p["vctrl_v"][::-1]),
    lambda p: p.update(vctrl_v=["low", "high"]),
])
def test_garbled_table_fails(garble):
    params = table()
    garble(params)
    with pytest.raises(ModelError):
        bandwidth_figures(params, 16, 0.35, 16, 16)


@pytest.mark.parametrize("band, vctrl, code", [(32, 0.35, 16), (-1, 0.35, 16), (16, 0.05, 16),
                                                (16, 0.65, 16), (16, 0.35, 32)])
def test_lock_point_outside_the_table_fails(band, vctrl, code):
    with pytest.raises(ModelError):
        bandwidth_figures(table(), band, vctrl, code, 16)


def test_rising_tuning_curve_fails():
    params = table()
    params["freq_hz"][16] = list(np.asarray(params["freq_hz"][16])[::-1])
    with pytest.raises(ModelError):
        local_kvco(params, 16, 0.35)


# ----------------------------------------------------------------------------
# Step model
# ----------------------------------------------------------------------------

def test_step_settles_from_the_step():
    times, errors = step_response(nominal(), F_REF, RESET, cycles=200)
    assert times[1] - times[0] == pytest.approx(PERIOD)
    assert errors[0] == pytest.approx(STEP, rel=1e-2)
    assert abs(errors[-1]) < 1e-3 * STEP
    assert errors.min() < 0


@pytest.mark.parametrize("step", [STEP, -STEP, 40e-12])
def test_step_sign_follows_the_step(step):
    _, errors = step_response(nominal(), F_REF, RESET, step_s=step)
    assert errors[0] == pytest.approx(step, rel=1e-2)
    assert np.sign(errors[1]) == np.sign(step)
    assert abs(errors[1]) < abs(step)


def test_first_error_carries_the_proportional_kick():
    loop = nominal(c2=0.0)
    _, errors = step_response(loop, F_REF, 0.0)
    kick = loop.kvco * loop.icp * loop.r / (loop.ratio * F_REF)
    assert errors[0] == pytest.approx(STEP / (1 + kick), rel=1e-3)


def test_slow_loop_follows_the_continuous_response():
    natural = 2 * math.pi * 0.5e6
    damping = 0.7
    c1 = 16e-12
    loop = Loop(icp=natural ** 2 * 16 * c1 / 2.5e9, r=2 * damping / (c1 * natural), c1=c1, c2=0.0, kvco=2.5e9,
                ratio=16, delay=0.0)
    times, errors = step_response(loop, F_REF, 0.0, cycles=800)
    t = times + PERIOD / 2
    ringing = natural * math.sqrt(1 - damping ** 2)
    expected = STEP * np.exp(-damping * natural * t) * (
        np.cos(ringing * t) - damping / math.sqrt(1 - damping ** 2) * np.sin(ringing * t))
    assert np.max(np.abs(errors - expected)) < 0.015 * STEP


@pytest.mark.parametrize("mismatch", [0.1, -0.1])
def test_pump_mismatch_leaves_its_static_error(mismatch):
    _, errors = step_response(nominal(), F_REF, RESET, cycles=400, mismatch=mismatch)
    up, down = 1 + mismatch / 2, 1 - mismatch / 2
    expected = -RESET * (up / down - 1) if mismatch > 0 else RESET * (down / up - 1)
    assert errors[-1] == pytest.approx(expected, rel=1e-3)


def test_step_from_table_uses_the_code_mismatch():
    params = table()
    times, errors = step_from_params(params, 16, 0.35, 16, 16, cycles=400)
    direct = step_response(nominal(), F_REF, RESET, cycles=400, mismatch=0.05)[1]
    assert np.allclose(errors, direct, rtol=0, atol=1e-16)


@pytest.mark.parametrize("args", [dict(step_s=3e-9), dict(step_s=float("nan")), dict(cycles=0),
                                  dict(mismatch=2.5)])
def test_step_model_rejects_bad_settings(args):
    with pytest.raises(ModelError):
        step_response(nominal(), F_REF, RESET, **args)


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

def ramp(fall_s, times=None):
    times = np.arange(0, 41e-9, 4e-9) if times is None else times
    return times, STEP * (1 - times / fall_s)


def test_model_agrees_with_itself():
    times, errors = step_response(nominal(), F_REF, RESET)
    assert model_error_pct(times, errors, times, errors, STEP) < 1


def test_twice_the_gain_fails_the_agreement():
    times, errors = step_response(nominal(), F_REF, RESET)
    fast_times, fast_errors = step_response(nominal(icp=80e-6), F_REF, RESET)
    assert model_error_pct(times, errors, fast_times, fast_errors, STEP) > 20
    assert model_error_pct(fast_times, fast_errors, times, errors, STEP) > 20


def test_rms_share_known_answer():
    times, model = ramp(20e-9)
    measured = model.copy()
    measured[:2] += 0.2 * STEP
    result = model_agreement(times, model, times, measured, STEP)
    assert result.rms_pct == pytest.approx(100 * math.sqrt(0.08 / 5), rel=1e-9)
    assert result.half_time_pct == pytest.approx(0.0, abs=1e-9)
    assert result.figure_pct == result.rms_pct
    assert result.window_end_s == pytest.approx(16e-9)


@pytest.mark.parametrize("fall_s, rms", [(25e-9, 9.798), (15e-9, 16.330)])
def test_half_time_known_answer_in_both_orders(fall_s, rms):
    times, model = ramp(20e-9)
    _, measured = ramp(fall_s)
    result = model_agreement(times, model, times, measured, STEP)
    assert result.half_time_pct == pytest.approx(25.0, rel=1e-9)
    assert result.rms_pct == pytest.approx(rms, rel=1e-3)
    assert result.figure_pct == result.half_time_pct


def test_shifts_either_way_give_the_same_figure():
    times, errors = step_response(nominal(), F_REF, RESET)
    fine = np.linspace(-20e-9, 400e-9, 42001)
    curve = np.interp(fine, times, errors, left=STEP)
    later = model_error_pct(times, errors, fine, np.interp(fine - 5e-9, fine, curve, left=STEP), STEP)
    earlier = model_error_pct(times, errors, fine, np.interp(fine + 5e-9, fine, curve, left=STEP), STEP)
    assert later > 20
    assert later == pytest.approx(earlier, rel=1e-3)


def test_negative_step_gives_the_same_figure():
    times, model = ramp(20e-9)
    _, measured = ramp(25e-9)
    assert model_error_pct(times, -model, times, -measured, -STEP) == pytest.approx(25.0, rel=1e-9)


def test_response_that_never_settles_fails():
    times, model = ramp(20e-9)
    with pytest.raises(ModelError, match="half the step"):
        model_error_pct(times, model, times, np.full(times.size, STEP), STEP)


def test_model_that_never_crosses_zero_takes_its_whole_record():
    # falls to half at 36 ns of 40, the measured copy 5% of the step higher throughout
    times, model = ramp(72e-9)
    result = model_agreement(times, model, times, model + 0.05 * STEP, STEP)
    assert result.window_end_s == pytest.approx(40e-9)
    assert result.rms_pct == pytest.approx(5.0, rel=1e-9)
    shorter = model_agreement(times, model, times[:-1], model[:-1], STEP)
    assert shorter.window_end_s == pytest.approx(36e-9)
    with pytest.raises(ModelError, match="window"):
        model_error_pct(times, model, np.array([0.0, 1e-9, 2e-9]), np.full(3, STEP), STEP)


def test_short_window_fails():
    times, model = ramp(7e-9)
    with pytest.raises(ModelError, match="window"):
        model_error_pct(times, model, times, model, STEP)


def test_measured_response_must_span_the_window():
    times, model = ramp(20e-9)
    with pytest.raises(ModelError, match="span"):
        model_error_pct(times, model, times[3:], model[3:], STEP)


@pytest.mark.parametrize("garble", [
    lambda t, e: (t, np.where(np.arange(e.size) == 2, np.nan, e)),
    lambda t, e: ([], []),
    lambda t, e: (t, e[:-1]),
    lambda t, e: (t[::-1], e),
    lambda t, e: (t, e.reshape(1, -1)),
])
def test_garbled_response_fails(garble):
    times, model = ramp(20e-9)
    measured_times, measured = garble(times, model.copy())
    with pytest.raises(ModelError):
        model_error_pct(times, model, measured_times, measured, STEP)
    with pytest.raises(ModelError):
        model_error_pct(measured_times, measured, times, model, STEP)


@pytest.mark.parametrize("step", [0.0, float("nan")])
def test_bad_step_fails(step):
    times, model = ramp(20e-9)
    with pytest.raises(ModelError):
        model_error_pct(times, model, times, model, step)


def test_figure_does_not_depend_on_the_time_origin():
    times, model = ramp(20e-9)
    _, measured = ramp(25e-9)
    assert model_error_pct(times + 1e-6, model, times + 1e-6, measured, STEP) == pytest.approx(25.0, rel=1e-6)


def test_filter_and_ring_advance_exactly():
    loop = nominal()
    f0 = 4e9
    current = 40e-6
    tau = 10e-9
    steps = 200000
    dt = tau / steps
    c = loop.c1 + loop.c2
    v1 = v2 = 0.0
    phase = 0.0
    for _ in range(steps):
        through_r = (v2 - v1) / loop.r
        v2_next = v2 + (current - through_r) / loop.c2 * dt
        v1 += through_r / loop.c1 * dt
        phase += (f0 + loop.kvco * 0.5 * (v2 + v2_next)) * dt
        v2 = v2_next
    mean, across, advanced = _advance(loop, (0.0, 0.0, 0.0), current, tau, f0)
    assert mean + loop.c1 / c * across == pytest.approx(v2, rel=1e-3)
    assert across == pytest.approx(v2 - v1, rel=1e-3)
    assert advanced - f0 * tau == pytest.approx(phase - f0 * tau, rel=1e-3)


def hump(peak_s, times=None):
    """A response that rises from STEP / 2 to STEP at peak_s and then falls linearly to zero at peak_s + 20 ns."""
    times = np.arange(0, 61e-9, 4e-9) if times is None else times
    rising = 0.5 * STEP * (1 + times / peak_s)
    falling = STEP * (1 - (times - peak_s) / 20e-9)
    return times, np.where(times < peak_s, rising, falling)


def test_later_peak_known_answer_in_both_orders():
    # half the peak falls 10 ns after it, so 2 ns later is 2 / 18 ns of the model's half time
    times, model = hump(8e-9)
    for shift, sign in ((2e-9, 1), (-2e-9, -1)):
        _, measured = hump(8e-9 + shift, times)
        result = model_agreement(times, sign * model, times, sign * measured, sign * STEP)
        assert result.half_time_pct == pytest.approx(100 * 2 / 18, rel=1e-6)
        assert result.window_end_s == pytest.approx(24e-9)


def test_later_peak_agrees_with_itself():
    times, model = hump(8e-9)
    assert model_error_pct(times, model, times, model, STEP) == pytest.approx(0.0, abs=1e-9)


def test_later_peak_with_the_sign_swapped_fails():
    times, model = hump(8e-9)
    with pytest.raises(ModelError, match="half the step"):
        model_error_pct(times, model, times, -model, STEP)


# ----------------------------------------------------------------------------
# Step from the model's own lock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mismatch", [0.1, -0.1])
def test_locked_step_starts_from_the_static_error(mismatch):
    times, errors, static = locked_step_response(nominal(), F_REF, RESET, -STEP, 300, mismatch=mismatch)
    up, down = 1 + mismatch / 2, 1 - mismatch / 2
    expected = -RESET * (up / down - 1) if mismatch > 0 else RESET * (down / up - 1)
    assert static == pytest.approx(expected, rel=1e-3)
    assert errors[0] == pytest.approx(-STEP, rel=1e-3)
    assert abs(errors[-1]) < 1e-3 * STEP


def test_locked_step_without_mismatch_is_the_plain_step():
    _, plain = step_response(nominal(), F_REF, RESET, STEP, 60)
    _, locked, static = locked_step_response(nominal(), F_REF, RESET, STEP, 60)
    assert static == pytest.approx(0.0, abs=1e-18)
    assert locked == pytest.approx(plain, abs=1e-16)


def test_step_agreement_takes_off_the_mean_before_the_step():
    times, errors, static = locked_step_response(nominal(), F_REF, RESET, -STEP, 25, mismatch=0.05)
    offset = -13.4e-12
    before = np.full(20, static + offset) + 1e-12 * np.sin(np.arange(20))
    agreement, model_static = step_agreement(nominal(), F_REF, RESET, -STEP, before, times + 1e-7,
                                             errors + static + offset + np.mean(before - static - offset),
                                             mismatch=0.05)
    assert model_static == pytest.approx(static, abs=1e-18)
    assert agreement.figure_pct == pytest.approx(0.0, abs=1e-6)


def test_step_agreement_sees_twice_the_gain():
    times, errors, _ = locked_step_response(nominal(icp=80e-6), F_REF, RESET, -STEP, 25)
    agreement, _ = step_agreement(nominal(), F_REF, RESET, -STEP, np.zeros(20), times, errors)
    assert agreement.figure_pct > 20
    assert agreement.half_measured_s < agreement.half_model_s


@pytest.mark.parametrize("before", [[], [0.0, 0.0], [0.0, float("nan"), 0.0, 0.0], [[0.0, 0.0, 0.0]]])
def test_step_agreement_refuses_bad_errors_before_the_step(before):
    times, errors, _ = locked_step_response(nominal(), F_REF, RESET, -STEP, 25)
    with pytest.raises(ModelError):
        step_agreement(nominal(), F_REF, RESET, -STEP, before, times, errors)
