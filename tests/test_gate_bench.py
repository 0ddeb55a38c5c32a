# ============================================================================
# test_gate_bench.py  Tests of the clock gate pulse measurement
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import gate_bench  # noqa: E402
import mismatch  # noqa: E402
from bench_common import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
LEVEL = VDD / 2
PERIOD = gate_bench.PERIOD
HOLD = gate_bench.HOLD
RAMP = 10e-12
SIGMA = 0.010

# toggles of the gate_runt*.dat cases, written four periods and one phase
# step apart
CASE_HOLD = 4 * PERIOD + gate_bench.PHASE_STEP
CASE_TOGGLES = [(1.5e-9, True), (1.5e-9 + CASE_HOLD, False)]
CASE_STOP = 1.5e-9 + 2 * CASE_HOLD


def wave(edges, t_end):
    """Piecewise-linear 0 to VDD waveform crossing LEVEL exactly at edges, rising first."""
    times, values, level = [0.0], [0.0], 0.0
    for edge in edges:
        times += [edge - RAMP / 2, edge + RAMP / 2]
        values += [level, VDD - level]
        level = VDD - level
    return np.array(times + [t_end]), np.array(values + [level])


def gate_edges(first_rise, stop, high=PERIOD / 2):
    """Full clock pulses from first_rise on, every PERIOD, the last rising before stop."""
    edges = []
    rise = first_rise
    while rise < stop:
        edges += [rise, rise + high]
        rise += PERIOD
    return edges


def two_toggles(runt_up=None, runt_down=None):
    """out for a rising toggle at 1 ns and a falling one HOLD later.

    runt_up shortens the first high pulse after the rise, runt_down the
    last one before the gate shuts."""
    t0, t1 = 1e-9, 1e-9 + HOLD
    first = t0 + 2.5 * PERIOD
    edges = gate_edges(first, t1 + 2 * PERIOD)
    if runt_up is not None:
        edges[0] = edges[1] - runt_up
    if runt_down is not None:
        edges[-1] = edges[-2] + runt_down
    t, v = wave(edges, t1 + HOLD)
    return t, v, [(t0, True), (t1, False)], t1 + HOLD


# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------
def test_runt_case_known_answer():
    minima = gate_bench.file_minima(CASES / "gate_runt.dat", LEVEL, CASE_TOGGLES, CASE_STOP)
    assert minima[0] == pytest.approx(60e-12, abs=0.01e-12)
    assert minima[1] == pytest.approx(125e-12, abs=0.01e-12)


def test_full_pulses_give_half_period():
    t, v, toggles, stop = two_toggles()
    minima = gate_bench.toggle_minima(t, v, LEVEL, toggles, stop)
    assert minima == pytest.approx([125e-12, 125e-12], abs=0.01e-12)


def test_low_runt_counts():
    t0, t1 = 1e-9, 1e-9 + HOLD
    edges = gate_edges(t0 + 2.5 * PERIOD, t1 + 2 * PERIOD)
    edges[2] = edges[1] + 30e-12
    edges[3] = edges[2] + PERIOD / 2
    t, v = wave(edges, t1 + HOLD)
    minima = gate_bench.toggle_minima(t, v, LEVEL, [(t0, True), (t1, False)], t1 + HOLD)
    assert minima[0] == pytest.approx(30e-12, abs=0.01e-12)


@pytest.mark.parametrize("up, down", [(40e-12, 70e-12), (70e-12, 40e-12)])
def test_runt_goes_to_its_own_toggle(up, down):
    t, v, toggles, stop = two_toggles(runt_up=up, runt_down=down)
    minima = gate_bench.toggle_minima(t, v, LEVEL, toggles, stop)
    assert minima == pytest.approx([up, down], abs=0.01e-12)


def test_out_high_before_rise_fails():
    t0, t1 = 1e-9, 1e-9 + HOLD
    edges = [t0 - 100e-12, t0 + 50e-12] + gate_edges(t0 + 2.5 * PERIOD, t1 + 2 * PERIOD)
    t, v = wave(edges, t1 + HOLD)
    with pytest.raises(MeasureError, match="high before"):
        gate_bench.toggle_minima(t, v, LEVEL, [(t0, True), (t1, False)], t1 + HOLD)


def test_gate_that_never_opens_fails():
    t, v, toggles, stop = two_toggles()
    with pytest.raises(MeasureError, match="does not switch"):
        gate_bench.toggle_minima(t, np.zeros_like(v), LEVEL, toggles, stop)


def test_gate_that_never_shuts_fails():
    t0, t1 = 1e-9, 1e-9 + HOLD
    t, v = wave(gate_edges(t0 + 2.5 * PERIOD, t1 + HOLD), t1 + HOLD)
    with pytest.raises(MeasureError, match="does not stop"):
        gate_bench.toggle_minima(t, v, LEVEL, [(t0, True), (t1, False)], t1 + HOLD)


def test_run_stopped_early_fails():
    t, v, toggles, stop = two_toggles()
    with pytest.raises(MeasureError, match="stopped"):
        gate_bench.toggle_minima(t, v, LEVEL, toggles, stop + 1e-9)


def test_nan_in_out_fails():
    t, v, toggles, stop = two_toggles()
    v = v.copy()
    v[3] = np.nan
    with pytest.raises(MeasureError):
        gate_bench.toggle_minima(t, v, LEVEL, toggles, stop)


def test_toggles_out_of_order_fail():
    t, v, toggles, stop = two_toggles()
    with pytest.raises(MeasureError, match="not increasing"):
        gate_bench.toggle_minima(t, v, LEVEL, toggles[::-1], stop)
    with pytest.raises(MeasureError, match="no toggles"):
        gate_bench.toggle_minima(t, v, LEVEL, [], stop)


@pytest.mark.parametrize("name, message", [
    ("gate_runt_stopped.dat", "stopped"),
    ("gate_runt_garbled.dat", "garbled"),
    ("gate_runt_no_en.dat", "no vector"),
    ("gate_runt_missing.dat", "no data file"),
])
def test_bad_case_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        gate_bench.file_minima(CASES / name, LEVEL, CASE_TOGGLES, CASE_STOP)


# ----------------------------------------------------------------------------
# Enable
# ----------------------------------------------------------------------------
def test_enable_following_plan_passes():
    toggles = [(1e-9, True), (1e-9 + HOLD, False)]
    t, en = wave([1e-9 + 30e-12, 1e-9 + HOLD + 30e-12], 1e-9 + 2 * HOLD)
    gate_bench.check_enable(t, en, LEVEL, toggles)


@pytest.mark.parametrize("edges, message", [
    ([1e-9 + 30e-12], "crossed 1 times"),
    ([1e-9 + PERIOD + 30e-12, 1e-9 + HOLD + 30e-12], "did not follow"),
    ([1e-9 + 30e-12, 1e-9 + HOLD + PERIOD + 30e-12], "did not follow"),
    ([0.5e-9, 1e-9 + HOLD + 30e-12], "starts at the level"),
])
def test_enable_off_plan_fails(edges, message):
    toggles = [(1e-9, True), (1e-9 + HOLD, False)]
    t, en = wave(edges, 1e-9 + 2 * HOLD)
    with pytest.raises(MeasureError, match=message):
        gate_bench.check_enable(t, en, LEVEL, toggles)


# ----------------------------------------------------------------------------
# Worst of seeds
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second, expected", [
    (122e-12, 124e-12, (0, 1, 122e-12)),
    (124e-12, 122e-12, (1, 0, 122e-12)),
])
def test_worst_of_both_orders(first, second, expected):
    minima = {0: [125e-12, first], 1: [second, 125e-12]}
    assert gate_bench.worst_of(minima) == expected
    assert gate_bench.worst_of(dict(reversed(minima.items()))) == expected


def test_worst_of_tie_goes_to_lower_seed_and_earlier_toggle():
    minima = {3: [120e-12, 120e-12], 1: [125e-12, 120e-12]}
    assert gate_bench.worst_of(minima) == (1, 1, 120e-12)


@pytest.mark.parametrize("minima", [
    {},
    {0: []},
    {0: [125e-12, float("nan")]},
    {0: [125e-12, -1e-12]},
    {0: [125e-12, "125"]},
])
def test_worst_of_bad_input_fails(minima):
    with pytest.raises(MeasureError):
        gate_bench.worst_of(minima)


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
def test_plan_covers_the_period_in_both_directions():
    toggles = gate_bench.plan()
    t_first = toggles[0][0]
    step = PERIOD / gate_bench.PHASES
    rising = sorted(phase for _, phase, up in toggles if up)
    falling = sorted(phase for _, phase, up in toggles if not up)
    assert len(rising) == len(falling) == gate_bench.PHASES >= 20
    assert rising == pytest.approx([index * step for index in range(gate_bench.PHASES)], abs=1e-18)
    assert falling == pytest.approx([(index + 0.5) * step for index in range(gate_bench.PHASES)], abs=1e-18)
    for time, phase, _ in toggles:
        periods = (time - t_first - phase) / PERIOD
        assert periods == pytest.approx(round(periods), abs=1e-6)
    assert t_first == pytest.approx(round(t_first / PERIOD) * PERIOD, abs=1e-18)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------
def test_every_gate_device_gets_an_offset():
    cells = (ROOT / "spice" / "clock_gate.sp").read_text()
    found = mismatch.offsets(gate_bench.seeded_cells(cells, 2, SIGMA))
    assert len(found) == 52
    assert {subcircuit for subcircuit, _ in found} == {
        "clock_gate", "clock_gate_flop_xsync1", "clock_gate_flop_xsync2"}


def test_flop_instances_get_their_own_offsets():
    cells = (ROOT / "spice" / "clock_gate.sp").read_text()
    found = mismatch.offsets(gate_bench.seeded_cells(cells, 2, SIGMA))
    first = {device: value for (subcircuit, device), value in found.items() if subcircuit.endswith("xsync1")}
    second = {device: value for (subcircuit, device), value in found.items() if subcircuit.endswith("xsync2")}
    assert first.keys() == second.keys() and len(first) == 16
    assert all(first[device] != second[device] for device in first)


def test_signoff_netlist_takes_the_same_offsets():
    files = gate_bench.seeded_cells((ROOT / "spice" / "clock_gate.sp").read_text(), 4, SIGMA)
    supplied = gate_bench.seeded_cells((CASES / "gate_cells_signoff.sp").read_text(), 4, SIGMA)
    assert mismatch.offsets(files) == mismatch.offsets(supplied)


def test_nominal_cells_unchanged():
    cells = (CASES / "gate_cells_signoff.sp").read_text()
    assert gate_bench.seeded_cells(cells, gate_bench.NOMINAL, SIGMA) == cells


def test_gate_without_flops_fails():
    cells = (CASES / "gate_cells_signoff.sp").read_text()
    with pytest.raises(BenchError, match="no instance"):
        gate_bench.split_flops(cells.replace(" clock_gate_flop\n", " other_flop\n"))
    with pytest.raises(BenchError, match="lacks"):
        gate_bench.split_flops(cells.replace(".subckt clock_gate_flop", ".subckt some_flop"))
