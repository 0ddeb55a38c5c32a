# ============================================================================
# test_loop_figures.py  Known answers of the loop bench's figures
# ============================================================================

import math
import re
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import model_fit  # noqa: E402
import pll_bench  # noqa: E402
from bench_common import BenchError  # noqa: E402
from measure import MeasureError, Vectors, lock_error_ps  # noqa: E402
from model.loop import Loop, ModelError  # noqa: E402
from model.step import locked_step_response, step_response  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = 4e-9
CLOCK_LEAD = 30e-12
FIRST_REFERENCE = 1e-9
RELEASE = 50.25e-9
T_STOP = RELEASE + 150e-9
WINDOW_START = T_STOP - 80e-9
GRID = 1e-12
CORNER = SimpleNamespace(vdd=VDD, stand_ins=[])
REFERENCES = FIRST_REFERENCE + PERIOD * np.arange(-2, 56)
AFTER = np.count_nonzero(REFERENCES > RELEASE)
MEASURED = 37
LOCK_START = 117e-9

# The release falls a quarter period after the last divider edge before it,
# as in the bench. The first reference edge after it is at 53 ns and the last
# one with a divider edge inside the run at 197 ns, so the run holds 37 errors
# after the release and the lock window runs from 117 ns.
PRE_RELEASE = 250e-12
SETTLING = [100, 80, 55, 30, 12, -8, -21, -10, 6, 4]
TAIL = 3.0
SPUR_TIME = 0.5e-12
VCTRL_LOCK = 0.345
VCTRL_KICK = 20e-3
VCTRL_TAU = 15e-9


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def settled_errors(first=9.0, second=-11.0):
    """Errors after the release in ps, with two extremes at the middle of the lock window."""
    errors = np.full(AFTER, TAIL)
    errors[:len(SETTLING)] = SETTLING
    errors[26], errors[27] = first, second
    return errors


def drifting_errors():
    """A clock 100 ppm fast: the error falls 0.4 ps a reference cycle to -11.6 ps."""
    errors = -11.6 + 0.4 * (MEASURED - 1 - np.arange(AFTER))
    errors[:4] = SETTLING[:4]
    return errors


def clock_wave(t, rising):
    """0 to VDD clock with its rising edges at rising and linear 1/16-cycle edges."""
    phase = np.interp(t, rising, np.arange(rising.size))
    distance = 1 - 4 * np.abs(np.mod(phase + 0.25, 1.0) - 0.5)
    return 0.5 * VDD * (1 + np.clip(8 * distance, -1, 1))


def synthetic_run(after=None, ratio=16, vctrl_ramp=0.0, extra_clock=(), missing_clock=(), lock_low=None):
    after = settled_errors() if after is None else after
    errors = np.full(REFERENCES.size, PRE_RELEASE)
    errors[REFERENCES > RELEASE] = np.asarray(after) * 1e-12
    divider = REFERENCES + errors

    # clock edges, with a 250 MHz time modulation in the spur window only
    base = REFERENCES[0] - CLOCK_LEAD + PERIOD / ratio * np.arange(ratio * (REFERENCES.size - 1))
    clock = base + np.interp(base, REFERENCES, errors)
    modulated = clock >= WINDOW_START
    clock[modulated] += SPUR_TIME * np.sin(2 * np.pi * (clock[modulated] - base[0]) / PERIOD)
    clock = np.sort(np.concatenate([np.delete(clock, list(missing_clock)), list(extra_clock)]))

    edges = np.concatenate([REFERENCES, divider, clock])
    t = np.union1d(np.arange(0.0, T_STOP, GRID), edges[(edges > 0) & (edges < T_STOP)])
    t = np.union1d(t, [WINDOW_START, T_STOP])

    vctrl = VCTRL_LOCK + 2e-3 * np.sin(2 * np.pi * t / PERIOD + 0.3)
    vctrl -= np.where(t > RELEASE, VCTRL_KICK * np.exp(-(t - RELEASE) / VCTRL_TAU), 0.0)
    vctrl += vctrl_ramp * np.clip((t - WINDOW_START) / 80e-9, 0, 1)

    data = Vectors()
    data["time"] = t
    data["v(ref)"] = clock_wave(t, REFERENCES)
    data["v(div)"] = clock_wave(t, divider)
    data["v(clk_out)"] = clock_wave(t, clock)
    data["v(vctrl)"] = vctrl
    data["i(vdd)"] = np.where(t >= WINDOW_START, -3e-3, -2e-3)
    lock = VDD * np.clip((t - 100e-9) / 20e-12, 0, 1)
    if lock_low is not None:
        lock = np.where((t > lock_low) & (t < lock_low + 4e-9), 0.0, lock)
    data["v(lock)"] = lock
    return data


def window_clock_index(offset):
    """Index among all clock edges of the one `offset` periods into the lock window."""
    base = REFERENCES[0] - CLOCK_LEAD + PERIOD / 16 * np.arange(16 * (REFERENCES.size - 1))
    return int(np.searchsorted(base, LOCK_START)) + offset


@pytest.fixture(scope="module")
def good():
    return synthetic_run()


# ----------------------------------------------------------------------------
# Known answers of a locked run
# ----------------------------------------------------------------------------
def test_locked_run_figures(good):
    figures, times, errors = pll_bench.loop_figures(CORNER, good, RELEASE, T_STOP)
    last = 53e-9 + PERIOD * (MEASURED - 1)
    spread = VCTRL_KICK * (math.exp(-(LOCK_START - RELEASE) / VCTRL_TAU) - math.exp(-(last - RELEASE) / VCTRL_TAU))
    spur = 20 * math.log10(math.pi * 16 * SPUR_TIME / PERIOD)

    assert times.size == MEASURED and times[0] == pytest.approx(53e-9)
    assert figures["first_error_ps"] == pytest.approx(100.0, abs=0.2)
    assert figures["lock_error_ps"] == pytest.approx(11.0, abs=0.05)
    # eighteen errors of 3 ps with 9 and -11 ps
    assert figures["static_offset_ps"] == pytest.approx(2.6, abs=0.05)
    # the slope of -10/665 ps a cycle carries the 3 ps tail through zero to 0 ps
    assert figures["lock_drift_ps"] == pytest.approx(TAIL, abs=0.05)
    assert figures["vctrl_spread_mv"] == pytest.approx(spread * 1e3, abs=0.005)
    assert figures["spur_dbc"] == pytest.approx(spur, abs=0.3)
    assert figures["power_mw"] == pytest.approx(2.1, rel=1e-3)


def test_extremes_in_both_orders(good):
    swapped = synthetic_run(settled_errors(first=-11.0, second=9.0))
    figures, _, _ = pll_bench.loop_figures(CORNER, swapped, RELEASE, T_STOP)
    assert figures["lock_error_ps"] == pytest.approx(11.0, abs=0.05)
    assert figures["static_offset_ps"] == pytest.approx(2.6, abs=0.05)
    # here the slope of +10/665 ps a cycle carries the tail away from zero
    assert figures["lock_drift_ps"] == pytest.approx(TAIL + 10 / 665 * 200, abs=0.05)

    larger_first = synthetic_run(settled_errors(first=-15.0, second=9.0))
    larger_last = synthetic_run(settled_errors(first=9.0, second=-15.0))
    for data in (larger_first, larger_last):
        assert pll_bench.loop_figures(CORNER, data, RELEASE, T_STOP)[0]["lock_error_ps"] == pytest.approx(15.0, abs=0.05)


def test_phase_error_sign():
    """A divider that leads gives a negative step."""
    after = -settled_errors()
    figures, _, errors = pll_bench.loop_figures(CORNER, synthetic_run(after), RELEASE, T_STOP)
    assert figures["first_error_ps"] == pytest.approx(-100.0, abs=0.2)
    assert errors[1] == pytest.approx(-80e-12, abs=0.2e-12)


def test_errors_start_at_the_release(good):
    """Errors before the release sit at 250 ps and must not reach the figures."""
    times, errors = pll_bench.step_errors(good, RELEASE, 0.5 * VDD)
    assert times[0] > RELEASE
    assert errors[0] == pytest.approx(100e-12, abs=0.2e-12)
    assert np.max(np.abs(errors)) < 101e-12


# ----------------------------------------------------------------------------
# Runs that are not locked
# ----------------------------------------------------------------------------
def test_frequency_offset_fails():
    data = synthetic_run(drifting_errors())
    assert lock_error_ps(drifting_errors()[:MEASURED] * 1e-12) == pytest.approx(11.6)
    with pytest.raises(BenchError, match="slope"):
        pll_bench.loop_figures(CORNER, data, RELEASE, T_STOP)


def test_wrong_ratio_fails():
    with pytest.raises(BenchError, match=r"20 of 20 divider periods hold \[17\] clock periods instead of 16"):
        pll_bench.loop_figures(CORNER, synthetic_run(ratio=17), RELEASE, T_STOP)


@pytest.mark.parametrize("extra_first", [True, False])
def test_missing_and_extra_clock_edge_fail(extra_first):
    early, late = window_clock_index(37), window_clock_index(250)
    extra_at, missing_at = (early, late) if extra_first else (late, early)
    base = REFERENCES[0] - CLOCK_LEAD + PERIOD / 16 * np.arange(16 * (REFERENCES.size - 1))
    extra = base[extra_at] + 0.5 * PERIOD / 16 + TAIL * 1e-12
    data = synthetic_run(extra_clock=[extra], missing_clock=[missing_at])
    with pytest.raises(BenchError, match=r"2 of 20 divider periods hold \[15, 17\]"):
        pll_bench.loop_figures(CORNER, data, RELEASE, T_STOP)


def test_lock_low_in_the_window_fails():
    with pytest.raises(BenchError, match="lock is low at 150"):
        pll_bench.loop_figures(CORNER, synthetic_run(lock_low=150e-9), RELEASE, T_STOP)
    with pytest.raises(BenchError, match="lock is low at 117"):
        pll_bench.loop_figures(CORNER, synthetic_run(lock_low=114e-9), RELEASE, T_STOP)


def test_moving_vctrl_fails():
    with pytest.raises(BenchError, match="vctrl spreads"):
        pll_bench.loop_figures(CORNER, synthetic_run(vctrl_ramp=4e-3), RELEASE, T_STOP)


def test_every_miss_is_named():
    data = synthetic_run(drifting_errors(), ratio=17, vctrl_ramp=-4e-3)
    with pytest.raises(BenchError) as caught:
        pll_bench.loop_figures(CORNER, data, RELEASE, T_STOP)
    assert all(word in str(caught.value) for word in ("clock periods", "slope", "vctrl"))


def test_late_settling_fails():
    after = settled_errors()
    after[20] = 25.0
    with pytest.raises(BenchError, match="slope"):
        pll_bench.loop_figures(CORNER, synthetic_run(after), RELEASE, T_STOP)


def test_missing_or_garbled_vectors_fail(good):
    missing = Vectors({name: good[name] for name in good if name != "v(clk_out)"})
    with pytest.raises(MeasureError):
        pll_bench.loop_figures(CORNER, missing, RELEASE, T_STOP)

    garbled = Vectors(good)
    garbled["v(vctrl)"] = good["v(vctrl)"].copy()
    garbled["v(vctrl)"][150000] = np.nan
    with pytest.raises(MeasureError):
        pll_bench.loop_figures(CORNER, garbled, RELEASE, T_STOP)


def test_short_run_fails(good):
    with pytest.raises((BenchError, MeasureError)):
        pll_bench.loop_figures(CORNER, good, RELEASE, T_STOP + 40e-9)


# ----------------------------------------------------------------------------
# Reset pulse
# ----------------------------------------------------------------------------
def test_reset_pulse():
    t = np.arange(0.0, 40e-9, 0.5e-12)
    up_edges = 1e-9 + PERIOD * np.arange(10)
    dn_edges = up_edges + 12e-12

    def pulses(starts, ends):
        high = np.zeros(t.size)
        for start, end in zip(starts, ends):
            high += np.clip((t - start) / 4e-12 + 0.5, 0, 1) * np.clip((end - t) / 4e-12 + 0.5, 0, 1)
        return VDD * high

    reset_end = dn_edges + 35e-12
    data = Vectors({"time": t, "v(up)": pulses(up_edges, reset_end), "v(dn)": pulses(dn_edges, reset_end)})
    assert pll_bench.reset_pulse(data, 0.5 * VDD, 0.0) == pytest.approx(35e-12, abs=0.2e-12)
    swapped = Vectors({"time": t, "v(up)": data["v(dn)"], "v(dn)": data["v(up)"]})
    assert pll_bench.reset_pulse(swapped, 0.5 * VDD, 0.0) == pytest.approx(35e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        pll_bench.reset_pulse(Vectors({"time": t, "v(up)": data["v(up)"], "v(dn)": 0 * t}), 0.5 * VDD, 0.0)


# ----------------------------------------------------------------------------
# Model comparison
# ----------------------------------------------------------------------------
PUMP = (42e-6, 40e-6)
FILTER = (6.0e3, 16e-12, 0.9e-12)
KVCO = -3.8e9
RESET = 30e-12


NODE = 0.92e-12
STEP_BEFORE = 20
STEP_AFTER = 25
FIRST_AFTER = 301.1e-9


def loop_of(icp_scale=1.0, kvco=KVCO, node=NODE):
    up, down = (current * icp_scale for current in PUMP)
    icp = 0.5 * (up + down)
    loop = Loop(icp=icp, r=FILTER[0], c1=FILTER[1], c2=node, kvco=-kvco, ratio=16, delay=0.5 * PERIOD)
    return loop, (up - down) / icp


def measured_step(icp_scale=1.0, kvco=KVCO, offset=0.0, step=-100e-12, cycles=STEP_AFTER):
    """A loop's errors over STEP_BEFORE cycles in lock and after a reference
    step, with a static offset of its own added to both."""
    loop, mismatch = loop_of(icp_scale, kvco)
    times, errors, static = locked_step_response(loop, 1 / PERIOD, RESET, step, cycles, mismatch=mismatch)
    before = np.full(STEP_BEFORE, static + offset)
    return before, times + FIRST_AFTER, errors + static + offset


def figures_of(before, times, errors, node=NODE, kvco=KVCO):
    return pll_bench.model_figures(kvco, PUMP, FILTER, node, RESET, before, times, errors)


def test_model_agrees_with_its_own_response():
    figures = figures_of(*measured_step())
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=0.5)
    assert 20 < figures["model_window_ns"] < 80


def test_static_offset_scores_zero():
    # the review's case: the model's own response carried 13.4 ps low
    figures = figures_of(*measured_step(offset=-13.4e-12))
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["model_rms_pct"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_twice_or_half_the_gain_fails(scale):
    assert figures_of(*measured_step(icp_scale=scale))["model_error_pct"] > 20


def test_gain_within_a_fifth_passes():
    figure = figures_of(*measured_step(icp_scale=1.2))["model_error_pct"]
    assert 5 < figure < 20


def test_pump_error_is_scored_against_the_step():
    # a pump 1.5 times the block deck's moves both figures, and the node
    # from its own deck cannot take it up
    figures = figures_of(*measured_step(icp_scale=1.5))
    assert figures["model_error_pct"] > 20
    assert figures["model_rms_pct"] > 10
    assert figures["measured_half_ns"] < figures["model_half_ns"]


def test_ring_gain_error_in_both_directions():
    slow = figures_of(*measured_step(kvco=KVCO / 1.5))
    fast = figures_of(*measured_step(kvco=KVCO * 1.5))
    assert slow["measured_half_ns"] > slow["model_half_ns"]
    assert fast["measured_half_ns"] < fast["model_half_ns"]
    assert min(slow["model_error_pct"], fast["model_error_pct"]) > 20


def test_step_of_the_wrong_sign_fails():
    with pytest.raises(ModelError, match="half the step"):
        figures_of(*measured_step(step=100e-12))


def test_model_refuses_garbled_or_missing_input():
    before, times, errors = measured_step()
    garbled = errors.copy()
    garbled[5] = np.nan
    with pytest.raises(ModelError):
        figures_of(before, times, garbled)
    with pytest.raises(ModelError):
        figures_of(np.array([]), times, errors)
    bad = before.copy()
    bad[3] = np.inf
    with pytest.raises(ModelError):
        figures_of(bad, times, errors)
    with pytest.raises(ModelError):
        figures_of(before, times[:2], errors[:2])
    with pytest.raises(ModelError):
        figures_of(before, times[::-1], errors)
    with pytest.raises(ModelError):
        figures_of(before, times, errors[:-1])


def test_model_refuses_rising_ring_gain():
    with pytest.raises(BenchError):
        figures_of(*measured_step(), kvco=-KVCO)


def test_model_refuses_a_response_short_of_its_window():
    before, times, errors = measured_step(cycles=5)
    with pytest.raises(ModelError):
        figures_of(before, times, errors)


# ----------------------------------------------------------------------------
# Filter, ring gain and SPICE values
# ----------------------------------------------------------------------------
HEADER = "* tt\n.param vdd=0.7\n.param rscale=1.2\n.param cscale=0.8\n.param cwire=0.15e-15\n"


def test_filter_values():
    cells = (CASES / "loop_filter.sp").read_text()
    r, c1, c2 = model_fit.filter_values(cells, HEADER)
    assert (r, c1, c2) == pytest.approx((6.0e3, 16e-12, 1.2e-12), rel=1e-9, abs=0)

    lines = cells.splitlines()
    first, second = lines.index(next(line for line in lines if line.startswith("C1"))), \
        lines.index(next(line for line in lines if line.startswith("C2")))
    lines[first], lines[second] = lines[second], lines[first]
    assert model_fit.filter_values("\n".join(lines), HEADER) == pytest.approx((6.0e3, 16e-12, 1.2e-12), rel=1e-9, abs=0)


@pytest.mark.parametrize("change", [
    ("C2     vctrl  vss   {1.5p*cscale}    $ ripple cap\n", ""),
    ("{5.0k*rscale}", "{5.0k*nokit}"),
    ("{20p*cscale}", "{20x*cscale}"),
    (".subckt filter", ".subckt other"),
])
def test_filter_values_refuse(change):
    cells = (CASES / "loop_filter.sp").read_text().replace(*change)
    with pytest.raises(BenchError):
        model_fit.filter_values(cells, HEADER)


def test_pump_unit_target_known():
    cells = (CASES / "pump_reference.sp").read_text()
    assert model_fit.pump_unit_target(cells, HEADER, 0.7) == pytest.approx(0.25 * 0.7 / 84e3, rel=1e-9)


def test_pump_unit_target_follows_the_divider():
    cells = (CASES / "pump_reference.sp").read_text().replace("{300k*rscale}", "{100k*rscale}")
    assert model_fit.pump_unit_target(cells, HEADER, 0.7) == pytest.approx(0.5 * 0.7 / 84e3, rel=1e-9)


@pytest.mark.parametrize("change", [
    ("Rset   setpoint  vss       {70k*rscale}     $ set resistor\n", ""),
    ("Rdb    quarter   vss       {100k*rscale}    $ divider bottom, 0.25 vdd\n", ""),
    ("{70k*rscale}", "{70q*rscale}"),
    ("{70k*rscale}", "{70k*nokit}"),
    ("{70k*rscale}", "{-70k*rscale}"),
    ("Rat    vdd", "Rset   vdd"),
    (".subckt cp", ".subckt other"),
])
def test_pump_unit_target_refuses(change):
    cells = (CASES / "pump_reference.sp").read_text().replace(*change)
    assert cells != (CASES / "pump_reference.sp").read_text()
    with pytest.raises(BenchError):
        model_fit.pump_unit_target(cells, HEADER, 0.7)


def test_spice_number():
    assert model_fit.spice_number("6.0k") == pytest.approx(6e3)
    assert model_fit.spice_number("0.9p") == pytest.approx(0.9e-12, rel=1e-6, abs=0)
    assert model_fit.spice_number("2meg") == pytest.approx(2e6)
    assert model_fit.spice_number("1.5e-3") == pytest.approx(1.5e-3)
    with pytest.raises(BenchError):
        model_fit.spice_number("six")


def test_local_gain():
    voltages = [0.20, 0.25, 0.30, 0.35]
    frequencies = [4.6, 4.4, 4.3, 4.0]
    assert pll_bench.local_gain(voltages, frequencies, 0.27) == pytest.approx(-2.0)
    assert pll_bench.local_gain(voltages, frequencies, 0.33) == pytest.approx(-6.0)
    with pytest.raises(BenchError):
        pll_bench.local_gain(voltages, frequencies, 0.40)


# ----------------------------------------------------------------------------
# Step model
# ----------------------------------------------------------------------------
def test_step_model_start_offset():
    # with a pump too weak to act, a ring 4 MHz fast, 0.1% of 4 GHz, gains 0.1% of 4 ns = 4 ps a cycle
    loop = Loop(icp=1e-12, r=6e3, c1=16e-12, c2=0.9e-12, kvco=2.5e9, ratio=16, delay=2e-9)
    _, errors = step_response(loop, 250e6, 30e-12, 100e-12, 5, offset_v=4e6 / 2.5e9)
    assert np.diff(errors) == pytest.approx(np.full(4, -4e-12), rel=1e-3, abs=0)
    _, still = step_response(loop, 250e6, 30e-12, 100e-12, 5)
    assert still == pytest.approx(np.full(5, 100e-12), rel=1e-3, abs=0)


# ----------------------------------------------------------------------------
# Aligned start
# ----------------------------------------------------------------------------
def test_settle_cycles_known_answer():
    errors = np.array([90, 40, -25, 19, -5, 21, 3, 2]) * 1e-12
    assert pll_bench.settle_cycles(errors, 20e-12) == 6
    assert pll_bench.settle_cycles(errors[::-1], 20e-12) == 8
    assert pll_bench.settle_cycles(np.zeros(4), 20e-12) == 0
    errors[7] = np.nan
    assert pll_bench.settle_cycles(errors, 20e-12) == 8


def align_loop():
    icp = 0.5 * sum(PUMP)
    return Loop(icp=icp, r=FILTER[0], c1=FILTER[1], c2=FILTER[2], kvco=-KVCO, ratio=16, delay=0.5 * PERIOD)


@pytest.mark.parametrize("offset_hz", [30e6, -30e6])
def test_align_gain_starts_ahead_along_the_drift(offset_hz):
    gain = pll_bench.align_gain(KVCO, PUMP, FILTER, RESET, offset_hz)
    drift = -offset_hz / (4e9 * 250e6)
    start = pll_bench.ALIGN_STEP + gain * drift
    assert gain >= 5 and abs(start) > 100e-12 and np.sign(start) == np.sign(drift)

    # the chosen start settles sooner than the bare step
    mismatch = (PUMP[0] - PUMP[1]) / (0.5 * sum(PUMP))
    loop = align_loop()
    cycles = {}
    for first in (pll_bench.ALIGN_STEP, start):
        _, errors = step_response(loop, 250e6, RESET, first, 60, mismatch=mismatch, offset_v=offset_hz / loop.kvco)
        cycles[first] = pll_bench.settle_cycles(errors, 20e-12)
    assert cycles[start] < cycles[pll_bench.ALIGN_STEP] - 5


def test_align_gain_takes_a_small_offset_at_the_minimum():
    assert pll_bench.align_gain(KVCO, PUMP, FILTER, RESET, 1e6) == pll_bench.align_gain(
        KVCO, PUMP, FILTER, RESET, pll_bench.ALIGN_OFFSET_MIN)
    with pytest.raises(BenchError):
        pll_bench.align_gain(-KVCO, PUMP, FILTER, RESET, 20e6)


def test_align_gain_fails_where_no_gain_settles():
    # a pump a thousand times too weak leaves every start outside 20 ps
    weak = tuple(current * 1e-3 for current in PUMP)
    with pytest.raises(BenchError, match="no start gain settles"):
        pll_bench.align_gain(KVCO, weak, FILTER, RESET, 30e6)


def test_start_preset_known_answer():
    # tap 0.35 V, lock 0.3754 V, C1 16 pF with 0.92 pF beside it, and
    # (6.0 + 2.6) kohm x 16 pF = 137.6 ns against 32 ns of force
    target = 0.3754 + 0.0254 * 0.92 / 16
    expected = 0.35 + (target - 0.35) * math.exp(32e-9 / 137.6e-9)
    preset = pll_bench.start_preset(0.3754, 0.7, FILTER_START, 0.92e-12, 1.0)
    assert preset == pytest.approx(expected, rel=1e-9)
    assert preset == pytest.approx(0.38389, abs=1e-5)
    below = pll_bench.start_preset(0.3246, 0.7, FILTER_START, 0.92e-12, 1.0)
    assert below - 0.35 == pytest.approx(-(preset - 0.35), rel=1e-9)
    assert pll_bench.start_preset(0.35, 0.7, FILTER_START, 0.92e-12, 1.2) == pytest.approx(0.35)


FILTER_START = (6.0e3, 16e-12, 0.9e-12)


def release_run(integrating=0.3770, held=0.3600, restart=49.1e-9, early=49.6e-9):
    """The loop deck up to the early div edge: the ring stopped at 41.09 ns
    and restarted at `restart`, vctrl held with a ripple before the stop."""
    t = np.arange(0.0, early + 0.3e-9, 1e-12)
    data = Vectors()
    data["time"] = t
    reset = np.where(((t > 0.5e-9) & (t < 1.0e-9)) | ((t > 41.09e-9) & (t < restart)), VDD, 0.0)
    data["v(ring_reset)"] = reset
    data["v(xpll.xlf.zero)"] = np.where(t < 41.5e-9, integrating, integrating - 1e-3)
    data["v(vctrl)"] = np.where(t < 41.09e-9, held, integrating) + 1e-3 * np.sin(2 * np.pi * 4e9 * t)
    divider = np.concatenate([1.3e-9 + 3.93e-9 * np.arange(10), [early]])
    data["v(div)"] = clock_wave(t, divider)
    data["v(ref)"] = clock_wave(t, 1.035e-9 + PERIOD * np.arange(-1, 13))
    return data


def test_release_alignment_known_answer():
    voltages = [0.20, 0.30, 0.35, 0.40, 0.45]
    frequencies = [4.60, 4.20, 4.10, 3.90, 3.80]
    c1, node = 16e-12, 0.92e-12
    shared, period, early, delay = pll_bench.release_alignment(release_run(), 0.5 * VDD, 1e-9, voltages, frequencies,
                                                               c1, node)
    expected = (c1 * 0.3770 + node * 0.3600) / (c1 + node)
    assert shared == pytest.approx(expected, abs=0.05e-3)
    assert period == pytest.approx(16 / ((4.10 - 4.0 * (expected - 0.35)) * 1e9), rel=1e-4)
    assert early == pytest.approx(49.6e-9, abs=2e-12)
    assert delay == pytest.approx(35e-12, abs=2e-12)


def test_release_alignment_refuses():
    voltages = [0.20, 0.30, 0.35, 0.40, 0.45]
    frequencies = [4.60, 4.20, 4.10, 3.90, 3.80]
    with pytest.raises(BenchError, match="outside the band's curve"):
        pll_bench.release_alignment(release_run(integrating=0.47, held=0.47), 0.5 * VDD, 1e-9, voltages,
                                    frequencies, 16e-12, 0.92e-12)
    with pytest.raises(BenchError, match="early div edge"):
        pll_bench.release_alignment(release_run(restart=49.8e-9), 0.5 * VDD, 1e-9, voltages, frequencies,
                                    16e-12, 0.92e-12)
    data = release_run()
    del data["v(xpll.xlf.zero)"]
    with pytest.raises(MeasureError):
        pll_bench.release_alignment(data, 0.5 * VDD, 1e-9, voltages, frequencies, 16e-12, 0.92e-12)


def test_check_align_limits_the_first_error():
    assert pll_bench.check_align(-450e-12) == pytest.approx(-450e-12)
    with pytest.raises(BenchError):
        pll_bench.check_align(2.1e-9)
    with pytest.raises(BenchError):
        pll_bench.check_align(float("nan"))


# ----------------------------------------------------------------------------
# Logic outputs in the loop run
# ----------------------------------------------------------------------------
def logic_run(pfd_falls=(51e-9,), lock_at=320e-9, lor_at=None, fault_at=None, t_end=412e-9, bias_at=1.2e-9):
    """Logic outputs of a loop run: pfd_rst high from 1 ns with the given
    falls, and lock, lor and fault rising where given, as 20 ps ramps."""
    t = np.arange(0.0, t_end, 10e-12)

    def step_up(at):
        return np.zeros(t.size) if at is None else VDD * np.clip((t - at) / 20e-12, 0, 1)

    reset = step_up(1e-9)
    for fall in pfd_falls:
        reset = reset - step_up(fall)
    data = Vectors()
    data["time"] = t
    data["v(pfd_rst)"] = np.clip(reset, 0, VDD)
    data["v(lock)"] = step_up(lock_at)
    data["v(lor)"] = step_up(lor_at)
    data["v(fault)"] = step_up(fault_at)
    data["v(bias_en_logic)"] = step_up(bias_at)
    return data


def test_logic_release_and_lock():
    release, locked = pll_bench.logic_events(logic_run(), 0.5 * VDD)
    assert release == pytest.approx(51.01e-9, abs=1e-12)
    assert locked == pytest.approx(320.01e-9, abs=1e-12)


def test_logic_release_is_the_last_before_lock():
    # a second release after a restart counts; one after lock does not
    data = logic_run(pfd_falls=(51e-9,))
    data["v(pfd_rst)"] = np.where((data["time"] > 120e-9) & (data["time"] < 140e-9), VDD, data["v(pfd_rst)"])
    data["v(pfd_rst)"] = np.where(data["time"] > 380e-9, VDD, data["v(pfd_rst)"])
    release, _ = pll_bench.logic_events(data, 0.5 * VDD)
    assert release == pytest.approx(140e-9, abs=20e-12)


@pytest.mark.parametrize("name", ["lor", "fault"])
def test_lor_or_fault_fails(name):
    for at in (200e-9, 360e-9):
        with pytest.raises(BenchError, match=name):
            pll_bench.logic_events(logic_run(**{f"{name}_at": at}), 0.5 * VDD)
    high = logic_run()
    high[f"v({name})"] = np.full(high["time"].size, VDD)
    with pytest.raises(BenchError, match=name):
        pll_bench.logic_events(high, 0.5 * VDD)


def test_no_lock_or_no_release_fails():
    with pytest.raises(BenchError, match="never declared lock"):
        pll_bench.logic_events(logic_run(lock_at=None), 0.5 * VDD)
    with pytest.raises(BenchError, match="pfd_rst"):
        pll_bench.logic_events(logic_run(pfd_falls=()), 0.5 * VDD)
    with pytest.raises(BenchError, match="pfd_rst"):
        pll_bench.logic_events(logic_run(pfd_falls=(330e-9,)), 0.5 * VDD)


def test_bias_enable_late_or_falling_fails():
    with pytest.raises(BenchError, match="did not raise bias_en"):
        pll_bench.logic_events(logic_run(bias_at=None), 0.5 * VDD)
    with pytest.raises(BenchError, match="did not raise bias_en"):
        pll_bench.logic_events(logic_run(bias_at=60e-9), 0.5 * VDD)
    data = logic_run()
    data["v(bias_en_logic)"] = np.where(data["time"] > 200e-9, 0.0, data["v(bias_en_logic)"])
    with pytest.raises(BenchError, match="fell"):
        pll_bench.logic_events(data, 0.5 * VDD)


def test_bias_enable_before_the_release_passes():
    release, _ = pll_bench.logic_events(logic_run(bias_at=40e-9), 0.5 * VDD)
    assert release == pytest.approx(51.01e-9, abs=1e-12)


def test_bias_enable_glitch_at_the_start_passes():
    # the ss run's bench inverter crossed the level up and down within 34 ps
    data = logic_run(bias_at=9e-9)
    data["v(bias_en_logic)"] = np.where(data["time"] < 30e-12, VDD, data["v(bias_en_logic)"])
    data["v(bias_en_logic)"][0] = 0.0
    release, _ = pll_bench.logic_events(data, 0.5 * VDD)
    assert release == pytest.approx(51.01e-9, abs=1e-12)


def test_logic_vectors_missing_fails():
    data = logic_run()
    del data["v(lock)"]
    with pytest.raises(MeasureError):
        pll_bench.logic_events(data, 0.5 * VDD)


def test_deck_parameters_on_the_picosecond_grid():
    params = pll_bench.loop_deck_params(500e-9, "4p", 0.384)
    assert params == {"tstop": "500000.00p", "tmax": "4p", "preset": "0.38400"}


def test_written_vectors_are_kept_by_the_deck():
    deck = (Path(pll_bench.__file__).parent / "decks" / "loop.sp").read_text()
    saved = " ".join(line.lstrip("+").split(None, 1)[-1] if line.startswith(".save") else line.lstrip("+")
                     for line in deck.splitlines() if line.startswith((".save", "+     v(")))
    kept = set(saved.lower().split())
    assert set(name.lower() for name in pll_bench.LOOP_VECTORS) <= kept
    source = Path(pll_bench.__file__).read_text()
    read = set(re.findall(r'data\["(v\([\w.]+\)|i\(\w+\))"\]', source))
    assert read <= set(pll_bench.LOOP_VECTORS)


def test_loop_step_by_corner():
    assert pll_bench.loop_step("tt") == "4p"
    assert pll_bench.loop_step("ff") == "3p"
    assert pll_bench.loop_step("nokit") == "2p"
    assert pll_bench.loop_step("ff", "2p") == "2p"


def test_logic_build_needs_its_tools(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not on the PATH"):
        pll_bench.build_logic(tmp_path, 12, 13)


def test_logic_build_failure_is_named(tmp_path, monkeypatch):
    # a wrapper that Verilator cannot read leaves no library behind
    broken = tmp_path / "pll_ctrl_cosim.sv"
    broken.write_text("module pll_ctrl_cosim (input logic [4:0] inputs\nendmodule\n")
    monkeypatch.setattr(pll_bench, "LOGIC_WRAPPER", broken)
    folder = tmp_path / "run"
    folder.mkdir()
    if shutil.which("ngspice") is None or shutil.which("verilator") is None:
        pytest.fail("ngspice and verilator are needed for this test")
    with pytest.raises(BenchError, match="not built"):
        pll_bench.build_logic(folder, 12, 13)


# ----------------------------------------------------------------------------
# Settling steps, phase step and first pulse
# ----------------------------------------------------------------------------
def test_settle_misses_are_returned():
    misses, figures = pll_bench.settle_misses(synthetic_run(drifting_errors(), vctrl_ramp=4e-3), 0.5 * VDD,
                                              *pll_bench.step_errors(synthetic_run(drifting_errors(), vctrl_ramp=4e-3),
                                                                     RELEASE, 0.5 * VDD))
    assert len(misses) == 2 and "slope" in misses[0] and "vctrl" in misses[1]
    assert figures["vctrl_spread_mv"] > 3
    good_misses, _ = pll_bench.settle_misses(synthetic_run(), 0.5 * VDD,
                                             *pll_bench.step_errors(synthetic_run(), RELEASE, 0.5 * VDD))
    assert good_misses == []


def test_low_phase_stops():
    run = SimpleNamespace(reference=51.234e-9)
    at = pll_bench.LoopRun.low_phase_after(run, 200e-9)
    assert at >= 200e-9 and at - 200e-9 < PERIOD
    assert (at - 51.234e-9 - 3e-9) / PERIOD == pytest.approx(round((at - 51.234e-9 - 3e-9) / PERIOD), abs=1e-6)
    exact = 51.234e-9 + 40 * PERIOD + 3e-9
    assert pll_bench.LoopRun.low_phase_after(run, exact) == pytest.approx(exact, abs=1e-15)


def stepped_run(shift=100e-12, lock_falls=None, after=pll_bench.AFTER_CYCLES + 2):
    """Reference and divider edges from 53 ns, the reference moved by shift
    from the edge after 150 ns on and the divider following it with the
    model's response, lock high from 60 ns."""
    references = 53e-9 + PERIOD * np.arange(25 + after)
    references[references > 150e-9] += shift
    loop, mismatch = loop_of()
    _, response, _ = locked_step_response(loop, 1 / PERIOD, RESET, -shift, after, mismatch=mismatch)
    divider = references.copy()
    moved = np.flatnonzero(references > 150e-9)
    divider[moved] = references[moved] + response[:moved.size]
    t = np.union1d(np.arange(50e-9, references[-1] + 2e-9, 5e-12), np.concatenate([references, divider]))
    data = Vectors()
    data["time"] = t
    data["v(ref)"] = clock_wave(t, np.concatenate([[references[0] - PERIOD], references]))
    data["v(div)"] = clock_wave(t, np.concatenate([[divider[0] - PERIOD], divider]))
    lock = VDD * np.clip((t - 60e-9) / 20e-12, 0, 1)
    if lock_falls is not None:
        lock = np.where(t > lock_falls, 0.0, lock)
    data["v(lock)"] = lock
    return data, response


def test_step_response_of_the_run():
    data, response = stepped_run()
    times, errors, moved = pll_bench.step_response_of(data, 52e-9, 0.5 * VDD, 150e-9)
    assert moved == pytest.approx(100e-12, abs=0.05e-12)
    assert times.size == pll_bench.AFTER_CYCLES and times[0] > 150e-9
    assert errors == pytest.approx(response[:times.size], abs=0.05e-12)


@pytest.mark.parametrize("shift", [-100e-12, 50e-12, 0.0])
def test_step_response_of_a_wrong_step_fails(shift):
    data, _ = stepped_run(shift=shift)
    with pytest.raises(BenchError, match="moved"):
        pll_bench.step_response_of(data, 52e-9, 0.5 * VDD, 150e-9)


def test_step_response_of_a_short_run_fails():
    data, _ = stepped_run(after=10)
    with pytest.raises(BenchError, match="after the phase step"):
        pll_bench.step_response_of(data, 52e-9, 0.5 * VDD, 150e-9)


def test_lock_held_through_the_step():
    data, _ = stepped_run()
    assert pll_bench.lock_fall(data, 0.5 * VDD, 150e-9) is None
    dropped, _ = stepped_run(lock_falls=154e-9)
    assert pll_bench.lock_fall(dropped, 0.5 * VDD, 150e-9) == pytest.approx(154e-9, abs=10e-12)
    assert pll_bench.lock_fall(dropped, 0.5 * VDD, 160e-9) == pytest.approx(160e-9)


def pulse_run(up_width, dn_width, vctrl_change, start=52e-9, next_change=None, through=0.0, hold_fall=51e-9):
    """Two PFD comparisons after a release at 50 ns, 4 ns apart, vctrl moving
    across each with a 4 GHz ripple of 1 mV, the filter's integrating node
    `through` x 6 kohm below vctrl, and hold falling at hold_fall."""
    t = np.arange(45e-9, 62e-9, 1e-12)
    next_change = vctrl_change if next_change is None else next_change
    data = Vectors()
    data["time"] = t
    up = np.zeros(t.size)
    dn = np.zeros(t.size)
    vctrl = 0.35 + 1e-3 * np.sin(2 * np.pi * 4e9 * t)

    def pulse(begin, width):
        return VDD * np.clip((t - begin) / 5e-12, 0, 1) * np.clip((begin + width - t) / 5e-12, 0, 1)

    for begin, change in ((start, vctrl_change), (start + PERIOD, next_change)):
        up += pulse(begin + max(0.0, dn_width - up_width), up_width)
        dn += pulse(begin + max(0.0, up_width - dn_width), dn_width)
        end = begin + max(up_width, dn_width)
        vctrl += change * np.clip((t - begin) / (end - begin), 0, 1)
    data["v(up)"], data["v(dn)"], data["v(vctrl)"] = up, dn, vctrl
    data["v(xpll.xlf.zero)"] = vctrl - through * 6e3
    data["v(hold)"] = VDD * np.clip((hold_fall - t) / 20e-12, 0, 1)
    return data


def pulses(data, r=6e3, node=1e-12):
    first = pll_bench.pump_pulse(data, 0.5 * VDD, 50e-9, r, node)
    return first, pll_bench.pump_pulse(data, 0.5 * VDD, first[1], r, node)


def check(data, first, reset=48e-12):
    return pll_bench.check_first_pulse(data, 0.5 * VDD, first[0], first[1], first[2], first[4], reset)


@pytest.mark.parametrize("up, dn, change", [(40e-12, 440e-12, 4e-3), (440e-12, 40e-12, -4e-3)])
def test_pump_pulse_known_answer_in_both_directions(up, dn, change):
    data = pulse_run(up, dn, change)
    first, second = pulses(data)
    start, end, net, moved, kept = first
    assert start == pytest.approx(52e-9, abs=3e-12)
    assert end == pytest.approx(52.44e-9, abs=3e-12)
    assert net == pytest.approx(dn - up, abs=1e-12)
    assert moved == pytest.approx(change, abs=0.05e-3)
    assert kept == pytest.approx(moved, abs=1e-9)
    assert second[0] == pytest.approx(56e-9, abs=3e-12)
    assert check(data, first) < 0.01


def test_pump_pulse_adds_back_the_charge_through_r():
    # 1 uA through R over the 0.74 ns from 0.15 ns before the pulse to
    # 0.15 ns after it is 0.74 fC, 0.74 mV on 1 pF
    first, _ = pulses(pulse_run(40e-12, 440e-12, 4e-3, through=1e-6))
    assert first[4] - first[3] == pytest.approx(0.74e-3, abs=0.01e-3)


@pytest.mark.parametrize("up, dn, change", [(40e-12, 440e-12, -4e-3), (440e-12, 40e-12, 4e-3),
                                            (40e-12, 440e-12, 0.0)])
def test_first_pulse_against_the_pump_fails(up, dn, change):
    data = pulse_run(up, dn, change)
    first, _ = pulses(data)
    with pytest.raises(BenchError, match="first pump pulse"):
        check(data, first)


@pytest.mark.parametrize("hold_fall", [52.2e-9, 60e-9])
def test_first_pulse_while_held_fails(hold_fall):
    # the review's ff case: hold still high when the pulse starts
    data = pulse_run(40e-12, 415e-12, 0.05e-3, hold_fall=hold_fall)
    first, _ = pulses(data)
    with pytest.raises(BenchError, match="hold was at"):
        check(data, first)


def test_first_pulse_narrower_than_the_reset_is_not_signed():
    # 8 ps of net width against a 48 ps reset pulse, vctrl moving the other way
    data = pulse_run(48e-12, 56e-12, -0.02e-3)
    first, _ = pulses(data)
    assert first[2] * first[4] < 0
    check(data, first)
    with pytest.raises(BenchError, match="first pump pulse"):
        check(data, first, reset=5e-12)


def test_first_pulse_missing_fails():
    data = pulse_run(40e-12, 440e-12, 4e-3)
    with pytest.raises(BenchError, match="no pump pulse"):
        pll_bench.pump_pulse(data, 0.5 * VDD, 57e-9, 6e3, 1e-12)
    del data["v(xpll.xlf.zero)"]
    with pytest.raises(MeasureError):
        pll_bench.pump_pulse(data, 0.5 * VDD, 50e-9, 6e3, 1e-12)
