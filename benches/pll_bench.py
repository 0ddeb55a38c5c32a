#!/usr/bin/env python3
# ============================================================================
# pll_bench.py  Block and closed-loop benches of the PLL
# ============================================================================

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blockdecks  # noqa: E402
import calibration  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import model_fit  # noqa: E402
import noise_budget  # noqa: E402
import ring  # noqa: E402
from bench_common import MAX_STEP, BenchError, Corner, at_locked_corner, children_cpu, render  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model.loop import Loop, ModelError  # noqa: E402
from model.step import model_agreement, step_response  # noqa: E402

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------
F_REF            = 250e6
F_TARGET         = ring.F_TARGET
RATIO            = 16
LOCK_TOLERANCE   = 20e-12
LOCK_CYCLES      = 20
LOCK_WINDOW      = LOCK_CYCLES / F_REF
DRIFT_CYCLES     = 200
VCTRL_SPREAD     = 3e-3
TIMING_STOP      = 20e-9

# ----------------------------------------------------------------------------
# Logic in the loop deck
# ----------------------------------------------------------------------------
ROOT             = Path(__file__).resolve().parent.parent
LOGIC_WRAPPER    = ROOT / "benches" / "cosim" / "pll_ctrl_cosim.sv"
LOGIC_LIBRARY    = "pll_ctrl_cosim.so"
LOGIC_STOP       = 600e-9
GATE_ALLOWANCE   = 3 / F_REF
BIAS_CYCLES      = 3
SETTLE_CYCLES    = 4
LOCK_COUNT       = 24

# ----------------------------------------------------------------------------
# Aligned start
# ----------------------------------------------------------------------------
# The first comparison starts ALIGN_STEP plus a number of cycles of the
# ring's drift at the force level from zero, the model's choice among
# ALIGN_GAINS.
ALIGN_STEP       = 20e-12
ALIGN_GAINS      = range(0, 25)
ALIGN_LIMIT      = 1.2e-9
ALIGN_OFFSET_MIN = 10e6
ALIGN_CYCLES     = 60

# A 4 ps step gives the ring's 250 ps period 62 points. At ff the loop deck
# stalls at 4 ps (doc/notes/loop-logic-ff-step.md), so ff runs at 3 ps, and a
# corner not listed runs at the 2 ps of the other decks.
LOOP_MAX_STEP    = {"tt": "4p", "ss": "4p", "ff": "3p"}


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
def edges(data, name, level):
    return measure.crossings(data["time"], data[name], level, "rise")


def build_logic(folder, band, trim):
    """Builds the logic with vlnggen into folder/LOGIC_LIBRARY for d_cosim.

    vlnggen names its library after the first source ending in .v, so the
    wrapper is copied in under that ending and read as SystemVerilog."""
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH, the loop deck's logic cannot be built")
    if not LOGIC_WRAPPER.is_file():
        raise BenchError(f"no logic wrapper {LOGIC_WRAPPER}")
    top = LOGIC_WRAPPER.stem
    shutil.copyfile(LOGIC_WRAPPER, folder / f"{top}.v")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["ngspice", "vlnggen", "--", "--timing", "-sv", "-Wno-fatal", f"-I{ROOT / 'rtl'}",
               "--top-module", top, f"-GBAND={band}", f"-GTRIM={trim}",
               f"-GBIAS_CYCLES={BIAS_CYCLES}", f"-GSETTLE_CYCLES={SETTLE_CYCLES}",
               f"-GLOCK_CYCLES={LOCK_COUNT}", f"{top}.v", *sources]
    with open(folder / "logic_build.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    library = folder / LOGIC_LIBRARY
    if result.returncode != 0 or not library.is_file():
        raise BenchError(f"the logic library was not built, see {folder / 'logic_build.log'}")
    return library


def logic_events(data, level):
    """(release, lock) times from the logic's own outputs in a loop run.

    The release is the last fall of pfd_rst before lock. Raises when lock
    never rose, when lor or fault rose anywhere in the run, or when the
    logic's bias_en was not high from before the release to the end."""
    for name in ("v(lor)", "v(fault)"):
        risen = measure.crossings(data["time"], data[name], level, "rise")
        if risen.size or data[name][0] > level:
            raise BenchError(f"the logic raised {name[2:-1]} at {(risen[0] if risen.size else 0.0) * 1e9:.1f} ns")
    locks = measure.crossings(data["time"], data["v(lock)"], level, "rise")
    if not locks.size:
        raise BenchError("the logic never declared lock")
    falls = measure.crossings(data["time"], data["v(pfd_rst)"], level, "fall")
    falls = falls[falls < locks[0]]
    if not falls.size:
        raise BenchError("pfd_rst never fell before the logic declared lock")
    release = float(falls[-1])

    # The deck enables the bias from the start; the logic's own bias_en,
    # which drives a bench inverter alone, must rise before the release and
    # stay high. The inverter's output may cross the level in the first
    # picoseconds of the run, before the logic leaves reset, so only its
    # last rise before the release counts.
    enable = data["v(bias_en_logic)"]
    rises = measure.crossings(data["time"], enable, level, "rise")
    rises = rises[rises < release]
    if not rises.size:
        raise BenchError("the logic did not raise bias_en before the release")
    falls = measure.crossings(data["time"], enable, level, "fall")
    if np.any(falls > rises[-1]) or enable[-1] < level:
        raise BenchError("the logic's bias_en fell during the run")
    return release, float(locks[0])


def run_end(log, data):
    """The time the deck meant to stop at, checked against the data's end."""
    stop = measure.figure(log, "window_stop_s")
    measure.check_end(data, stop)
    return stop


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------
def step_errors(data, release, level):
    """Phase errors from the first reference edge after the release on."""
    reference = edges(data, "v(ref)", level)
    divider = edges(data, "v(div)", level)
    reference = reference[reference > release]
    divider = divider[divider > release - 0.5 / F_REF]
    if reference.size < 2 or divider.size < 1:
        raise BenchError("too few reference or divider edges after the release")
    return measure.phase_errors(reference, divider)


def lock_checks(data, level, times, errors):
    """Figures of lock over the last LOCK_CYCLES reference cycles.

    Raises with every miss when the clock does not run at RATIO times the
    reference, the phase error's slope would carry it out of the lock band
    within DRIFT_CYCLES, or vctrl still moves."""
    if times.size < LOCK_CYCLES + 1:
        raise BenchError(f"{times.size} phase errors after the release, the lock checks need {LOCK_CYCLES + 1}")
    window = times[-(LOCK_CYCLES + 1):]
    counts = measure.edges_per_interval(window, edges(data, "v(clk_out)", level))
    drift = measure.phase_drift(times[-LOCK_CYCLES:], errors[-LOCK_CYCLES:], DRIFT_CYCLES / F_REF)
    spread = measure.spread_at(data["time"], data["v(vctrl)"], window)

    misses = []
    wrong = counts[counts != RATIO]
    if wrong.size:
        misses.append(f"{wrong.size} of {counts.size} reference periods hold {sorted(set(wrong.tolist()))} "
                      f"clock periods instead of {RATIO}")
    if not drift < LOCK_TOLERANCE:
        misses.append(f"the phase error's slope reaches {drift * 1e12:.1f} ps within {DRIFT_CYCLES} "
                      f"reference cycles, over {LOCK_TOLERANCE * 1e12:.0f} ps")
    if not spread <= VCTRL_SPREAD:
        misses.append(f"vctrl spreads {spread * 1e3:.2f} mV over the last {LOCK_CYCLES} reference cycles, "
                      f"over {VCTRL_SPREAD * 1e3:.0f} mV")
    if misses:
        raise BenchError("the loop is not locked: " + "; ".join(misses))
    return {"lock_drift_ps": drift * 1e12, "vctrl_spread_mv": spread * 1e3}


def loop_figures(corner, data, release, t_stop):
    level = 0.5 * corner.vdd
    times, errors = step_errors(data, release, level)
    settle = measure.settle_time(times, errors, LOCK_TOLERANCE)
    figures = {"step_ps": float(errors[0]) * 1e12, "settle_ns": (settle - release) * 1e9}

    # The lock checks, the spur and the power need a settled window.
    window_start = t_stop - LOCK_WINDOW
    if times.size > LOCK_CYCLES:
        window_start = min(window_start, times[-(LOCK_CYCLES + 1)])
    if settle > window_start:
        raise BenchError(f"the loop settles {figures['settle_ns']:.1f} ns after the release, "
                         f"inside the last {LOCK_CYCLES} reference cycles")

    figures |= lock_checks(data, level, times, errors)
    figures["lock_error_ps"] = measure.lock_error_ps(errors, last=LOCK_CYCLES)
    out_edges = edges(data, "v(clk_out)", level)
    figures["spur_dbc"] = measure.spur_dbc(out_edges, F_REF, t_stop - LOCK_WINDOW, t_stop)
    if not corner.stand_ins:
        figures["power_mw"] = measure.mean_power_mw(data["time"], data["i(vdd)"], corner.vdd,
                                                    t_stop - LOCK_WINDOW, t_stop)
    return figures, times, errors


def reset_pulse(data, level, t_from):
    """Median width of the PFD's reset pulse, the overlap of up and dn, after t_from."""
    inside = data["time"] >= t_from
    widths = measure.overlap_widths(data["time"][inside], data["v(up)"][inside], data["v(dn)"][inside], level)
    return float(np.median(widths))


# ----------------------------------------------------------------------------
# Model from the loop bench's own measurements
# ----------------------------------------------------------------------------
def local_gain(voltages, frequencies, vctrl):
    """Signed slope of the curve segment that holds vctrl, in units of frequencies per volt (curve_kvco)."""
    try:
        return -loop_model.curve_kvco(voltages, frequencies, vctrl)
    except ModelError as error:
        raise BenchError(f"local gain: {error}") from None


def node_capacitance(data, level, icp, first_reference, step, reset):
    """Capacitance on vctrl from the first pump pulse after the release.

    The pulse carries icp x |step| in well under the R x C2 time, so nearly
    all of it stays on the node, which holds C2 and the loads of the pump's
    output and the ring's tuning gates. The pulse runs from the earlier of
    the reference and divider edges to the later one plus the reset. A
    positive step (divider late) speeds the ring, so it pumps vctrl down."""
    before = min(first_reference, first_reference + step) - 0.2e-9
    after = max(first_reference, first_reference + step) + reset + 0.3e-9
    change = float(np.interp(after, data["time"], data["v(vctrl)"]) - np.interp(before, data["time"], data["v(vctrl)"]))
    if not abs(change) > 0:
        raise BenchError("vctrl did not move over the first pump pulse")
    if change * step > 0:
        raise BenchError(f"vctrl moved {change * 1e3:.2f} mV over the first pump pulse, against its "
                         f"{step * 1e12:.1f} ps step")
    return icp * abs(step) / abs(change)


def ring_stop(data, level, release):
    """The last rise of ring_reset before the release, where the logic stops
    the ring that ran at the force level to restart it with the PFD."""
    rises = measure.crossings(data["time"], data["v(ring_reset)"], level, "rise")
    rises = rises[rises < release]
    if not rises.size:
        raise BenchError("ring_reset never rose before the release")
    return float(rises[-1])


def start_offset(data, level, before):
    """The ring's frequency over its target from the last two divider edges
    before `before`, the time at which the ring stopped."""
    divider = edges(data, "v(div)", level)
    divider = divider[divider < before]
    if divider.size < 2:
        raise BenchError("fewer than two divider edges before the ring stopped")
    return RATIO / (divider[-1] - divider[-2]) - RATIO * F_REF


def bench_loop(kvco, pump, filter_parts, node=None):
    """The loop model of this bench's ring gain, pump currents and filter,
    and the pump's UP/DN mismatch as a share of its mean current. node, when
    given, replaces C2."""
    up, down = pump
    r, c1, c2 = filter_parts
    icp = 0.5 * (up + down)
    if not kvco < 0:
        raise BenchError(f"the ring's frequency rises with vctrl ({kvco:g} Hz/V), the loop needs it to fall")
    loop = Loop(icp=icp, r=r, c1=c1, c2=node or c2, kvco=-kvco, ratio=RATIO, delay=0.5 / F_REF)
    return loop, (up - down) / icp


def model_figures(kvco, pump, filter_parts, reset, times, errors, node=None, offset_hz=0.0):
    """The model's response to the measured start against the measured response.

    kvco is the ring's gain in Hz/V, whose magnitude the model takes. The
    measured response starts at the first reference edge after the release,
    which is where the model places its step. node, when given, replaces C2
    by the capacitance measured on vctrl, and offset_hz starts the ring that
    far from its lock frequency. Both responses are scaled by the model's
    largest error, so that a start led by the offset is compared as well as
    one led by the step."""
    loop, mismatch = bench_loop(kvco, pump, filter_parts, node)
    step = float(errors[0])
    model_times, model_errors = step_response(loop, F_REF, reset, step, len(errors), mismatch=mismatch,
                                              offset_v=offset_hz / loop.kvco)
    peak = float(model_errors[np.argmax(np.abs(model_errors))])
    agreement = model_agreement(model_times, model_errors, np.asarray(times) - times[0], errors, peak)
    return {
        "model_peak_ps": peak * 1e12,
        "model_error_pct": agreement.figure_pct,
        "model_rms_pct": agreement.rms_pct,
        "model_half_time_pct": agreement.half_time_pct,
    }


def settle_cycles(errors, tolerance):
    """Reference cycles until the error stays within tolerance."""
    outside = np.flatnonzero(~(np.abs(errors) < tolerance))
    return int(outside[-1]) + 1 if outside.size else 0


def align_gain(kvco, pump, filter_parts, reset, offset_hz):
    """Cycles of drift by which the first error is set ahead along the ring's offset.

    The model is started at ALIGN_STEP plus each gain times the drift of the
    divider per reference cycle, and the gain that keeps it soonest within
    LOCK_TOLERANCE is taken, the smaller on a tie. The gain belongs to the
    loop, so an offset under ALIGN_OFFSET_MIN is taken at that size."""
    loop, mismatch = bench_loop(kvco, pump, filter_parts)
    if abs(offset_hz) < ALIGN_OFFSET_MIN:
        offset_hz = ALIGN_OFFSET_MIN if offset_hz >= 0 else -ALIGN_OFFSET_MIN
    drift = -offset_hz / (F_TARGET * F_REF)
    best = None
    for gain in ALIGN_GAINS:
        start = ALIGN_STEP + gain * drift
        if abs(start) > ALIGN_LIMIT:
            break
        _, errors = step_response(loop, F_REF, reset, start, ALIGN_CYCLES, mismatch=mismatch,
                                  offset_v=offset_hz / loop.kvco)
        cycles = settle_cycles(errors, LOCK_TOLERANCE)
        if best is None or cycles < best[0]:
            best = (cycles, gain)
    return best[1]


def force_offset(voltages, frequencies, vdd):
    """The ring's frequency over its target at the middle force level, from the band's curve (GHz)."""
    middle = 0.5 * vdd
    if not voltages[0] <= middle <= voltages[-1]:
        raise BenchError(f"the middle force level {middle:.4f} V lies outside the curve's "
                         f"{voltages[0]} to {voltages[-1]} V")
    return float(np.interp(middle, voltages, frequencies)) * 1e9 - F_TARGET


def check_align(log):
    """The first error that the deck set, which must lie well inside the PFD's range."""
    start = measure.figure(log, "align_error_s")
    if not abs(start) <= ALIGN_LIMIT + 0.1e-9:
        raise BenchError(f"the deck set the first error to {start * 1e12:.1f} ps, beyond "
                         f"{ALIGN_LIMIT * 1e12:.0f} ps")
    return start


# ----------------------------------------------------------------------------
# Ring runs near the committed table
# ----------------------------------------------------------------------------
RING_TABLES = ROOT / "rtl" / "ring_tables"


def committed_hint(corner):
    """The band that the committed ring table of the corner points to."""
    table = RING_TABLES / f"{corner.name}.txt"
    if not table.is_file():
        raise BenchError(f"no ring table {table.name} to start the band runs from")
    return calibration.hint_band(table.read_text(), table.name, F_TARGET)


def band_runs(corner, runs):
    """curves_for of calibration.calibrate, each stepped ring run's bands appended to runs.

    The table runs start at bands 0 and 16 and take even bands upward in
    vctrl. At ff a band's figures moved by up to 0.1% with the direction,
    so these runs take every band the same way."""
    def curves_for(bands):
        runs.append(bands)
        return ring.band_curves(corner, f"bands{len(runs)}", bands, reverse_first=bands[0] % 2 == 1)

    return curves_for


def print_runs(runs, hint, voltages, curves):
    print(f"ring runs: {' '.join(','.join(map(str, bands)) for bands in runs)} (committed table at band {hint})")
    for band in sorted(curves):
        print(f"ring band {band}: " + " ".join(f"{f / 1e9:.4f}" for f in curves[band]) + " GHz at "
              + " ".join(f"{v:.4f}" for v in voltages) + " V")


# ----------------------------------------------------------------------------
# Loop bench
# ----------------------------------------------------------------------------
def loop_start(corner):
    """The start that the logic reaches at RATIO on this bench's ring runs,
    its lock voltage, and the PFD's reset pulse.

    The logic's band search, pump trim and band move are applied to the
    curves of a few ring runs near the band of the committed table, and at
    every window the count is the one that the counter holds most often.
    The lock voltage is the 4.0 GHz point of the band's curve. Returns
    (Start, lock voltage, reset pulse in s)."""
    voltages = ring.table_voltages(corner.vdd)
    rules = calibration.logic_rules()
    hint = committed_hint(corner)
    runs = []
    starts, curves = calibration.calibrate(band_runs(corner, runs), hint, voltages, corner.vdd, RATIO, rules,
                                           F_REF, choices=calibration.likely_count)
    print_runs(runs, hint, voltages, curves)
    if len(starts) != 1:
        raise BenchError(f"the likeliest counts left {len(starts)} starts, not one")
    start = starts[0]
    curve = curves[start.band]
    vlock = ring.voltage_for(voltages, [f / 1e9 for f in curve], F_TARGET / 1e9)
    counts = calibration.trim_counts(curve, voltages, corner.vdd, rules, RATIO, F_REF)
    print(f"loop start N={RATIO}: band {start.band} trim {start.code} moved {start.moved} counts "
          f"{calibration.likely_count(counts[0])[0]}/{calibration.likely_count(counts[1])[0]} "
          f"(unrounded {counts[0]:.2f}/{counts[1]:.2f}) vctrl {vlock:.4f} V")
    return start, vlock, blockdecks.pfd(corner)["pfd_reset_s"]


def loop_deck_params(t_max, max_step, gain=0):
    return {
        "tstop": f"{t_max * 1e12:.2f}p",
        "tmax": max_step,
        "window": f"{(LOCK_WINDOW + GATE_ALLOWANCE) * 1e12:.2f}p",
        "align": f"{ALIGN_STEP * 1e12:.2f}p",
        "gain": f"{gain:d}",
    }


def run_logic_loop(corner, band, code, t_max, max_step, gain=0):
    """The loop deck under the logic. Returns (folder, log, data, CPU seconds of the run)."""
    folder = corner.folder("loop")
    build_logic(folder, band, code)
    (folder / "loop.sp").write_text(render("loop.sp", loop_deck_params(t_max, max_step, gain)))
    started = children_cpu()
    log = measure.run_ngspice("loop.sp", folder, outputs=["loop.dat"])
    cpu = children_cpu() - started
    return folder, log, measure.read_wrdata(folder / "loop.dat"), cpu


def loop_step(corner_name, max_step=None):
    """The loop deck's largest time step: max_step when given, else the corner's own."""
    return max_step or LOOP_MAX_STEP.get(corner_name, MAX_STEP)


def run_loop(corner, t_max=None, timing_only=False, max_step=None):
    start, start_vctrl, pfd_reset = loop_start(corner)
    band, code = start.band, start.code
    voltages, frequencies = ring.tuning_curve(corner, band)
    vlock = ring.voltage_for(voltages, frequencies, F_TARGET / 1e9)
    kvco = local_gain(voltages, frequencies, vlock) * 1e9
    write_curve(corner, band, voltages, frequencies)
    print(f"model_band = {band}")
    print(f"model_trim_code = {code}")
    print(f"model_lock_vctrl_v = {start_vctrl:.4f}")
    print(f"curve_vctrl_v = {vlock:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"model_band and model_trim_code are the start that the band search, pump trim and band move of rtl/ "
          f"reach at N={RATIO} on this bench's ring runs, taking in every window the count that the counter holds "
          "most often, and model_lock_vctrl_v is that band's 4.0 GHz point on those runs. curve_vctrl_v and "
          "kvco_ghz_per_v come from the band's tuning curve run.")

    # worst pump seed at the code, near the lock voltage
    seed, worst = mismatch.worst_seed(corner, code, corner.work, vctrl=vlock)
    print(f"mismatch_seed = {seed}")
    print(f"mismatch_pump_pct = {100 * worst['pump_mismatch']:.4f}")
    print(f"mismatch_point_v = {worst['vctrl_v']:.4f}")
    die = mismatch.seeded(corner, seed)

    # aligned start
    pump = blockdecks.pump_currents(die, [code])[code]
    filter_parts = model_fit.filter_values(die.cells, die.header)
    predicted = force_offset(voltages, frequencies, corner.vdd)
    gain = align_gain(kvco, pump, filter_parts, pfd_reset, predicted)
    print(f"force_offset_mhz = {predicted / 1e6:.4f}")
    print(f"align_gain_cycles = {gain}")

    # loop run
    t_max = t_max or LOGIC_STOP
    folder, log, data, cpu = run_logic_loop(die, band, code, t_max, loop_step(corner.name, max_step), gain)
    level = 0.5 * corner.vdd
    if "window_stop_s" not in measure.parse_figures(log):
        measure.check_end(data, t_max)
        if timing_only:
            print(f"loop_cpu_s_per_ns = {cpu / (t_max * 1e9):.3f}")
            return
        locks = measure.crossings(data["time"], data["v(lock)"], level, "rise")
        if locks.size:
            raise BenchError(f"the logic declared lock at {locks[0] * 1e9:.1f} ns, but the deck did not stop on it")
        raise BenchError(f"the logic never declared lock within {t_max * 1e9:.0f} ns")
    t_stop = run_end(log, data)
    print(f"align_error_ps = {check_align(log) * 1e12:.3f}")
    release, locked = logic_events(data, level)
    print(f"loop_cpu_s_per_ns = {cpu / (t_stop * 1e9):.3f}")
    print(f"loop_stop_ns = {t_stop * 1e9:.3f}")
    print(f"release_ns = {release * 1e9:.3f}")
    print(f"logic_lock_ns = {locked * 1e9:.3f}")
    if timing_only:
        return

    figures, times, errors = loop_figures(die, data, release, t_stop)
    write_errors(corner, times, errors)
    print_figures(figures)

    # model
    reset = reset_pulse(data, level, t_stop - LOCK_WINDOW)
    print_figures({
        "pump_up_ua": pump[0] * 1e6, "pump_dn_ua": pump[1] * 1e6, "reset_pulse_ps": reset * 1e12,
        "filter_r_kohm": filter_parts[0] / 1e3, "filter_c1_pf": filter_parts[1] * 1e12,
        "filter_c2_pf": filter_parts[2] * 1e12,
    })
    icp = 0.5 * (pump[0] + pump[1])
    # Where the divider leads, the first pulse starts before the reference
    # edge that lifts hold, so the pump dumps most of it. The second one is
    # read instead.
    pulse = 0 if errors[0] > 0 else 1
    node = node_capacitance(data, level, icp, times[pulse], float(errors[pulse]), reset)
    offset = start_offset(data, level, ring_stop(data, level, release))
    print_figures({"vctrl_node_pf": node * 1e12, "start_offset_mhz": offset / 1e6})
    print_figures(model_figures(kvco, pump, filter_parts, reset, times, errors, node, offset))
    print("The model figures compare the loop model, fitted from this bench's ring, pump and filter values, "
          "with the transistor schematic's response to the same start, phase step and frequency offset.")
    print(f"bench_cpu_min = {children_cpu() / 60:.2f}")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def write_curve(corner, band, voltages, frequencies):
    lines = ["vctrl_v freq_ghz"] + [f"{v:.4f} {f:.5f}" for v, f in zip(voltages, frequencies)]
    (corner.work / f"tuning_band{band}.txt").write_text("\n".join(lines) + "\n")


def write_errors(corner, times, errors):
    lines = ["time_ns error_ps"] + [f"{t * 1e9:.4f} {e * 1e12:.3f}" for t, e in zip(times, errors)]
    (corner.work / "phase_error.txt").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
def fit_model(corner, ring_data, unwanted, pump, pfd, divider):
    """Model parameters fitted from the corner's block runs, also written to its work folder."""
    params = model_fit.parameters(corner.name, corner.vdd, corner.header, corner.cells, ring_data, unwanted,
                                  pump, pfd, divider)
    model_fit.write_parameters(params, corner.work / "model_params.json")
    return params


def run_blocks(corner, refit=False):
    voltages, table = ring.ring_table(corner)
    print_figures(measure.band_figures(ring.band_rows(voltages, table)))
    bands, ratios = ring.unwanted_ratios(corner)
    print_figures({f"unwanted_ratio_band{band}": ratio for band, ratio in zip(bands, ratios)})

    # model parameters from the block decks
    pump = blockdecks.pump(corner)
    pfd = blockdecks.pfd(corner)
    divider = blockdecks.divider(corner)
    buffer = blockdecks.d2s(corner)
    ends = {"0p20v": 0, "0p45v": 2}
    print_figures({f"icp_up_c{code}_ua": pump["icp_up_a"][code] * 1e6 for code in blockdecks.CODES})
    print_figures({f"icp_dn_c{code}_ua": pump["icp_dn_a"][code] * 1e6 for code in blockdecks.CODES})
    print_figures({f"pump_mismatch_{name}_pct": 100 * blockdecks.worst(row[index] for row in pump["mismatch_by_code"].values())
                   for name, index in ends.items()})
    target = model_fit.pump_unit_target(corner.cells, corner.header, corner.vdd)
    print_figures({
        "pump_unit_ua": pump["unit_a"] * 1e6,
        "pump_unit_target_ua": target * 1e6,
        "pump_unit_error_pct": 100 * (pump["unit_a"] / target - 1),
        "pump_mismatch_pct": 100 * pump["pump_mismatch"],
        "pump_compliance_low_v": pump["compliance_v"][0],
        "pump_compliance_high_v": pump["compliance_v"][1],
        "pfd_reset_ps": pfd["pfd_reset_s"] * 1e12,
        "divider_max_ghz": divider["divider_max_hz"] / 1e9,
        "divider_capped": divider["divider_capped"],
        "d2s_delay_ps": buffer["d2s_delay_s"] * 1e12,
    })
    mismatch.print_blocks(corner)

    # model
    params = fit_model(corner, (voltages, table), (bands, ratios), pump, pfd, divider)
    stale = None
    if corner.name == model_fit.TYPICAL_CORNER and not at_locked_corner(corner.header, corner.name):
        print("typical_set_diff_pct is not printed, because this run changes the typical corner's "
              "temperature, vdd or params, and the committed set belongs to the corner as locked.")
    elif corner.name == model_fit.TYPICAL_CORNER:
        figures, notes, stale = model_fit.typical_report(params, refit=refit)
        print_figures(figures)
        for line in notes:
            print(line)

    rows, lines, starts = model_fit.model_rows(params, corner.work / "model")
    for line in lines:
        print(line)
    print_figures(rows)
    print("bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_deg and relock_us come from the model: "
          "the real logic around real-number blocks fitted from this bench's runs at the corner.")
    noise_budget.report(corner, params, starts[noise_budget.RATIO])
    print(f"bench_cpu_min = {children_cpu() / 60:.2f}")

    # Stale set fails last, so that every other row is still printed.
    if stale:
        raise BenchError(stale)


# ----------------------------------------------------------------------------
# Trimmed loop at N = 16
# ----------------------------------------------------------------------------
TRIM_CELLS  = ["bias", "vco_stage", "d2s", "cp", "filter"]
TRIM_TOPS   = ["vco"]


def run_trim(corner):
    """The loop after the pump trim at RATIO, from the pump at every code and
    the ring at the bands that the logic's search and trim can reach."""
    pump = blockdecks.pump_currents(corner, blockdecks.CODES)

    # ring runs, started at the band of the committed table
    hint = committed_hint(corner)
    voltages = ring.table_voltages(corner.vdd)
    rules = calibration.logic_rules()
    runs = []
    starts, curves = calibration.calibrate(band_runs(corner, runs), hint, voltages, corner.vdd, RATIO, rules,
                                           F_REF)
    print_runs(runs, hint, voltages, curves)

    # loop at each start's lock point
    filter_parts = model_fit.filter_values(corner.cells, corner.header)
    loops = []
    for start in starts:
        curve = curves[start.band]
        vlock = ring.voltage_for(voltages, [f / 1e9 for f in curve], F_TARGET / 1e9)
        kvco = loop_model.curve_kvco(voltages, curve, vlock, f"band {start.band}")
        icp = 0.5 * sum(pump[start.code])
        figures = loop_model.figures(bench_loop(-kvco, pump[start.code], filter_parts)[0])
        counts = calibration.trim_counts(curve, voltages, corner.vdd, rules, RATIO, F_REF)
        print(f"trim N={RATIO}: band {start.band} trim {start.code} moved {start.moved} counts "
              f"{counts[0]:.1f}/{counts[1]:.1f} vctrl {vlock:.4f} V kvco {kvco / 1e9:.3f} GHz/V "
              f"icp {icp * 1e6:.3f} uA bandwidth {figures.bandwidth_hz / 1e6:.3f} MHz "
              f"margin {figures.phase_margin_deg:.2f} deg")
        loops.append((start, icp, figures))

    widest = max(loops, key=lambda found: found[2].bandwidth_hz)
    print_figures({
        "bandwidth_min_mhz": min(found[2].bandwidth_hz for found in loops) / 1e6,
        "bandwidth_max_mhz": widest[2].bandwidth_hz / 1e6,
        "phase_margin_deg": min(found[2].phase_margin_deg for found in loops),
        "starts": len(loops),
        "band": widest[0].band,
        "trim_code": widest[0].code,
        "kvco_ghz_per_v": widest[2].kvco_hz_per_v / 1e9,
        "icp_ua": widest[1] * 1e6,
    })
    print("bandwidth_min_mhz, bandwidth_max_mhz and phase_margin_deg come from the loop model after the logic's "
          f"pump trim at N={RATIO}, over every band and trim code that the logic's whole counts allow, with the "
          "gain counted on this bench's ring runs and the pump current of this bench's pump run. band, trim_code, "
          "kvco_ghz_per_v and icp_ua belong to the start of the greatest bandwidth.")
    print(f"bench_cpu_min = {children_cpu() / 60:.2f}")


def run_elaborate(corner):
    """A 0.2 ns run of the whole top under the logic, so that every block parses and joins."""
    t_stop = 0.2e-9
    _, _, data, _ = run_logic_loop(corner, 16, 16, t_stop, corner.max_step)
    measure.check_end(data, t_stop)
    print("elaborated = 1")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["blocks", "trim", "loop", "timing", "elaborate"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--stand-in", help="blocks replaced by behavioural stand-ins (bring-up only)")
    parser.add_argument("--stop-ns", type=float)
    parser.add_argument("--max-step", help="loop deck's largest time step, for step-size studies")
    parser.add_argument("--refit", action="store_true", help="blocks run that makes model/params_typical.json")
    args = parser.parse_args(argv)
    try:
        corner = Corner(args, TRIM_CELLS, TRIM_TOPS) if args.mode == "trim" else Corner(args)
        if args.mode == "blocks":
            run_blocks(corner, args.refit)
        elif args.mode == "trim":
            run_trim(corner)
        elif args.mode == "elaborate":
            run_elaborate(corner)
        elif args.mode == "timing":
            run_loop(corner, (args.stop_ns or TIMING_STOP * 1e9) * 1e-9, timing_only=True, max_step=args.max_step)
        else:
            run_loop(corner, args.stop_ns * 1e-9 if args.stop_ns else None, max_step=args.max_step)
    except (BenchError, measure.MeasureError, ModelError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
