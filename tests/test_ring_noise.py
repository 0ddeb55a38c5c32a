# ============================================================================
# test_ring_noise.py  Ring impulse sensitivity, noise fits and jitter
# ============================================================================

import importlib.util
import math
import re
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring_noise  # noqa: E402
from bench_common import render  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
KIND_OFFSETS = np.arange(8) * PERIOD / 8 + np.array([0.0, 3.0, -2.0, 5.0, 1.0, -4.0, 2.0, -1.0]) * 1e-15
ORIGIN = 0.1e-9
Q_MAX = 15e-15


def standin():
    path = CASES / "ring_noise_standin" / "model" / "noise.py"
    spec = importlib.util.spec_from_file_location("ring_noise_standin", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Synthetic ring
# ----------------------------------------------------------------------------
def node_isf(node, phase):
    """A sinusoidal ISF with its own mean, size and delay on every node."""
    index = ring_noise.NODES.index(node)
    return 0.02 * (index - 3) + (0.4 + 0.05 * index) * np.cos(2 * np.pi * (phase - index / 8))


def synthetic_record(kicks, isf=node_isf, settle_error=40e-15, settle_time=0.15 * PERIOD):
    """(times, kinds) of a ring on a fixed grid, each kick moving every later
    crossing by -isf * charge / q_max of a cycle over 2 pi. Crossings just
    after a kick carry a decaying error, as an unsettled ring would."""
    end = kicks[-1].centre + 5 * PERIOD
    count = int((end - ORIGIN) / PERIOD) + 2
    levels, phases = [], []
    level = 0.0
    for kick in kicks:
        phase = ((kick.centre - KIND_OFFSETS[0] - ORIGIN - level) / PERIOD) % 1.0
        shift = -isf(kick.node, phase) * kick.charge / Q_MAX * PERIOD / (2 * np.pi)
        level += shift
        levels.append(level)
        phases.append(phase)
    centres = np.array([kick.centre for kick in kicks])
    levels = np.array(levels)

    times, kinds = [], []
    for number in range(count):
        for kind in range(8):
            base = ORIGIN + KIND_OFFSETS[kind] + number * PERIOD
            before = np.searchsorted(centres, base) - 1
            time = base + (levels[before] if before >= 0 else 0.0)
            if before >= 0:
                time += settle_error * math.exp(-(base - centres[before]) / settle_time)
            times.append(time)
            kinds.append(kind)
    order = np.argsort(times)
    return np.array(times)[order], np.array(kinds)[order], np.array(phases)


def planned_kicks():
    return ring_noise.plan_kicks(ORIGIN + KIND_OFFSETS[0], PERIOD, ORIGIN + 3 * PERIOD, ring_noise.kick_list(ring_noise.NODES))


def extracted_isf(times, kinds, kicks):
    fit = ring_noise.kick_shifts(times, kinds, kicks, PERIOD, ORIGIN)
    ring_noise.check_settled(fit.shifts, fit.spread)
    slopes = ring_noise.sensitivity(fit.shifts, fit.period, [kick.charge for kick in kicks])
    result = {}
    for node in ring_noise.NODES:
        own = [index for index, kick in enumerate(kicks)
               if kick.node == node and kick.charge == ring_noise.KICK_CHARGE]
        result[node] = Q_MAX * ring_noise.periodic_resample(fit.phases[own], slopes[own],
                                                            ring_noise.KICKS_PER_NODE)
    return fit, slopes, result


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------
def test_isf_from_synthetic_record():
    kicks = planned_kicks()
    times, kinds, phases = synthetic_record(kicks)
    fit, _, isf = extracted_isf(times, kinds, kicks)
    assert fit.period == pytest.approx(PERIOD, rel=1e-6, abs=0)
    assert np.allclose(np.mod(fit.phases - phases + 0.5, 1.0) - 0.5, 0.0, atol=1e-6)
    grid = np.arange(ring_noise.KICKS_PER_NODE) / ring_noise.KICKS_PER_NODE
    for node in ring_noise.NODES:
        expected = node_isf(node, grid)
        scale = np.max(np.abs(expected))
        assert np.max(np.abs(isf[node] - expected)) < 0.02 * scale, node
        rms, dc = ring_noise.isf_figures(isf[node])
        index = ring_noise.NODES.index(node)
        amplitude = 0.4 + 0.05 * index
        mean = 0.02 * (index - 3)
        assert rms == pytest.approx(math.sqrt(mean ** 2 + amplitude ** 2 / 2), rel=0.01, abs=0)
        assert dc == pytest.approx(mean, abs=0.002)


def test_isf_sign_and_size():
    """A kick that delays the ring by 100 fs has a negative ISF of
    2 pi 100 fs / 250 ps * q_max / q."""
    kicks = planned_kicks()[:3]
    times, kinds, _ = synthetic_record(kicks, isf=lambda node, phase: -1.0, settle_error=0.0)
    fit = ring_noise.kick_shifts(times, kinds, kicks, PERIOD, ORIGIN)
    delay = ring_noise.KICK_CHARGE / Q_MAX * PERIOD / (2 * np.pi)
    assert fit.shifts == pytest.approx([delay] * 3, rel=1e-6, abs=0)
    slopes = ring_noise.sensitivity(fit.shifts, fit.period, [kick.charge for kick in kicks])
    assert slopes * Q_MAX == pytest.approx([-1.0] * 3, rel=1e-6, abs=0)


def test_unsettled_kick_fails():
    kicks = planned_kicks()
    times, kinds, _ = synthetic_record(kicks, settle_time=1.0 * PERIOD)
    fit = ring_noise.kick_shifts(times, kinds, kicks, PERIOD, ORIGIN)
    with pytest.raises(MeasureError, match="not settled"):
        ring_noise.check_settled(fit.shifts, fit.spread)


def fake_kick_runs(monkeypatch, floor):
    """ring_run and crossing_record of the synthetic kicked ring with a
    seeded scatter of floor at 150 steps a cycle that falls with the square
    of the step."""
    runs = []

    def ring_run(corner, work, name, band, vctrl, t_stop, t_start, t_max, stimulus, header=None):
        runs.append((name, t_max))
        kicks = ring_noise.plan_kicks(ORIGIN + KIND_OFFSETS[0], PERIOD, ring_noise.LEAD_FROM + 2.2 * PERIOD,
                                      ring_noise.kick_list(ring_noise.NODES))
        times, kinds, _ = synthetic_record(kicks)
        scale = (t_max / ring_noise.max_step(PERIOD)) ** 2
        times = times + floor * scale * np.random.default_rng(3).uniform(-1.0, 1.0, times.size)
        return {"record": (times, kinds)}

    monkeypatch.setattr(ring_noise, "ring_run", ring_run)
    monkeypatch.setattr(ring_noise, "crossing_record", lambda data: data["record"])
    return runs


def kick_run_of_synthetic_ring():
    return ring_noise.kick_run(None, None, 16, 0.375, ORIGIN + KIND_OFFSETS[0], PERIOD,
                               ring_noise.LEAD_FROM + 2.2 * PERIOD)


def test_settled_kick_run_is_the_only_run(monkeypatch):
    runs = fake_kick_runs(monkeypatch, 0.0)
    *_, settling = kick_run_of_synthetic_ring()
    assert runs == [("ring_isf", ring_noise.max_step(PERIOD))]
    assert settling == ring_noise.Settling(0.0, ring_noise.STEPS_PER_CYCLE, 1)


def test_kick_run_scatter_floor_takes_one_retry(monkeypatch):
    """4 fs of scatter at 150 steps a cycle fails the lead-in, and 1 fs at
    300 passes."""
    runs = fake_kick_runs(monkeypatch, 4e-15)
    kicks, _, fit, settling = kick_run_of_synthetic_ring()
    assert [name for name, _ in runs] == ["ring_isf", "ring_isf_try2"]
    assert runs[1][1] == pytest.approx(runs[0][1] / 2, abs=1e-15)
    assert settling == ring_noise.Settling(0.0, 300, 2)
    assert fit.period == pytest.approx(PERIOD, rel=1e-6, abs=0)
    assert fit.spread[0] < 1.5e-15


def test_kick_run_scatter_above_both_tries_fails(monkeypatch):
    runs = fake_kick_runs(monkeypatch, 16e-15)
    with pytest.raises(MeasureError, match="not settled in each of 2 runs, the last at 300 steps a cycle"):
        kick_run_of_synthetic_ring()
    assert [name for name, _ in runs] == ["ring_isf", "ring_isf_try2"]


@pytest.mark.parametrize("worst", [0, 2])
def test_settle_check_names_the_worst_kick(worst):
    shifts = np.array([100e-15, 100e-15, 100e-15])
    spread = np.array([0.5e-15, 2e-15, 2e-15, 2e-15])
    spread[1 + worst] = 9e-15
    spread[1 + (1 if worst == 0 else 0)] = 6e-15
    with pytest.raises(MeasureError, match=f"kick {worst}:"):
        ring_noise.check_settled(shifts, spread)


def test_missing_crossing_fails():
    kicks = planned_kicks()
    times, kinds, _ = synthetic_record(kicks)
    gap = np.flatnonzero(kinds == 3)[40]
    with pytest.raises(MeasureError, match="misses or doubles"):
        ring_noise.kick_shifts(np.delete(times, gap), np.delete(kinds, gap), kicks, PERIOD, ORIGIN)


def test_garbled_crossings_fail():
    kicks = planned_kicks()
    times, kinds, _ = synthetic_record(kicks)
    times[100] = np.nan
    with pytest.raises(MeasureError):
        ring_noise.kick_shifts(times, kinds, kicks, PERIOD, ORIGIN)
    with pytest.raises(MeasureError, match="no kicks"):
        ring_noise.kick_shifts(times, kinds, [], PERIOD, ORIGIN)


def test_run_ending_before_the_tail_fails():
    kicks = planned_kicks()
    times, kinds, _ = synthetic_record(kicks)
    short = times < kicks[-1].centre + (ring_noise.KICK_SETTLE + 1.0) * PERIOD
    with pytest.raises(MeasureError, match="tail"):
        ring_noise.kick_shifts(times[short], kinds[short], kicks, PERIOD, ORIGIN)


def test_linearity_error_both_orders():
    phases = np.arange(20) / 20
    base = np.cos(2 * np.pi * phases)
    at = np.array([0.0, 0.25, 0.5, 0.75])
    large = np.cos(2 * np.pi * at)
    first = large.copy()
    first[0] += 0.08
    first[3] -= 0.03
    last = large.copy()
    last[0] += 0.03
    last[3] -= 0.08
    assert ring_noise.linearity_error(phases, base, at, first) == pytest.approx(0.08, rel=1e-6, abs=0)
    assert ring_noise.linearity_error(phases, base, at, last) == pytest.approx(0.08, rel=1e-6, abs=0)


def test_periodic_resample_wraps_and_refuses_gaps():
    phases = (np.arange(20) + 0.3) / 20
    values = np.sin(2 * np.pi * phases)
    result = ring_noise.periodic_resample(phases, values, 20)
    assert result[0] == pytest.approx(0.5 * (values[-1] + values[0]) + 0.2 * (values[0] - values[-1]), rel=1e-9, abs=0)
    assert np.max(np.abs(result - np.sin(2 * np.pi * np.arange(20) / 20))) < 0.02
    with pytest.raises(MeasureError, match="gap"):
        ring_noise.periodic_resample(phases[:12], values[:12], 20)
    with pytest.raises(MeasureError):
        ring_noise.periodic_resample(phases, np.where(phases > 0.5, np.nan, values), 20)


# ----------------------------------------------------------------------------
# Kick plan and pulses
# ----------------------------------------------------------------------------
def test_pulse_carries_the_kick_charge():
    kicks = planned_kicks()
    text = ring_noise.pulse_text(kicks, "ph0p", kicks[-1].centre + 1e-9)
    pairs = [(float(time.rstrip("n")) * 1e-9, float(value))
             for time, value in re.findall(r"^\+ (\S+) (\S+)$", text, flags=re.M)]
    times, values = np.array(pairs).T
    own = [kick for kick in kicks if kick.node == "ph0p"]
    charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))
    assert charge == pytest.approx(sum(kick.charge for kick in own), rel=1e-5, abs=0)
    assert len(own) == ring_noise.KICKS_PER_NODE + len(ring_noise.LINEARITY_TARGETS)


def test_plan_spacing_and_phases():
    kicks = planned_kicks()
    centres = np.array([kick.centre for kick in kicks])
    gaps = np.diff(centres) / PERIOD
    assert np.min(gaps) >= ring_noise.KICK_SPACING - ring_noise.PLAN_SLACK - 1e-9
    assert np.max(gaps) < ring_noise.KICK_SPACING + 1.0
    phases = np.mod((centres - ORIGIN - KIND_OFFSETS[0]) / PERIOD, 1.0)
    targets = np.array([kick.target for kick in kicks])
    assert np.allclose(np.mod(phases - targets + 0.5, 1.0) - 0.5, 0.0, atol=1e-9)


def test_stop_time_rounds_up_to_six_digits():
    for value in (1.037154e-07, 6.66625e-08, 2.3e-09):
        rounded = ring_noise.six_digits_up(value)
        assert rounded >= value
        assert float(f"{rounded:.5e}") == rounded
        assert rounded - value < 1e-5 * value
    assert ring_noise.six_digits_up(1.037154e-07) == pytest.approx(1.03716e-07, rel=1e-12, abs=0)


# ----------------------------------------------------------------------------
# Noise spectra
# ----------------------------------------------------------------------------
def test_flicker_white_fit():
    frequency = ring_noise.noise_frequencies()
    white, flicker = 1.3e-22, 2.1e-16
    found = ring_noise.fit_flicker_white(frequency, white + flicker / frequency)
    assert found[0] == pytest.approx(white, rel=1e-6, abs=0)
    assert found[1] == pytest.approx(flicker, rel=1e-6, abs=0)


@pytest.mark.parametrize("change", ["negative", "nan", "rising", "short"])
def test_flicker_white_fit_refuses_bad_spectra(change):
    frequency = ring_noise.noise_frequencies()
    psd = 1e-22 + 1e-16 / frequency
    if change == "negative":
        psd[4] = -psd[4]
    elif change == "nan":
        psd[4] = np.nan
    elif change == "rising":
        psd = 1e-22 + 1e-30 * frequency
    else:
        frequency, psd = frequency[:2], psd[:2]
    with pytest.raises(MeasureError):
        ring_noise.fit_flicker_white(frequency, psd)


def test_read_spectrum(tmp_path):
    frequency = ring_noise.noise_frequencies()
    lines = [" frequency       onoise_spectrum"]
    lines += [f" {f:.8e}  {1e-22 + 1e-16 / f:.8e} " for f in frequency]
    path = tmp_path / "noise.dat"
    path.write_text("\n".join(lines) + "\n")
    found, psd = ring_noise.read_spectrum(path)
    assert found == pytest.approx(frequency, rel=1e-8, abs=0)
    assert ring_noise.fit_flicker_white(found, psd)[1] == pytest.approx(1e-16, rel=1e-6, abs=0)


def test_read_spectrum_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no noise file"):
        ring_noise.read_spectrum(tmp_path / "none.dat")
    with pytest.raises(MeasureError, match="garbled"):
        ring_noise.read_spectrum(CASES / "ring_noise_garbled.dat")
    wrong = tmp_path / "wrong.dat"
    wrong.write_text(" time v(ph0p)\n 0 1\n")
    with pytest.raises(MeasureError, match="header"):
        ring_noise.read_spectrum(wrong)


def raw_file(path, names, values, points=None):
    points = values.shape[0] if points is None else points
    header = ["Title: ring_noise test", "Date: none", "Plotname: Noise Spectral Density Curves",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    body = struct.pack(f"<{values.size}d", *values.ravel())
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_generator_signs(tmp_path):
    names = ["frequency"] + [f"onoise_n.xvco.xst0.n{index}_id" for index in range(12)]
    values = np.full((3, len(names)), 1e-24)
    values[:, 0] = [1e3, 1e4, 1e5]
    path = tmp_path / "good.raw"
    raw_file(path, names, values)
    found, data = ring_noise.read_raw(path)
    assert found == names
    ring_noise.check_generators(found, data, "good")

    values[1, 5] = -1e-30
    raw_file(path, names, values)
    with pytest.raises(MeasureError, match="n4_id"):
        ring_noise.check_generators(*ring_noise.read_raw(path), "negative")
    values[1, 5] = np.nan
    raw_file(path, names, values)
    with pytest.raises(MeasureError, match="NaN or negative"):
        ring_noise.check_generators(*ring_noise.read_raw(path), "nan")


def test_raw_refuses_missing_and_truncated(tmp_path):
    with pytest.raises(MeasureError, match="no raw file"):
        ring_noise.read_raw(tmp_path / "none.raw")
    names = ["frequency", "onoise_a", "onoise_b"]
    values = np.ones((3, 3))
    raw_file(tmp_path / "short.raw", names, values, points=4)
    with pytest.raises(MeasureError, match="data bytes"):
        ring_noise.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 1\n")
    with pytest.raises(MeasureError, match="no binary"):
        ring_noise.read_raw(tmp_path / "text.raw")


# ----------------------------------------------------------------------------
# Node charge
# ----------------------------------------------------------------------------
def test_charge_swing_of_a_linear_capacitance():
    voltages = np.array([0.6, 0.1, 0.35, 0.5, 0.2])
    capacitances = 20e-15 + 30e-15 * voltages
    found = ring_noise.charge_swing(voltages, capacitances, 0.1, 0.6)
    assert found == pytest.approx(20e-15 * 0.5 + 15e-15 * (0.36 - 0.01), rel=1e-6, abs=0)


def test_charge_swing_refuses_bad_capacitance():
    with pytest.raises(MeasureError):
        ring_noise.charge_swing([0.1, 0.5], [20e-15, -1e-15], 0.1, 0.5)
    with pytest.raises(MeasureError):
        ring_noise.charge_swing([0.1, 0.5], [20e-15, np.nan], 0.1, 0.5)
    with pytest.raises(MeasureError):
        ring_noise.charge_swing([0.1, 0.5], [20e-15, 21e-15], 0.5, 0.1)


# ----------------------------------------------------------------------------
# Jitter cross-check
# ----------------------------------------------------------------------------
def test_noise_source_size():
    record = ring_noise.NodeRecord(node="ph1n", gamma=np.zeros(20), q_max=Q_MAX, swing=0.4,
                                   white=np.array([1e-22, 3e-22]), flicker=np.zeros(2))
    line = ring_noise.noise_sources([record], 2.5e-12)
    sigma = float(re.search(r"TRRANDOM\(2 \S+ 0 (\S+) 0\)", line).group(1))
    assert line.startswith("Inph1n 0 ph1n")
    assert sigma == pytest.approx(math.sqrt(2e-22 / 5e-12), rel=1e-5, abs=0)


def test_predicted_slope_of_a_known_spectrum():
    f_osc = 4e9
    slope = ring_noise.predicted_slope(lambda f, f0, nodes: 1e-8 * (1e6 / f) ** 2, f_osc, [])
    assert slope == pytest.approx(1e-8 * 1e12 / (2 * f_osc ** 3), rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        ring_noise.predicted_slope(lambda f, f0, nodes: np.array([np.nan]), f_osc, [])


def test_jitter_of_a_simulated_isf_ring_matches_the_standin():
    """Crossings of a ring whose phase takes gamma(x) i(t) dt / q_max every
    step from white currents of a known single-sided density."""
    model = standin()
    generator = np.random.default_rng(7)
    cycles, steps = 3000, 40
    density = 2e-22
    step = PERIOD / steps
    phases = np.arange(steps) / steps
    gamma = 0.1 + 0.5 * np.cos(2 * np.pi * phases)
    currents = generator.normal(0.0, math.sqrt(density / (2 * step)), (cycles, steps))
    advance = (currents * gamma).sum(axis=1) * step / Q_MAX
    phase = np.concatenate(([0.0], np.cumsum(advance)))
    times, kinds = [], []
    for kind in range(8):
        times.append(np.arange(cycles) * PERIOD + KIND_OFFSETS[kind] - phase[:-1] / (2 * np.pi) * PERIOD)
        kinds.append(np.full(cycles, kind))
    times, kinds = np.concatenate(times), np.concatenate(kinds)
    order = np.argsort(times)
    slope, _, _ = ring_noise.accumulated_jitter(times[order], kinds[order], PERIOD, 12)
    node = model.NodeNoise(gamma=gamma, q_max=Q_MAX, white=np.full(steps, density), flicker=np.zeros(steps))
    expected = ring_noise.predicted_slope(model.ring_phase_noise, 1 / PERIOD, [node])
    assert slope == pytest.approx(expected, rel=0.1, abs=0)


def test_jitter_without_growth_fails():
    times = np.concatenate([np.arange(200) * PERIOD + offset for offset in KIND_OFFSETS])
    kinds = np.repeat(np.arange(8), 200)
    order = np.argsort(times)
    with pytest.raises(MeasureError, match="does not grow"):
        ring_noise.accumulated_jitter(times[order], kinds[order], PERIOD, 12)


# ----------------------------------------------------------------------------
# Held-ring control blocks
# ----------------------------------------------------------------------------
def held_point(offset):
    point = {node: 0.1 + 0.05 * index + offset for index, node in enumerate(ring_noise.NODES)}
    point["vbn"] = 0.35 + offset
    return point


def analyses(text, command):
    """(lines before each analysis back to its reset, analysis line)."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if line.startswith(command + " "):
            start = max(number for number in range(index) if lines[number] == "reset")
            found.append((lines[start:index], line))
    return found


def test_capacitance_runs_drive_one_node_each():
    points = [held_point(0.0), held_point(0.01)]
    text = ring_noise.capacitance_text(points, 4)
    runs = analyses(text, "ac")
    assert len(runs) == 2 * len(ring_noise.NODES)
    for number, (setup, _) in enumerate(runs):
        node = ring_noise.NODES[number % len(ring_noise.NODES)]
        point = points[number // len(ring_noise.NODES)]
        assert [line for line in setup if line.endswith("ac = 1")] == [f"alter Vh{node} ac = 1"]
        assert f"alter Vh{node} dc = {point[node]:.6f}" in setup
        assert f"alter Vbn dc = {point['vbn']:.6f}" in setup
    names = re.findall(r'echo "(c_\d+_\w+) =', text)
    assert names == [f"c_{index}_{node}" for index in (4, 5) for node in ring_noise.NODES]


def test_noise_runs_cover_every_node_and_point():
    points = [held_point(0.0), held_point(0.02), held_point(0.04)]
    text = ring_noise.noise_text(points, 3)
    runs = analyses(text, "noise")
    assert [line.split()[1] for _, line in runs] == [f"v(s{node})" for _ in points for node in ring_noise.NODES]
    assert sum(line.endswith(" 1") for _, line in runs) == len(points)
    for number, (setup, _) in enumerate(runs):
        point = points[number // len(ring_noise.NODES)]
        assert f"alter Vhph3n dc = {point['ph3n']:.6f}" in setup
    assert re.findall(r"write (\S+)", text) == [f"generators_{index}.raw" for index in (3, 4, 5)]
    assert ring_noise.noise_outputs(3, 3)[-1] == "generators_5.raw"
    assert len(ring_noise.noise_outputs(3, 3)) == 3 * (len(ring_noise.NODES) + 1)


def test_noise_runs_take_sparse_and_capacitance_runs_klu():
    points = [held_point(0.0)]
    assert ring_noise.noise_text(points, 0).splitlines()[:2] == [".options sparse", ".control"]
    assert ring_noise.capacitance_text(points, 0).splitlines()[:2] == [".options klu", ".control"]
    deck = render(ring_noise.NOISE_DECK, {"b4": 0, "b3": 1, "b2": 1, "b1": 0, "b0": 0, "vtune": 0.35})
    options = [line for line in deck.splitlines() if line.lower().startswith(".options")]
    assert options == [".options itl1=20"]
    assert deck.index(".options itl1=20") < deck.index(".include points.spice")


def test_held_point_without_a_node_fails():
    point = held_point(0.0)
    del point["ph2p"]
    with pytest.raises(KeyError):
        ring_noise.noise_text([point], 0)
    with pytest.raises(KeyError):
        ring_noise.capacitance_text([point], 0)


@pytest.mark.parametrize("count, workers", [(8, 2), (7, 2), (8, 3), (1, 2)])
def test_split_points_cover_each_point_once(monkeypatch, count, workers):
    monkeypatch.setattr(ring_noise, "WORKERS", workers)
    parts = ring_noise.split_points(count)
    assert sorted(index for part in parts for index in part) == list(range(count))
    assert all(part == list(range(part[0], part[0] + len(part))) for part in parts)
    sizes = [len(part) for part in parts]
    assert max(sizes) - min(sizes) <= 1
    assert len(parts) == min(count, workers)


def test_split_points_refuses_no_points():
    with pytest.raises(MeasureError):
        ring_noise.split_points(0)


# ----------------------------------------------------------------------------
# Sensitivity runs
# ----------------------------------------------------------------------------
F_BASE = 4.0e9
VBN_HELD = 0.357173
VCTRL_HELD = 0.3751
VDD = 0.7


def pwl_levels(text, name):
    """(times, values) of the PWL source name in a stimulus text."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[0] == name)
    pairs = []
    for line in lines[start + 1:]:
        if line.strip() == "+ )":
            break
        time, value = line.lstrip("+ ").split()
        pairs.append((float(time.rstrip("n")) * 1e-9, float(value)))
    return np.array(pairs).T


def ring_record(frequency, t_from, t_stop):
    """(times, kinds) of a ring whose frequency follows frequency(t), one
    crossing every eighth of a cycle."""
    t = np.arange(t_from, t_stop + PERIOD / 400, PERIOD / 400)
    f = frequency(t)
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    eighths = 8 * cycles + 0.3
    counts = np.arange(math.ceil(eighths[0]), math.floor(eighths[-1]) + 1)
    return np.interp(counts, eighths, t), counts % 8


def fake_ring(monkeypatch, vbn_gain=28.5e9, vctrl_gain=-4.4e9, vdd_gain=3.4e9, curvature=0.0, settle=0.0,
              floor=0.0, drop=()):
    """ring_run and crossing_record of a ring that follows its held levels,
    with a quadratic term in vbn, a settling time constant after a step, a
    seeded scatter of floor at 150 steps a cycle that falls with the square
    of the step, and crossing kinds in drop missing from the record."""
    runs = []

    def ring_run(corner, work, name, band, vctrl, t_stop, t_start, t_max, stimulus, header=None, supplies=None):
        assert header is None
        vbn_times, vbn_values = pwl_levels(stimulus, "Vhvbn")
        vctrl_times, vctrl_values = pwl_levels(stimulus, "Vhvctrl")
        vdd_times, vdd_values = pwl_levels(supplies, "Vddv")
        for name_other in ("Vddb", "Vddl"):
            other = pwl_levels(supplies, name_other)
            assert np.array_equal(other[0], vdd_times) and np.array_equal(other[1], vdd_values)

        def target(t):
            dvbn = np.interp(t, vbn_times, vbn_values) - VBN_HELD
            dvctrl = np.interp(t, vctrl_times, vctrl_values) - VCTRL_HELD
            dvdd = np.interp(t, vdd_times, vdd_values) - VDD
            return F_BASE + vbn_gain * dvbn + curvature * dvbn ** 2 + vctrl_gain * dvctrl + vdd_gain * dvdd

        def frequency(t):
            level = target(t)
            if settle == 0.0:
                return level
            steps = np.concatenate((vbn_times[1::2], vctrl_times[1::2], vdd_times[1::2]))
            result = level.copy()
            for step in steps[(steps > 0) & (steps < t_stop)]:
                jump = target(np.array([step + ring_noise.STEP_RAMP]))[0] - target(np.array([step]))[0]
                later = t > step
                result[later] -= jump * np.exp(-(t[later] - step) / settle)
            return result

        runs.append((name, t_stop, t_max))
        times, kinds = ring_record(frequency, t_start, t_stop)
        if floor:
            scale = (t_max / ring_noise.max_step(1 / F_BASE)) ** 2
            times = times + floor * scale * np.random.default_rng(7).uniform(-1.0, 1.0, times.size)
        keep = ~np.isin(kinds, drop)
        return {"record": (times[keep], kinds[keep])}

    monkeypatch.setattr(ring_noise, "ring_run", ring_run)
    monkeypatch.setattr(ring_noise, "crossing_record", lambda data: data["record"])
    return runs


def corner_at(vdd=VDD):
    header = f"* tt\n.temp 25\n.param vdd={vdd}\n.param rscale=1.0\n"
    return type("Corner", (), {"vdd": vdd, "header": header})()


def test_sensitivities_of_a_known_ring(monkeypatch, tmp_path):
    runs = fake_ring(monkeypatch)
    steps = ring_noise.measure_sensitivities(corner_at(), tmp_path, 16, VCTRL_HELD, 1 / F_BASE, VBN_HELD)
    assert steps.sensitivities["vbn"] == pytest.approx(28.5e9, rel=1e-4, abs=0)
    assert steps.sensitivities["vctrl"] == pytest.approx(-4.4e9, rel=1e-4, abs=0)
    assert steps.sensitivities["vdd"] == pytest.approx(3.4e9, rel=1e-4, abs=0)
    assert steps.base_hz == pytest.approx(F_BASE, rel=1e-7, abs=0)
    assert steps.vbn_v == VBN_HELD
    assert [name for name, _, _ in runs] == ["ring_steps"]
    assert "vbn +28.500 GHz/V" in ring_noise.sensitivity_line(steps)
    assert "vdd +3.400 GHz/V" in ring_noise.sensitivity_line(steps)


def test_sensitivity_runs_are_short(monkeypatch, tmp_path):
    runs = fake_ring(monkeypatch)
    ring_noise.measure_sensitivities(corner_at(), tmp_path, 16, VCTRL_HELD, 1 / F_BASE, VBN_HELD)
    stops = {name: t_stop for name, t_stop, _ in runs}
    assert len(ring_noise.STEPPED) == 7
    windows = 1 + len(ring_noise.STEPPED) * ring_noise.STEP_CYCLES + (len(ring_noise.STEPPED) - 1) * ring_noise.STEP_SETTLE
    assert stops == {"ring_steps": pytest.approx(ring_noise.LEAD_FROM + (windows - 1) / F_BASE, rel=1e-9)}


@pytest.mark.parametrize("curvature", [2e12, -2e12])
def test_bent_vbn_response_fails(monkeypatch, tmp_path, curvature):
    """A quadratic term of 2e12 Hz/V^2 moves the two one-sided slopes by
    2 GHz/V each, 14% of 28.5 GHz/V, in either direction."""
    fake_ring(monkeypatch, curvature=curvature)
    with pytest.raises(MeasureError, match="vbn: slopes"):
        ring_noise.measure_sensitivities(corner_at(), tmp_path, 16, VCTRL_HELD, 1 / F_BASE, VBN_HELD)


def test_unsettled_step_fails(monkeypatch, tmp_path):
    """A time constant of two cycles leaves 20 fs of scatter 8 cycles after
    the step, so every try fails."""
    runs = fake_ring(monkeypatch, settle=2.0 / F_BASE)
    with pytest.raises(MeasureError, match="not settled in each of 3 runs, the last read 8 cycles after its step at 600 steps a cycle"):
        ring_noise.measure_sensitivities(corner_at(), tmp_path, 16, VCTRL_HELD, 1 / F_BASE, VBN_HELD)
    assert [name for name, *_ in runs if name.startswith("ring_steps")] == [
        "ring_steps", "ring_steps_try2", "ring_steps_try3"]


def stepped_runs(runs):
    return [(name, t_stop, t_max) for name, t_stop, t_max in runs if name.startswith("ring_steps")]


def test_settled_step_takes_one_run(monkeypatch, tmp_path):
    runs = fake_ring(monkeypatch)
    steps = ring_noise.measure_sensitivities(corner_at(), tmp_path, 16, VCTRL_HELD, 1 / F_BASE, VBN_HELD)
    assert sorted(name for name, *_ in runs) == ["ring_steps"]
    assert {t_max for *_, t_max in runs} == {ring_noise.max_step(1 / F_BASE)}
    assert ring_noise.max_step(1 / F_BASE) == pytest.approx(1.666e-12, abs=1e-18)
    assert steps.settling == ring_noise.Settling(ring_noise.STEP_SETTLE, ring_noise.STEPS_PER_CYCLE, 1)
    assert "read 2 cycles after each step at 150 steps a cycle in run 1 of up to 3" in ring_noise.sensitivity_line(
        steps)


def test_step_settling_half_a_cycle_takes_one_retry(monkeypatch, tmp_path):
    """A time constant of half a cycle leaves 24 fs of scatter 2 cycles after
    a step and 0.5 fs after 4."""
    runs = fake_ring(monkeypatch, settle=0.5 / F_BASE)
    steps = ring_noise.measure_sensitivities(corner_at(), tmp_path, 16, VCTRL_HELD, 1 / F_BASE, VBN_HELD)
    (first, first_stop, first_step), (second, second_stop, second_step) = stepped_runs(runs)
    assert (first, second) == ("ring_steps", "ring_steps_try2")
    assert second_step == pytest.approx(first_step / 2, abs=1e-15)
    assert second_stop - first_stop == pytest.approx(6 * ring_noise.STEP_SETTLE / F_BASE, rel=1e-6)
    assert steps.settling == ring_noise.Settling(4.0, 300, 2)
    assert steps.sensitivities["vbn"] == pytest.approx(28.5e9, rel=1e-3, abs=0)
    assert steps.sensitivities["vctrl"] == pytest.approx(-4.4e9, rel=1e-3, abs=0)
    assert steps.sensitivities["vdd"] == pytest.approx(3.4e9, rel=1e-3, abs=0)


def test_step_scatter_floor_takes_one_retry(monkeypatch, tmp_path):
    """A scatter of 3.5 fs at 150 steps a cycle falls to 0.9 fs at 300."""
    runs = fake_ring(monkeypatch, floor=3.5e-15)
    steps = ring_noise.measure_sensitivities(corner_at(), tmp_path, 16, VCTRL_HELD, 1 / F_BASE, VBN_HELD)
    assert sorted(name for name, *_ in runs) == ["ring_steps", "ring_steps_try2"]
    assert steps.settling == ring_noise.Settling(4.0, 300, 2)
    assert "at 300 steps a cycle in run 2 of up to 3" in ring_noise.sensitivity_line(steps)
    assert steps.sensitivities["vdd"] == pytest.approx(3.4e9, rel=2e-3, abs=0)


def test_step_record_missing_a_crossing_kind_fails_at_once(monkeypatch, tmp_path):
    runs = fake_ring(monkeypatch, drop=[5])
    with pytest.raises(MeasureError, match="every crossing kind"):
        ring_noise.measure_sensitivities(corner_at(), tmp_path, 16, VCTRL_HELD, 1 / F_BASE, VBN_HELD)
    assert all("try" not in name for name, *_ in runs)


def test_settled_run_doubles_settling_and_halves_step():
    seen = []

    def attempt(settle, steps, number):
        seen.append((settle, steps, number))
        if number < 3:
            raise ring_noise.WindowScatter("window vbn+: crossings scatter 3.71 fs about their grid")
        return {"vbn+": 4.0e9}

    found, settling = ring_noise.settled_run(attempt, 2.0)
    assert found == {"vbn+": 4.0e9}
    assert seen == [(2.0, 150, 1), (4.0, 300, 2), (8.0, 600, 3)]
    assert settling == ring_noise.Settling(8.0, 600, 3)
    seen.clear()
    with pytest.raises(MeasureError, match="3.71 fs about their grid in each of 2 runs, the last read 4 cycles"):
        ring_noise.settled_run(attempt, 2.0, tries=2)
    assert len(seen) == 2


@pytest.mark.parametrize("fault", [MeasureError("crossing kind 3 has 1 crossings"), ValueError("garbled")])
def test_settled_run_stops_on_other_faults(fault):
    seen = []

    def attempt(settle, steps, number):
        seen.append(number)
        raise fault

    with pytest.raises(type(fault)):
        ring_noise.settled_run(attempt, 2.0)
    assert seen == [1]
    with pytest.raises(MeasureError, match="0 tries"):
        ring_noise.settled_run(attempt, 2.0, tries=0)


def test_step_windows_follow_each_other():
    windows = ring_noise.step_windows(VBN_HELD, VCTRL_HELD, PERIOD, 3.5e-9)
    assert [window.label for window in windows] == ["base", "vbn+", "vbn-", "vctrl+", "vctrl-", "vdd+", "vdd-"]
    assert windows[0].start == windows[0].read_from == 3.5e-9
    assert windows[0].end == pytest.approx(3.5e-9 + ring_noise.STEP_CYCLES * PERIOD, rel=1e-12)
    for before, window in zip(windows, windows[1:]):
        assert window.start == before.end
        assert window.read_from == pytest.approx(window.start + ring_noise.STEP_SETTLE * PERIOD, rel=1e-12)
        assert window.end == pytest.approx(window.read_from + ring_noise.STEP_CYCLES * PERIOD, rel=1e-12)
    assert [window.vbn - VBN_HELD for window in windows] == pytest.approx([0, 1e-3, -1e-3, 0, 0, 0, 0], abs=1e-12)
    assert [window.vctrl - VCTRL_HELD for window in windows] == pytest.approx([0, 0, 0, 5e-3, -5e-3, 0, 0],
                                                                              abs=1e-12)
    assert [window.supply for window in windows] == pytest.approx([0, 0, 0, 0, 0, 1e-3, -1e-3], abs=1e-12)


def test_held_sources_step_at_each_window():
    windows = ring_noise.step_windows(VBN_HELD, VCTRL_HELD, PERIOD, 3.5e-9)
    text = ring_noise.held_text(windows, windows[-1].end)
    for name, node in (("Vhvbn", "vbn"), ("Vhvctrl", "vctrl")):
        assert any(line.startswith(f"{name} {node} 0 PWL(") for line in text.splitlines())
        times, values = pwl_levels(text, name)
        assert np.all(np.diff(times) >= 0)
        for before, window in zip(windows, windows[1:]):
            assert np.interp(window.start, times, values) == pytest.approx(getattr(before, node), abs=1e-7)
            for at in (window.start + ring_noise.STEP_RAMP, window.read_from, window.end):
                assert np.interp(at, times, values) == pytest.approx(getattr(window, node), abs=1e-7)


def test_window_frequency_of_a_grid():
    times, kinds = ring_record(lambda t: np.full(t.size, 1 / PERIOD), 0.0, 20 * PERIOD)
    window = ring_noise.Window("base", VBN_HELD, VCTRL_HELD, 0.0, 5 * PERIOD, 8 * PERIOD)
    assert ring_noise.window_frequency(times, kinds, PERIOD, window) == pytest.approx(1 / PERIOD, rel=1e-7)
    short = ring_noise.Window("base", VBN_HELD, VCTRL_HELD, 0.0, 5 * PERIOD, 5.1 * PERIOD)
    with pytest.raises(MeasureError):
        ring_noise.window_frequency(times, kinds, PERIOD, short)


@pytest.mark.parametrize("up, down, sensitivity, linearity", [
    (28.5e6, 28.5e6, 28.5e9, 0.0),
    (28.6e6, 28.4e6, 28.5e9, 0.2 / 28.6),
    (28.4e6, 28.6e6, 28.5e9, 0.2 / 28.6),
    (-22e6, -22e6, -4.4e9 * 5, 0.0),
])
def test_step_sensitivity_known(up, down, sensitivity, linearity):
    value, found = ring_noise.step_sensitivity(F_BASE, F_BASE + up, F_BASE - down, 1e-3, "node")
    assert value == pytest.approx(sensitivity, rel=1e-9, abs=0)
    assert found == pytest.approx(linearity, rel=1e-6, abs=1e-12)


@pytest.mark.parametrize("up, down", [(30e6, 27e6), (27e6, 30e6), (28.5e6, -28.5e6)])
def test_step_sensitivity_two_signs_apart_fails(up, down):
    with pytest.raises(MeasureError, match="two signs"):
        ring_noise.step_sensitivity(F_BASE, F_BASE + up, F_BASE - down, 1e-3, "vbn")
    value, linearity = ring_noise.step_sensitivity(F_BASE, F_BASE + up, F_BASE - down, 1e-3, "vdd", None)
    assert value == pytest.approx(0.5 * (up + down) / 1e-3, rel=1e-9, abs=0)
    assert linearity > ring_noise.STEP_LINEARITY


@pytest.mark.parametrize("base, up, down, step", [
    (F_BASE, F_BASE, F_BASE, 1e-3),
    (float("nan"), F_BASE, F_BASE, 1e-3),
    (F_BASE, -F_BASE, F_BASE, 1e-3),
    (F_BASE, F_BASE + 1e6, F_BASE - 1e6, 0.0),
    (F_BASE, None, F_BASE - 1e6, 1e-3),
])
def test_garbled_steps_fail(base, up, down, step):
    with pytest.raises(MeasureError):
        ring_noise.step_sensitivity(base, up, down, step, "vbn")


def test_supplies_step_together_after_vctrl():
    windows = ring_noise.step_windows(VBN_HELD, VCTRL_HELD, PERIOD, 3.5e-9)
    text = ring_noise.supply_text(windows, VDD, windows[-1].end)
    found = [pwl_levels(text, name) for name in ("Vddv", "Vddb", "Vddl")]
    for times, values in found[1:]:
        assert np.array_equal(times, found[0][0]) and np.array_equal(values, found[0][1])
    times, values = found[0]
    for window in windows:
        for at in (window.read_from, window.end):
            assert np.interp(at, times, values) == pytest.approx(VDD + window.supply, abs=1e-7)
    assert np.interp(windows[4].end, times, values) == pytest.approx(VDD, abs=1e-9)
    assert np.interp(windows[5].read_from, times, values) == pytest.approx(VDD + 1e-3, abs=1e-9)
    assert np.interp(windows[6].read_from, times, values) == pytest.approx(VDD - 1e-3, abs=1e-9)


def test_fixed_supplies_match_the_deck_lines():
    lines = ring_noise.fixed_supplies().splitlines()
    assert [line.split() for line in lines] == [["Vddv", "vddv", "0", "{vdd}"], ["Vddb", "vddb", "0", "{vdd}"],
                                                 ["Vddl", "vddl", "0", "{vdd}"]]


def test_lock_vbn_over_whole_cycles():
    time = np.linspace(1.6e-9, 2.3e-9, 7001)
    vbn = VBN_HELD + 2e-4 * np.sin(2 * np.pi * time / PERIOD + 0.4)
    assert ring_noise.lock_vbn({"time": time, "v(vbn)": vbn}, PERIOD, 1.6e-9) == pytest.approx(
        VBN_HELD, rel=1e-6, abs=0)
    assert ring_noise.mean_level(time, 0.3 + 1e8 * (time - 1.6e-9), 1.7e-9, 1.9e-9) == pytest.approx(
        0.3 + 1e8 * 0.2e-9, rel=1e-9)
    with pytest.raises(MeasureError):
        ring_noise.mean_level(time, vbn, 1.5e-9, 2.0e-9)
    with pytest.raises(MeasureError):
        ring_noise.lock_vbn({"time": time, "v(vbn)": vbn}, PERIOD, 2.2e-9)
    with pytest.raises(MeasureError):
        ring_noise.mean_level(time, np.where(time > 2e-9, np.nan, vbn), 1.7e-9, 1.9e-9)


# ----------------------------------------------------------------------------
# Capacitance run and its solver fallback
# ----------------------------------------------------------------------------
POINT = {"vbn": 0.3, **{node: 0.35 for node in ring_noise.NODES}}


def test_capacitance_text_names_its_solver():
    assert ring_noise.capacitance_text([POINT], 0).startswith(".options klu\n")
    assert ring_noise.capacitance_text([POINT], 0, "sparse").startswith(".options sparse\n")


def test_capacitance_run_falls_back_to_sparse():
    solvers = []

    def run(corner, work, name, band, vctrl, control):
        solvers.append(control.splitlines()[0])
        if "klu" in control.splitlines()[0]:
            raise ring_noise.MeasureError("no operating point")
        return None, "c_0_a = 1e-15"

    log = ring_noise.capacitance_run(None, None, 0, 0.35, [POINT], 0, run=run)
    assert log == "c_0_a = 1e-15"
    assert solvers == [".options klu", ".options sparse"]


def test_capacitance_run_keeps_klu_when_it_converges():
    solvers = []

    def run(corner, work, name, band, vctrl, control):
        solvers.append(control.splitlines()[0])
        return None, "c_0_a = 1e-15"

    ring_noise.capacitance_run(None, None, 0, 0.35, [POINT], 0, run=run)
    assert solvers == [".options klu"]


def test_capacitance_run_fails_when_both_solvers_fail():
    def run(corner, work, name, band, vctrl, control):
        raise ring_noise.MeasureError("no operating point")

    with pytest.raises(ring_noise.MeasureError):
        ring_noise.capacitance_run(None, None, 0, 0.35, [POINT], 0, run=run)
