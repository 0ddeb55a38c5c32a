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


def test_responses_are_first_and_last_crossings():
    t, v, toggles, stop = two_toggles(runt_up=40e-12)
    edges = gate_edges(1e-9 + 2.5 * PERIOD, 1e-9 + HOLD + 2 * PERIOD)
    first, last = gate_bench.toggle_responses(t, v, LEVEL, toggles, stop)
    assert first == pytest.approx(edges[1] - 40e-12, abs=0.01e-12)
    assert last == pytest.approx(edges[-1], abs=0.01e-12)


def test_responses_without_a_crossing_fail():
    t, v, toggles, stop = two_toggles()
    with pytest.raises(MeasureError, match="does not cross"):
        gate_bench.toggle_responses(t, np.zeros_like(v), LEVEL, toggles, stop)


def test_case_file_results_known_answer():
    minima, responses = gate_bench.file_results(CASES / "gate_runt.dat", LEVEL, CASE_TOGGLES, CASE_STOP)
    assert minima == gate_bench.file_minima(CASES / "gate_runt.dat", LEVEL, CASE_TOGGLES, CASE_STOP)
    assert len(responses) == 2
    assert CASE_TOGGLES[0][0] < responses[0] < CASE_TOGGLES[1][0] < responses[1] < CASE_STOP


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


@pytest.mark.parametrize("other, seed", [(124.04e-12, 1), (124.06e-12, 2)])
def test_worst_of_names_the_lowest_seed_within_the_tie(other, seed):
    minima = {1: [other], 2: [124.00e-12]}
    assert gate_bench.worst_of(minima) == (seed, 0, 124.00e-12)


def test_worst_of_names_the_earliest_point_within_the_tie():
    minima = {0: [125.00e-12, 124.03e-12, 124.00e-12]}
    assert gate_bench.worst_of(minima) == (0, 1, 124.00e-12)
    assert gate_bench.worst_of(minima, tie=0) == (0, 2, 124.00e-12)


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
# Sweep points
# ----------------------------------------------------------------------------
STEP = gate_bench.PHASE_STEP
COARSE = gate_bench.coarse_points()


def test_grid_covers_the_period_in_both_directions():
    points = range(gate_bench.POINTS)
    rising = sorted(gate_bench.phase_of(point) for point in points if gate_bench.rises_at(point))
    falling = sorted(gate_bench.phase_of(point) for point in points if not gate_bench.rises_at(point))
    assert len(rising) == len(falling) == gate_bench.PHASES >= 20
    assert rising == pytest.approx([index * PERIOD / 20 for index in range(20)], abs=1e-18)
    assert falling == pytest.approx([(index + 0.5) * PERIOD / 20 for index in range(20)], abs=1e-18)


def test_coarse_points_take_every_fourth_phase_of_each_direction():
    assert COARSE == [0, 1, 8, 9, 16, 17, 24, 25, 32, 33]


def test_schedule_lands_each_toggle_on_its_phase():
    toggles, stop = gate_bench.schedule(COARSE)
    assert toggles[0][0] == pytest.approx(gate_bench.LEAD_PERIODS * PERIOD, abs=1e-18)
    assert [rising for _, _, rising in toggles] == [True, False] * 5
    for (time, phase, _), point in zip(toggles, COARSE):
        assert phase == pytest.approx(point * STEP, abs=1e-18)
        periods = (time - phase) / PERIOD
        assert periods == pytest.approx(round(periods), abs=1e-6)
    gaps = np.diff([time for time, _, _ in toggles])
    assert np.all(gaps >= HOLD - 1e-18) and np.all(gaps < HOLD + PERIOD)
    assert stop == pytest.approx(toggles[-1][0] + HOLD, abs=1e-18)


@pytest.mark.parametrize("points, gap", [([34, 35], 0), ([35, 36], 0), ([35, 34], 38), ([1, 0], 38)])
def test_schedule_gap_known_answer(points, gap):
    toggles, _ = gate_bench.schedule(points)
    assert toggles[1][0] - toggles[0][0] == pytest.approx(HOLD + gap * STEP, abs=1e-18)


@pytest.mark.parametrize("points, message", [
    ([], "no sweep points"),
    ([0, 2], "do not alternate"),
    ([0, 40], "outside"),
    ([-1], "outside"),
])
def test_bad_schedule_fails(points, message):
    with pytest.raises(BenchError, match=message):
        gate_bench.schedule(points)


def pwl_points(text):
    body = text[text.index("PWL(") + 4:text.index(")")]
    fields = body.replace("+", " ").split()
    times = [float(field[:-1]) * 1e-12 if field.endswith("p") else float(field) for field in fields[::2]]
    levels = [int(field.strip("{}").split("*")[0]) for field in fields[1::2]]
    return times, levels


@pytest.mark.parametrize("points", [[0, 1, 8], [35, 36]])
def test_enable_source_crosses_at_each_toggle(points):
    toggles, _ = gate_bench.schedule(points)
    times, levels = pwl_points(gate_bench.enable_source(toggles))
    assert levels[0] == int(toggles[0][2])
    assert times == sorted(times) and len(times) == 1 + 2 * len(toggles)
    for index, (time, _, rising) in enumerate(toggles):
        start, end = times[1 + 2 * index], times[2 + 2 * index]
        assert (start + end) / 2 == pytest.approx(time, abs=1e-16)
        assert end - start == pytest.approx(gate_bench.EN_EDGE, abs=1e-16)
        assert (levels[1 + 2 * index], levels[2 + 2 * index]) == ((1, 0) if rising else (0, 1))


def test_deck_takes_the_bench_parameters():
    text = gate_bench.render(gate_bench.DECK, {"fclk_ghz": 4.0, "t_stop": 1e-8, "t_step": "2p"})
    assert ".include enable.spice" in text and ".param t_stop=1e-08" in text


def offsets_with_steps(rising_step=None, falling_step=None, shift=PERIOD):
    """Response offsets of the coarse points, moved by shift from the given point on."""
    offsets = {}
    for point in COARSE:
        step = rising_step if gate_bench.rises_at(point) else falling_step
        offsets[point] = 100e-12 + (shift if step is not None and point >= step else 0.0)
    return offsets


@pytest.mark.parametrize("rising_step, falling_step, expected", [
    (24, 17, [18, 20, 22, 11, 13, 15]),
    (None, None, [34, 36, 38, 35, 37, 39]),
    (8, None, [2, 4, 6, 35, 37, 39]),
])
def test_refined_points_lie_between_different_edges(rising_step, falling_step, expected):
    assert gate_bench.refined_points(offsets_with_steps(rising_step, falling_step)) == sorted(expected)


@pytest.mark.parametrize("shift, extra", [(0.6e-12, []), (1.5e-12, [18, 20, 22]), (-1.5e-12, [18, 20, 22])])
def test_refined_points_edge_tolerance(shift, extra):
    offsets = offsets_with_steps()
    offsets[24] += shift
    offsets[32] += shift
    assert gate_bench.refined_points(offsets) == sorted([34, 36, 38, 35, 37, 39] + extra)


def test_refined_points_need_two_coarse_points_a_direction():
    with pytest.raises(BenchError, match="at least 2"):
        gate_bench.refined_points({0: 1e-10, 1: 1e-10, 9: 1e-10})


def test_run_order_alternates_and_keeps_the_shortest_rotation():
    assert gate_bench.run_order([34, 35, 36, 37, 38, 39], COARSE) == [34, 35, 36, 37, 38, 39]
    # 4 + 30 + 0 + 0 + 2 steps beyond HOLD, against 0 + 0 + 2 + 38 + 4 from 34
    order = gate_bench.run_order([38, 3, 34, 36, 39, 35], COARSE)
    assert order == [38, 3, 34, 35, 36, 39]
    assert gate_bench.schedule(order)[1] < gate_bench.schedule([34, 35, 36, 39, 38, 3])[1]


def test_run_order_fills_the_shorter_direction_nearest_first():
    order = gate_bench.run_order([18, 20, 22, 3, 35, 37, 39], COARSE)
    assert sorted(order) == [2, 3, 18, 20, 22, 35, 37, 39]
    assert [gate_bench.rises_at(point) for point in order] == [True, False] * 4


def test_run_order_without_spare_points_fails():
    with pytest.raises(BenchError, match="too few"):
        gate_bench.run_order([1, 3], list(range(0, 40, 2)))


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
