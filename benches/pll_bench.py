#!/usr/bin/env python3
# ============================================================================
# pll_bench.py  Block and closed-loop benches of the PLL
# ============================================================================

import argparse
import math
import re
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
import settling  # noqa: E402
from bench_common import MAX_STEP, BenchError, Corner, children_cpu, render, run_deck  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model.loop import Loop, ModelError  # noqa: E402
from model.step import locked_step_response, step_agreement, step_response  # noqa: E402
from spice_pipe import SpiceSession  # noqa: E402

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
GATE_CYCLES      = 3
BIAS_CYCLES      = 3
SETTLE_CYCLES    = 4
LOCK_COUNT       = 24

# ----------------------------------------------------------------------------
# Settling steps and phase step
# ----------------------------------------------------------------------------
# The reference's edges move PHASE_STEP later, so the divider leads and the
# step in the model is negative. Stops fall LOW_PHASE after a reference rise,
# in the middle of its low phase, where the step is applied. The run goes on
# AFTER_CYCLES past the step, 20 ns beyond the latest first zero crossing of
# the model seen at the corners (52 ns at ss), which ends the comparison's
# window; a longer tail would put the ff run past 30 CPU minutes.
STEP_CYCLES      = 20
PHASE_STEP       = 100e-12
AFTER_CYCLES     = 18
LOW_PHASE        = 3e-9
STEP_TOLERANCE   = 1e-12
SETTLE_STEPS     = 3
LOOP_STOP        = 1e-6
EDGE             = 20e-12
LOOP_VECTORS     = ("v(ref)", "v(div)", "v(div_mid)", "v(clk_out)", "v(vctrl)", "v(up)", "v(dn)", "i(vdd)",
                    "v(hold)", "v(pfd_rst)", "v(ring_reset)", "v(gate_en)", "v(lock)", "v(lor)", "v(fault)",
                    "v(bias_en_logic)", "v(xpll.xlf.zero)")

# ----------------------------------------------------------------------------
# Start near the lock point
# ----------------------------------------------------------------------------
# The logic closes force_mid 9.1 ns into the loop deck and opens it at the
# release 32.0 ns later. The first comparison starts ALIGN_STEP plus a number
# of cycles of the ring's drift after the release from zero, the model's
# choice among ALIGN_GAINS.
FORCE_TIME       = 32e-9
ALIGN_STEP       = 20e-12
ALIGN_GAINS      = range(0, 25)
ALIGN_LIMIT      = 1.2e-9
ALIGN_OFFSET_MIN = 10e6
ALIGN_CYCLES     = 60

# A 4 ps step gives the ring's 250 ps period 62 points. At ff the loop deck
# stalls at 4 ps (doc/notes/loop-logic-ff-step.md), so ff runs at 3 ps, and a
# corner not listed runs at the 2 ps of the other decks.
LOOP_MAX_STEP    = {"tt": "4p", "ss": "4p", "ff": "3p"}

# The settling run's largest step. With d_osc following a moving vctrl the
# run stopped on a time step too small at 10 and 20 ps at tt and at 8 ps at
# ff, and 6 ps ran 350 ns at both (doc/notes/loop-split-form.md).
MODEL_MAX_STEP   = "6p"

# ----------------------------------------------------------------------------
# Ten cycles on transistors
# ----------------------------------------------------------------------------
# The split form's transistor run starts at the settling run's vctrl with the
# divider CYCLES_ERROR behind the reference, large against the static offset
# and small against the PFD's range. The ring leaves reset at CYCLES_START,
# after the pump's bias has come up from zero.
CYCLES           = 10
CYCLES_ERROR     = 50e-12
CYCLES_STOP      = 120e-9
CYCLES_START     = 44e-9
ALIGN_MISS       = 15e-12
RING_OFFSET      = 0.02
GAIN_SPAN_MIN    = 0.3e-3
GAIN_RATIOS      = (0.7, 1.3)
CYCLE_VECTORS    = ("v(ref)", "v(div)", "v(clk_out)", "v(vctrl)", "v(up)", "v(dn)", "i(vdd)", "v(hold)",
                    "v(pfd_rst)", "v(ring_reset)", "v(xpll.xlf.zero)")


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


def lock_fall(data, level, after):
    """The first fall of lock after `after`, or None where lock held from there to the end."""
    if not np.interp(after, data["time"], data["v(lock)"]) > level:
        return float(after)
    falls = measure.crossings(data["time"], data["v(lock)"], level, "fall")
    falls = falls[falls > after]
    return float(falls[0]) if falls.size else None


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


def settle_misses(data, level, times, errors):
    """Checks of a settled loop over the last LOCK_CYCLES reference cycles.

    Returns the misses, empty when the clock runs at exactly RATIO clk_out
    periods in every divider period, the phase error's slope cannot carry
    it out of the lock band within DRIFT_CYCLES, and vctrl is still, and
    the figures of the checks."""
    if times.size < LOCK_CYCLES + 1:
        raise BenchError(f"{times.size} phase errors after the release, the checks need {LOCK_CYCLES + 1}")
    window = times[-(LOCK_CYCLES + 1):]
    divider = edges(data, "v(div)", level)
    divider = divider[(divider > window[0] - 0.5 / F_REF) & (divider < window[-1] + 0.5 / F_REF)]
    if divider.size != LOCK_CYCLES + 1:
        raise BenchError(f"{divider.size} divider edges beside the last {LOCK_CYCLES + 1} reference edges")
    counts = measure.edges_per_period(divider, edges(data, "v(clk_out)", level))
    drift = measure.phase_drift(times[-LOCK_CYCLES:], errors[-LOCK_CYCLES:], DRIFT_CYCLES / F_REF)
    spread = measure.spread_at(data["time"], data["v(vctrl)"], window)

    misses = []
    dropped = lock_fall(data, level, window[0])
    if dropped is not None:
        misses.append(f"lock is low at {dropped * 1e9:.1f} ns, inside the last {LOCK_CYCLES} reference cycles")
    wrong = counts[counts != RATIO]
    if wrong.size:
        misses.append(f"{wrong.size} of {counts.size} divider periods hold {sorted(set(wrong.tolist()))} "
                      f"clock periods instead of {RATIO}")
    if not drift < LOCK_TOLERANCE:
        misses.append(f"the phase error's slope reaches {drift * 1e12:.1f} ps within {DRIFT_CYCLES} "
                      f"reference cycles, over {LOCK_TOLERANCE * 1e12:.0f} ps")
    if not spread <= VCTRL_SPREAD:
        misses.append(f"vctrl spreads {spread * 1e3:.2f} mV over the last {LOCK_CYCLES} reference cycles, "
                      f"over {VCTRL_SPREAD * 1e3:.0f} mV")
    return misses, {"lock_drift_ps": drift * 1e12, "vctrl_spread_mv": spread * 1e3}


def lock_checks(data, level, times, errors):
    """The figures of settle_misses, raising with every miss."""
    misses, figures = settle_misses(data, level, times, errors)
    if misses:
        raise BenchError("the loop is not settled: " + "; ".join(misses))
    return figures


def loop_figures(corner, data, release, t_step, power=True, clock_edges=None):
    """Lock figures over the last LOCK_CYCLES reference cycles before t_step.

    Returns the figures and the phase errors up to t_step. The static
    offset is their mean, and spur and power are read over the same
    window."""
    level = 0.5 * corner.vdd
    times, errors = step_errors(data, release, level)
    before = times < t_step
    times, errors = times[before], errors[before]
    figures = {"first_error_ps": float(errors[0]) * 1e12}
    figures |= lock_checks(data, level, times, errors)
    figures["lock_error_ps"] = measure.lock_error_ps(errors, last=LOCK_CYCLES)
    figures["static_offset_ps"] = float(np.mean(errors[-LOCK_CYCLES:])) * 1e12
    out_edges = edges(data, "v(clk_out)", level) if clock_edges is None else clock_edges
    figures["spur_dbc"] = measure.spur_dbc(out_edges, F_REF, t_step - LOCK_WINDOW, t_step)
    if power and not corner.stand_ins:
        figures["power_mw"] = measure.mean_power_mw(data["time"], data["i(vdd)"], corner.vdd,
                                                    t_step - LOCK_WINDOW, t_step)
    return figures, times, errors


def step_response_of(data, release, level, t_step, cycles=AFTER_CYCLES):
    """(times, errors) of the reference edges after t_step, and the step that the reference made."""
    times, errors = step_errors(data, release, level)
    after = np.flatnonzero(times > t_step)
    if after.size < cycles or after[0] < 1:
        raise BenchError(f"{after.size} phase errors after the phase step, the comparison needs {cycles}")
    first = after[0]
    moved = times[first] - times[first - 1] - 1 / F_REF
    if not abs(moved - PHASE_STEP) < STEP_TOLERANCE:
        raise BenchError(f"the reference moved {moved * 1e12:.2f} ps at the step, not {PHASE_STEP * 1e12:.0f} ps")
    return times[after[:cycles]], errors[after[:cycles]], moved


def reset_pulse(data, level, t_from, t_to=None):
    """Median width of the PFD's reset pulse, the overlap of up and dn, between t_from and t_to."""
    inside = data["time"] >= t_from
    if t_to is not None:
        inside &= data["time"] <= t_to
    widths = measure.overlap_widths(data["time"][inside], data["v(up)"][inside], data["v(dn)"][inside], level)
    return float(np.median(widths))


def pump_pulse(data, level, after, r, node, ring_period=1 / F_TARGET):
    """The first comparison of the PFD after `after` and the charge that it put on vctrl.

    Returns (start, end, net width, change of vctrl, charge kept on the node
    as a voltage). The net width is the dn pulse less the up pulse, because
    dn drives the pump's sourcing side, so a positive net width must raise
    vctrl. vctrl is averaged over one ring period before the first edge and
    after the reset, and the charge that left through the filter resistor r
    in between is added back on the node's capacitance, because vctrl still
    settles onto C1 after the release."""
    t = data["time"]
    widths = []
    starts = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.crossings(t, data[name], level, "rise")
        falls = measure.crossings(t, data[name], level, "fall")
        rises = rises[rises > after]
        if not rises.size:
            raise BenchError(f"no pump pulse after {after * 1e9:.3f} ns")
        falls = falls[falls > rises[0]]
        if not falls.size:
            raise BenchError(f"a pump pulse after {after * 1e9:.3f} ns never ended")
        starts.append(float(rises[0]))
        widths.append(float(falls[0] - rises[0]))
    start = min(starts)
    if max(starts) - start > 0.5 / F_REF:
        raise BenchError(f"the up and dn pulses after {after * 1e9:.3f} ns belong to different comparisons")
    end = max(begin + width for begin, width in zip(starts, widths))
    marks = (start - 0.6 * ring_period, end + 0.6 * ring_period)
    before, later = (blockdecks.ring_mean(t, data["v(vctrl)"], mark, ring_period) for mark in marks)
    through = blockdecks.resistor_charge(t, data["v(vctrl)"], data["v(xpll.xlf.zero)"], r, *marks)
    return start, end, widths[1] - widths[0], later - before, later - before + through / node


def check_first_pulse(data, level, start, end, width, kept, reset):
    """Raises unless hold was low through the first comparison after the
    release and, where its net width exceeds the PFD's reset pulse, the
    charge that it left on vctrl has the pump's sign.

    A pump still held during the first comparison sends its charge to the
    dump node. A narrower pulse leaves a charge near that of the reset
    overlap and the switches, whose sign says nothing of the pump's."""
    inside = (data["time"] >= start) & (data["time"] <= end)
    held = float(np.max(data["v(hold)"][inside])) if np.any(inside) else float(np.interp(start, data["time"],
                                                                                            data["v(hold)"]))
    if not held < level:
        raise BenchError(f"hold was at {held:.3f} V during the first pump pulse after the release")
    if abs(width) > reset and not width * kept > 0:
        raise BenchError(f"the first pump pulse after the release put {kept * 1e3:.3f} mV on vctrl, its dn pulse "
                         f"{width * 1e12:.1f} ps longer than its up pulse")
    return held


# ----------------------------------------------------------------------------
# Model from the loop bench's block runs
# ----------------------------------------------------------------------------
def local_gain(voltages, frequencies, vctrl):
    """Signed slope of the curve segment that holds vctrl, in units of frequencies per volt (curve_kvco)."""
    try:
        return -loop_model.curve_kvco(voltages, frequencies, vctrl)
    except ModelError as error:
        raise BenchError(f"local gain: {error}") from None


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


def model_figures(kvco, pump, filter_parts, node, reset, before, times, errors, step=-PHASE_STEP):
    """The model's response to the phase step from lock against the measured one.

    kvco is the ring's gain in Hz/V, node the capacitance on vctrl from its
    block deck, and reset the PFD deck's reset pulse. before holds the
    measured errors of the cycles before the step, whose mean is taken off
    the measured errors from the first reference edge after the step."""
    loop, mismatch = bench_loop(kvco, pump, filter_parts, node)
    agreement, model_offset = step_agreement(loop, F_REF, reset, step, before, times, errors, mismatch=mismatch)
    return {
        "model_error_pct": agreement.figure_pct,
        "model_rms_pct": agreement.rms_pct,
        "model_half_time_pct": agreement.half_time_pct,
        "model_half_ns": agreement.half_model_s * 1e9,
        "measured_half_ns": agreement.half_measured_s * 1e9,
        "model_window_ns": agreement.window_end_s * 1e9,
        "model_offset_ps": model_offset * 1e12,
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
    loop, so an offset under ALIGN_OFFSET_MIN is taken at that size. Raises
    when no gain settles within ALIGN_CYCLES."""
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
        if cycles < ALIGN_CYCLES and (best is None or cycles < best[0]):
            best = (cycles, gain)
    if best is None:
        raise BenchError(f"no start gain settles the model within {ALIGN_CYCLES} reference cycles "
                         f"at an offset of {offset_hz / 1e6:.2f} MHz")
    return best[1]


def start_preset(vlock, vdd, filter_parts, node, rscale):
    """The starting voltage of the filter's integrating node.

    For FORCE_TIME before the release the logic holds vctrl at the middle
    force level, which pulls the integrating node towards it through R and
    the force path, with (R + FORCE_R) x C1 as the time constant. The node
    starts that much further out, so that at the release C1 holds the charge
    that puts vctrl at vlock once C1 and the vctrl node share it."""
    tap = 0.5 * vdd
    r, c1, _ = filter_parts
    target = vlock + (vlock - tap) * node / c1
    tau = (r + model_fit.FORCE_R * rscale) * c1
    return tap + (target - tap) * math.exp(FORCE_TIME / tau)


def release_alignment(data, level, source_delay, voltages, frequencies, c1, node):
    """The ring's state at the release, from the run up to the counter's early div edge.

    When the ring stops for the release the force opens, and C1 and the vctrl
    node then share their charge through R within a few R x C2, before the
    ring restarts. The band's curve at the shared voltage gives the ring's
    frequency after the restart and so the divider period to come. Returns
    (shared voltage, divider period, early div edge, delay of the reference
    from its source to the PFD)."""
    t = data["time"]
    stops = measure.crossings(t, data["v(ring_reset)"], level, "rise")
    if not stops.size:
        raise BenchError("the ring never stopped for the release")
    restarts = measure.crossings(t, data["v(ring_reset)"], level, "fall")
    restarts = restarts[restarts > stops[-1]]
    divider = edges(data, "v(div)", level)
    if not restarts.size or not np.any(divider > restarts[0]):
        raise BenchError("no early div edge after the ring's restart")
    early = float(divider[divider > restarts[0]][0])

    ring_period = 1 / F_TARGET
    held = blockdecks.ring_mean(t, data["v(vctrl)"], stops[-1] - 0.6 * ring_period, ring_period)
    integrating = float(np.interp(stops[-1], t, data["v(xpll.xlf.zero)"]))
    shared = (c1 * integrating + node * held) / (c1 + node)
    if not voltages[0] <= shared <= voltages[-1]:
        raise BenchError(f"vctrl after the release, {shared:.4f} V, lies outside the band's curve")
    period = RATIO / (float(np.interp(shared, voltages, frequencies)) * 1e9)

    references = edges(data, "v(ref)", level)
    if not references.size:
        raise BenchError("no reference edge before the release")
    return shared, period, early, float(references[0]) - source_delay


def check_align(lead):
    """The first error aimed at, which must lie well inside the PFD's range."""
    if not abs(lead) <= ALIGN_LIMIT + 0.1e-9:
        raise BenchError(f"the first error would be {lead * 1e12:.1f} ps, beyond {ALIGN_LIMIT * 1e12:.0f} ps")
    return lead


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
# Loop run through ngspice's pipe mode
# ----------------------------------------------------------------------------
class LoopRun:
    """The loop deck in one ngspice session, stopped and stepped by the bench."""

    def __init__(self, folder, vdd, t_max, deck="loop.sp", saved=LOOP_VECTORS):
        self.folder = folder
        self.level = 0.5 * vdd
        self.t_max = t_max
        self.saved = saved
        self.session = SpiceSession(deck, folder, "loop_ready")
        self.time = 0.0
        self.pulse = self.pulse_values("vref")
        self.reference = self.pulse[2]

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None:
            self.session.kill()
        return False

    def pulse_values(self, source):
        """A pulse source's values, read at twelve digits."""
        text = self.session.command("set numdgt=12", f"print @{source}[pulse]")
        found = re.search(rf"@{source}\[pulse\]\s*=\s*\(([^)]*)\)", text)
        try:
            values = [float(value) for value in found.group(1).split()] if found else []
        except ValueError:
            values = []
        if len(values) != 7:
            raise BenchError(f"the pulse of {source} could not be read from the loop deck")
        return values

    def run_to(self, at, lock=False):
        """Resumes to `at`, or to an earlier lock where lock is True, and returns the vectors."""
        if at > self.t_max:
            raise BenchError(f"a stop at {at * 1e9:.1f} ns lies past the deck's end at {self.t_max * 1e9:.0f} ns")
        lines = ["delete all", f"stop when time > {at!r}"]
        if lock:
            lines.append(f"stop when v(lock) > {self.level!r}")
        self.session.command(*lines, "resume")
        data = self.vectors()
        self.time = float(data["time"][-1])
        if self.time < at and not (lock and data["v(lock)"][-1] > self.level):
            raise BenchError(f"the loop run stopped at {self.time * 1e9:.3f} ns, short of {at * 1e9:.3f} ns")
        return data

    def run_to_rise(self, name):
        """Resumes to the next rise of the vector `name` through half the supply, and returns the vectors."""
        self.session.command("delete all", f"stop when {name} < {self.level!r}", "resume",
                             "delete all", f"stop when {name} > {self.level!r}", "resume")
        data = self.vectors()
        if float(data["time"][-1]) >= self.t_max:
            raise BenchError(f"{name} did not rise before the deck's end")
        self.time = float(data["time"][-1])
        return data

    def vectors(self):
        self.session.command("set filetype=binary", f"write loop.raw {' '.join(self.saved)}")
        return measure.read_raw(self.folder / "loop.raw")

    def move_pulse(self, source, delay):
        """Gives a pulse source a new delay from the present time on, and returns its values."""
        pulse = self.pulse_values(source)
        pulse[2] = delay
        self.session.command(f"alter @{source}[pulse] = [ {' '.join(repr(value) for value in pulse)} ]")
        return pulse

    def move_reference(self, delay):
        """Gives the reference source's pulse a new delay from the present time on."""
        self.pulse, self.reference = self.move_pulse("vref", delay), delay

    def low_phase_after(self, at):
        """The first middle of a reference low phase at or after `at`."""
        cycles = math.ceil((at - self.reference - LOW_PHASE) * F_REF - 1e-9)
        return self.reference + cycles / F_REF + LOW_PHASE

    def cpu(self):
        return self.session.cpu_seconds()

    def close(self):
        self.session.close()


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


def loop_deck_params(t_max, max_step, preset):
    return {"tstop": f"{t_max * 1e12:.2f}p", "tmax": max_step, "preset": f"{preset:.5f}"}


def open_loop_run(corner, band, code, t_max, max_step, preset=None):
    """The loop deck under the logic, stopped where the deck hands over to the bench.

    preset is the starting voltage of the filter's integrating node, by
    default the middle force level."""
    folder = corner.folder("loop")
    build_logic(folder, band, code)
    preset = 0.5 * corner.vdd if preset is None else preset
    (folder / "loop.sp").write_text(render("loop.sp", loop_deck_params(t_max, max_step, preset)))
    return LoopRun(folder, corner.vdd, t_max)


def loop_step(corner_name, max_step=None):
    """The loop deck's largest time step: max_step when given, else the corner's own."""
    return max_step or LOOP_MAX_STEP.get(corner_name, MAX_STEP)


def run_timing(corner, t_max, max_step=None):
    """CPU seconds per simulated ns of the loop deck to t_max, at the corner's band and trim."""
    start, _, _ = loop_start(corner)
    with open_loop_run(corner, start.band, start.code, t_max, loop_step(corner.name, max_step)) as run:
        run.session.command("resume")
        data = run.vectors()
        cpu = run.cpu()
        run.close()
    measure.check_end(data, t_max)
    print(f"loop_cpu_s_per_ns = {cpu / (t_max * 1e9):.3f}")


def settle(run, level, locked, rate):
    """Stops every STEP_CYCLES reference cycles from the first window after
    the output gate opens until the settling checks pass, for at most
    SETTLE_STEPS steps after the first window. The limit is a count, so the
    verdict never hangs on the machine's speed; the run's CPU time is
    printed and recorded against its 30 minutes instead.

    rate is the run's CPU seconds per simulated ns so far. Returns
    (vectors, release, stop time, settling steps taken, the last step's rate)."""
    at = run.low_phase_after(locked + (GATE_CYCLES + LOCK_CYCLES) / F_REF)
    ahead = (STEP_CYCLES + AFTER_CYCLES) / F_REF
    steps = 0
    while True:
        cpu_before, time_before = run.cpu(), run.time
        data = run.run_to(at)
        rate = (run.cpu() - cpu_before) / ((run.time - time_before) * 1e9)
        release, _ = logic_events(data, level)
        times, errors = step_errors(data, release, level)
        misses, figures = settle_misses(data, level, times, errors)
        print(f"settling check at {at * 1e9:.1f} ns: " + ("; ".join(misses) if misses else "passed")
              + f" (slope reach {figures['lock_drift_ps']:.2f} ps, vctrl {figures['vctrl_spread_mv']:.3f} mV, "
              f"{rate:.2f} CPU s a ns)")
        if not misses:
            return data, release, at, steps, rate

        if steps >= SETTLE_STEPS or at + ahead > run.t_max:
            raise BenchError(f"the loop did not settle after {steps} settling steps of {STEP_CYCLES} reference "
                             f"cycles: " + "; ".join(misses))
        steps += 1
        at += STEP_CYCLES / F_REF


def run_loop(corner, max_step=None, form="split"):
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

    # pump, filter and the capacitance on vctrl
    pump = blockdecks.pump_currents(die, [code])[code]
    filter_parts = model_fit.filter_values(die.cells, die.header)
    node = blockdecks.vctrl_node(die, band, code, vlock, filter_parts[0])
    print_figures({
        "pump_up_ua": pump[0] * 1e6, "pump_dn_ua": pump[1] * 1e6, "pfd_reset_ps": pfd_reset * 1e12,
        "filter_r_kohm": filter_parts[0] / 1e3, "filter_c1_pf": filter_parts[1] * 1e12,
        "filter_c2_pf": filter_parts[2] * 1e12, "vctrl_node_pf": node["node_f"] * 1e12,
        "vctrl_node_rising_pf": node["node_rising_f"] * 1e12,
        "vctrl_node_falling_pf": node["node_falling_f"] * 1e12,
    })
    parts = (voltages, frequencies, kvco, pump, filter_parts, node["node_f"], pfd_reset)

    if form == "whole":
        print("loop_form = whole: the settling run, the step and its response run on transistors alone")
        closed_loop(corner, die, band, code, parts, loop_step(corner.name, max_step))
    else:
        # the settling run around the behavioural ring, then ten cycles on transistors
        states = settling.write_divider(corner.work / "divider_model")
        cwire = model_fit.spice_number(model_fit.header_params(die.header).get("cwire", "0"))
        ctune = node["node_f"] - filter_parts[2] - settling.route_load(die.top) * cwire
        model = settling.model_corner(die, voltages, [f * 1e9 for f in frequencies], ctune, states)
        print(f"loop_form = split: the settling run, the step and its response run with the ring, buffers, "
              f"dividers and clock gate as the band's tuning curve and an ideal divide by {RATIO} (behavioural), "
              f"the bias, PFD, pump and filter on transistors; ten reference cycles then run on transistors "
              f"alone from the settled vctrl")
        print_figures({"model_ctune_ff": ctune * 1e15})
        settled = closed_loop(corner, model, band, code, parts, max_step or MODEL_MAX_STEP, behavioural=True)
        cycles_spur = run_cycles(corner, die, band, code, parts, settled, loop_step(corner.name, max_step))
        print_figures({"spur_dbc": max(settled[3], cycles_spur)})
        print("spur_dbc is the larger of settling_spur_dbc and cycles_spur_dbc.")
    print(f"bench_cpu_min = {children_cpu() / 60:.2f}")


def closed_loop(corner, die, band, code, parts, max_step, behavioural=False):
    """The loop run under the logic to lock, settling steps, the phase step
    and the model comparison. With a behavioural ring, power is not read
    and the spur is taken from a ring on the tuning curve. Returns the
    settled vctrl and integrating node over the window before the step, the
    run's length and the behavioural run's spur."""
    voltages, frequencies, kvco, pump, filter_parts, node, pfd_reset = parts
    label = "behavioural ring" if behavioural else "transistors"
    vlock = ring.voltage_for(voltages, frequencies, F_TARGET / 1e9)

    # start near the lock point, and the first comparison aimed along the drift after the release
    level = 0.5 * corner.vdd
    rscale = model_fit.spice_number(model_fit.header_params(die.header).get("rscale", "1"))
    preset = start_preset(vlock, corner.vdd, filter_parts, node, rscale)
    with open_loop_run(die, band, code, LOOP_STOP, max_step, preset) as run:
        data = run.vectors()
        shared, period, early, delay = release_alignment(data, level, run.reference, voltages, frequencies,
                                                         filter_parts[1], node)
        offset = RATIO / period - F_TARGET
        gain = align_gain(kvco, pump, filter_parts, pfd_reset, offset)
        lead = check_align(ALIGN_STEP + gain * (period - 1 / F_REF))
        run.move_reference(early + period - lead - delay)
        print_figures({"start_preset_v": preset, "release_vctrl_v": shared, "release_offset_mhz": offset / 1e6,
                       "align_gain_cycles": gain, "align_error_ps": lead * 1e12})

        # loop run to lock
        run.time = float(data["time"][-1])
        rate = run.cpu() / (run.time * 1e9)
        data = run.run_to(LOGIC_STOP, lock=True)
        if not data["v(lock)"][-1] > level:
            raise BenchError(f"the logic never declared lock within {LOGIC_STOP * 1e9:.0f} ns")

        # settling steps, then the phase step and its response
        data, release, t_step, steps, rate = settle(run, level, run.time, rate)
        ring_edges = None
        if behavioural:
            ring_edges = settling.curve_edges(data["time"], data["v(vctrl)"], voltages,
                                              [f * 1e9 for f in frequencies], t_step - LOCK_WINDOW - 1 / F_REF,
                                              t_step)
        figures, times, errors = loop_figures(die, data, release, t_step, power=not behavioural,
                                              clock_edges=ring_edges)
        if behavioural:
            figures["settling_spur_dbc"] = figures.pop("spur_dbc")
        window = (data["time"] >= t_step - LOCK_WINDOW) & (data["time"] <= t_step)
        settled = (float(np.mean(data["v(vctrl)"][window])), float(np.mean(data["v(xpll.xlf.zero)"][window])))
        run.move_reference(run.reference + PHASE_STEP)
        # One cycle more than the comparison takes, because the last divider
        # edge of a lagging loop can fall past a stop on the reference grid.
        data = run.run_to(t_step + (AFTER_CYCLES + 1) / F_REF)
        run_cpu = run.cpu()
        run.close()

    t_end = float(data["time"][-1])
    release, locked = logic_events(data, level)
    dropped = lock_fall(data, level, t_step)
    after_times, after_errors, moved = step_response_of(data, release, level, t_step)
    write_errors(corner, *step_errors(data, release, level))
    print_figures({
        "release_ns": release * 1e9, "logic_lock_ns": locked * 1e9, "settle_steps": steps,
        "phase_step_at_ns": t_step * 1e9, "loop_stop_ns": t_end * 1e9,
    })
    print_figures(figures)
    print_figures({
        "phase_step_ps": moved * 1e12, "step_lock_held": float(dropped is None),
        "reset_pulse_ps": reset_pulse(data, level, t_step - LOCK_WINDOW, t_step) * 1e12,
    })
    if dropped is not None:
        print(f"The logic dropped lock at {dropped * 1e9:.3f} ns, {(dropped - t_step) * 1e9:.1f} ns after the "
              "phase step.")

    # first comparisons after the release
    pulse_start, pulse_end, net_width, change, kept = pump_pulse(data, level, release, filter_parts[0], node)
    _, _, next_width, _, next_kept = pump_pulse(data, level, pulse_end, filter_parts[0], node)
    icp = 0.5 * (pump[0] + pump[1])
    inside = (data["time"] >= pulse_start) & (data["time"] <= pulse_end)
    print_figures({
        "first_pulse_ns": pulse_start * 1e9, "first_pulse_net_ps": net_width * 1e12,
        "first_pulse_vctrl_mv": change * 1e3, "first_pulse_kept_mv": kept * 1e3,
        "first_pulse_ideal_mv": icp * net_width / node * 1e3,
        "first_pulse_hold_v": float(np.max(data["v(hold)"][inside])),
        "second_pulse_net_ps": next_width * 1e12, "second_pulse_kept_mv": next_kept * 1e3,
    })

    # model
    before = errors[-LOCK_CYCLES:]
    print_figures(model_figures(kvco, pump, filter_parts, node, pfd_reset, before, after_times, after_errors))
    write_response(corner, after_times, after_errors - np.mean(before),
                   model_response(kvco, pump, filter_parts, node, pfd_reset, after_times.size))
    if behavioural:
        print("settling_spur_dbc comes from the edges of a ring that follows the band's tuning curve at the "
              "settling run's vctrl, integrated on a 0.5 ps grid over the 20 reference cycles before the step.")
    print(f"lock_error_ps, static_offset_ps and the model figures come from the settling run "
          f"({label}); the model, built from this bench's ring, pump, filter and vctrl node runs, is compared "
          f"with that run's response to the reference's {PHASE_STEP * 1e12:.0f} ps step, less its mean error "
          f"over the {LOCK_CYCLES} reference cycles before the step.")
    print_figures({"loop_cpu_s_per_ns": run_cpu / (t_end * 1e9), "loop_run_cpu_min": run_cpu / 60})
    check_first_pulse(data, level, pulse_start, pulse_end, net_width, kept, pfd_reset)
    return settled + (t_end, figures.get("settling_spur_dbc"))


def cycles_misses(counts, errors, kvco, change):
    """Misses of the cycles run: a divider period that does not hold RATIO
    clock periods, a first error more than ALIGN_MISS from CYCLES_ERROR, a
    change of vctrl whose frequency step does not correct the first error
    on a ring of gain kvco (Hz/V), and a phase error that did not move
    towards zero."""
    counts, errors = np.asarray(counts), np.asarray(errors, dtype=float)
    if errors.size < 2 or counts.size < 1:
        return [f"{errors.size} phase errors and {counts.size} divider periods, too few to judge"]
    misses = []
    wrong = counts[counts != RATIO]
    if counts.size < errors.size - 1 or wrong.size:
        misses.append(f"{wrong.size} of {counts.size} divider periods hold {sorted(set(wrong.tolist()))} clock "
                      f"periods instead of {RATIO}")
    if not abs(errors[0] - CYCLES_ERROR) < ALIGN_MISS:
        misses.append(f"the first error is {errors[0] * 1e12:.1f} ps, not the {CYCLES_ERROR * 1e12:.0f} ps aimed at")
    if not errors[0] * kvco * change > 0:
        misses.append(f"vctrl moved {change * 1e3:.3f} mV, which does not correct a {errors[0] * 1e12:.1f} ps "
                      f"error on a ring of {kvco / 1e9:.3f} GHz/V")
    if not (errors[-1] - errors[0]) * errors[0] < 0:
        misses.append(f"the phase error went from {errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps")
    return misses


def period_gain(time, vctrl, divider):
    """Slope of each divider period's ring frequency against its mean vctrl,
    in Hz/V, and the span of those means in V."""
    divider = np.asarray(divider, dtype=float)
    if divider.size < 4:
        raise BenchError(f"{divider.size} divider edges, the ring's gain needs 4 or more")
    means, rates = [], []
    for start, end in zip(divider[:-1], divider[1:]):
        inside = (time > start) & (time < end)
        points = np.concatenate([[start], time[inside], [end]])
        values = np.interp(points, time, vctrl)
        means.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))) / (end - start))
        rates.append(RATIO / (end - start))
    means, rates = np.array(means), np.array(rates)
    span = float(np.ptp(means))
    if not span > 0:
        raise BenchError("vctrl held still over the divider periods, the ring's gain cannot be read")
    return float(np.polyfit(means, rates, 1)[0]), span


def cycles_ring_misses(offset, ratio, span):
    """Misses of the transistor ring in the cycles run: a frequency more than
    RING_OFFSET off the band's curve, too little movement of vctrl to
    read its gain, and a gain outside GAIN_RATIOS of the curve's."""
    misses = []
    if not abs(offset) <= RING_OFFSET:
        misses.append(f"the ring runs {offset * 100:.2f}% off the band's curve, over "
                      f"{RING_OFFSET * 100:.0f}%")
    if not span >= GAIN_SPAN_MIN:
        misses.append(f"vctrl spans {span * 1e3:.3f} mV over the divider periods, under "
                      f"{GAIN_SPAN_MIN * 1e3:.1f} mV, too little to read the ring's gain")
    elif not GAIN_RATIOS[0] <= ratio <= GAIN_RATIOS[1]:
        misses.append(f"the ring's gain in the loop is {ratio:.2f} times the band curve's")
    return misses


def run_cycles(corner, die, band, code, parts, settled, max_step):
    """CYCLES reference cycles of the transistor loop from the settled vctrl.

    The ring leaves reset at CYCLES_START, once the pump's bias has come up,
    with vctrl at the settling run's value. Its second divider period gives
    the ring's frequency, the reference is set CYCLES_ERROR ahead of the
    divider edge that follows, and hold falls half a reference period
    before the PFD leaves reset, a quarter period before that edge. Raises
    on any miss of cycles_misses or cycles_ring_misses, and returns
    cycles_spur_dbc."""
    voltages, frequencies, kvco, _, filter_parts, node, pfd_reset = parts
    vstart, zstart, settle_ns, _ = settled
    level = 0.5 * corner.vdd
    folder = die.folder("cycles")
    params = {"tstop": f"{CYCLES_STOP * 1e12:.2f}p", "tmax": max_step, "vstart": f"{vstart:.5f}",
              "zstart": f"{zstart:.5f}", "ring_start": f"{CYCLES_START * 1e12:.0f}p"}
    for prefix, value in (("b", band), ("t", code), ("l", RATIO // 2)):
        bits = blockdecks.bits_of(value)
        names = (4, 3, 2, 1, 0) if prefix != "l" else (3, 2, 1, 0)
        params |= {f"{prefix}{bit}": level_bit for bit, level_bit in zip(names, bits[-len(names):])}
    (folder / "loop_cycles.sp").write_text(render("loop_cycles.sp", params))

    with LoopRun(folder, corner.vdd, CYCLES_STOP, deck="loop_cycles.sp", saved=CYCLE_VECTORS) as run:
        # Aimed from the first divider period after the reset, the first
        # error at ss came 43 ps late, so the second period is taken.
        data = run.vectors()
        early = float(edges(data, "v(div)", level)[-1])
        previous = float(edges(run.run_to_rise("v(div)"), "v(div)", level)[-1])
        data = run.run_to_rise("v(div)")
        t = data["time"]
        second = float(edges(data, "v(div)", level)[-1])
        period = second - previous
        held = blockdecks.ring_mean(t, data["v(vctrl)"], second - 0.6 / F_TARGET, 1 / F_TARGET)
        offset = RATIO / period / (float(np.interp(held, voltages, frequencies)) * 1e9) - 1
        references = edges(data, "v(ref)", level)
        if not references.size:
            raise BenchError("no reference edge in the cycles run before the alignment")
        delay = float(references[0]) - run.reference
        target = second + period
        if target - CYCLES_ERROR - delay < second + 0.5 / F_REF:
            target += period
        run.move_reference(target - CYCLES_ERROR - delay)
        release = target - 0.25 * period
        run.move_pulse("vhold", release - 0.5 / F_REF)
        run.move_pulse("vprst", release)
        data = run.run_to(target + (CYCLES + 0.5) / F_REF)
        run_cpu = run.cpu()
        run.close()

    t = data["time"]
    reference = edges(data, "v(ref)", level)
    reference = reference[reference > release]
    # The divider lags, so the edge before the release is kept for the first reference edge's pairing.
    divider = edges(data, "v(div)", level)
    divider = divider[divider > early - 0.5 / F_REF]
    times, errors = measure.phase_errors(reference, divider)
    if times.size < CYCLES:
        raise BenchError(f"{times.size} phase errors in the cycles run, the checks need {CYCLES}")
    times, errors = times[:CYCLES], errors[:CYCLES]
    window = divider[(divider >= times[0] - 0.5 / F_REF) & (divider <= times[-1] + 0.5 / F_REF)]
    counts = measure.edges_per_period(window, edges(data, "v(clk_out)", level))
    first = blockdecks.ring_mean(t, data["v(vctrl)"], times[0] - 0.6 / F_TARGET, 1 / F_TARGET)
    last = blockdecks.ring_mean(t, data["v(vctrl)"], times[-1] - 0.6 / F_TARGET, 1 / F_TARGET)
    power = measure.mean_power_mw(t, data["i(vdd)"], corner.vdd, times[0], times[-1])
    pulse_start, pulse_end, net_width, _, kept = pump_pulse(data, level, release, filter_parts[0], node)
    gain, span = period_gain(t, data["v(vctrl)"], window)
    spur = measure.spur_dbc(edges(data, "v(clk_out)", level), F_REF, times[1], times[-1], degree=3)
    print_figures({
        "cycles_ring_offset_pct": offset * 100, "cycles_kvco_ghz_per_v": gain / 1e9,
        "cycles_kvco_ratio": gain / kvco, "cycles_vctrl_span_mv": span * 1e3, "cycles_spur_dbc": spur,
        "cycles_first_pulse_net_ps": net_width * 1e12, "cycles_first_pulse_kept_mv": kept * 1e3,
        "cycles_first_error_ps": errors[0] * 1e12, "cycles_last_error_ps": errors[-1] * 1e12,
        "cycles_vctrl_change_mv": (last - first) * 1e3, "cycles_divider_periods": counts.size,
        "cycles_wrong_counts": int(np.count_nonzero(counts != RATIO)),
        "power_mw": power,
        "cycles_cpu_s_per_ns": run_cpu / (float(t[-1]) * 1e9), "cycles_run_cpu_min": run_cpu / 60,
        "whole_run_projection_min": run_cpu / float(t[-1]) * settle_ns / 60,
    })
    print(f"power_mw and the cycles figures come from {CYCLES} reference cycles of the whole loop on transistors, "
          f"started at the settling run's vctrl {vstart:.4f} V with the divider {CYCLES_ERROR * 1e12:.0f} ps behind "
          "the reference. cycles_ring_offset_pct is the ring's frequency in the divider period before the PFD "
          "leaves reset against the band's curve, and cycles_kvco_ghz_per_v the slope of each divider period's "
          "frequency against its mean vctrl. cycles_spur_dbc is read over cycles 2 to 10 against a cubic fit of "
          "the edges, which takes off the loop's correction. whole_run_projection_min is that run's CPU time per "
          "simulated ns times the length of the settling run.")

    misses = cycles_misses(counts, errors, kvco, last - first)
    misses += cycles_ring_misses(offset, gain / kvco, span)
    if misses:
        raise BenchError("the cycles run: " + "; ".join(misses))
    check_first_pulse(data, level, pulse_start, pulse_end, net_width, kept, pfd_reset)
    return spur


def model_response(kvco, pump, filter_parts, node, reset, cycles, step=-PHASE_STEP):
    """The model's errors for the plot, from lock and less its own offset."""
    loop, mismatch = bench_loop(kvco, pump, filter_parts, node)
    return locked_step_response(loop, F_REF, reset, step, cycles, mismatch=mismatch)[1]


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def write_curve(corner, band, voltages, frequencies):
    lines = ["vctrl_v freq_ghz"] + [f"{v:.4f} {f:.5f}" for v, f in zip(voltages, frequencies)]
    (corner.work / f"tuning_band{band}.txt").write_text("\n".join(lines) + "\n")


def write_errors(corner, times, errors):
    lines = ["time_ns error_ps"] + [f"{t * 1e9:.4f} {e * 1e12:.3f}" for t, e in zip(times, errors)]
    (corner.work / "phase_error.txt").write_text("\n".join(lines) + "\n")


def write_response(corner, times, measured, model):
    lines = ["time_ns measured_ps model_ps"] + [
        f"{t * 1e9:.4f} {m * 1e12:.3f} {e * 1e12:.3f}" for t, m, e in zip(times, measured, model)]
    (corner.work / "step_response.txt").write_text("\n".join(lines) + "\n")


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
    if corner.name == model_fit.TYPICAL_CORNER and not model_fit.at_locked_corner(corner.header, corner.name):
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
    with open_loop_run(corner, 16, 16, t_stop, corner.max_step) as run:
        data = run.vectors()
        run.close()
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
    parser.add_argument("--form", choices=["split", "whole"], default="split",
                        help="loop run as the settling run and ten transistor cycles, or whole on transistors")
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
            run_timing(corner, (args.stop_ns or TIMING_STOP * 1e9) * 1e-9, max_step=args.max_step)
        else:
            run_loop(corner, max_step=args.max_step, form=args.form)
    except (BenchError, measure.MeasureError, ModelError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
