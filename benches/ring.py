# ============================================================================
# ring.py  Ring oscillator runs, band search and band table
# ============================================================================

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
from bench_common import WORKERS, BenchError, band_params, bits, render, run_deck

F_TARGET = 4.0e9
WINDOW_LOW, WINDOW_HIGH = 0.20, 0.45
TUNE_POINTS = 6
TUNE_STOP = 8e-9
BANDS = 32

# ----------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------
LAG_WANTED = 0.125
LAG_UNWANTED = 0.375
LAG_MARGIN = 0.05
MODE_BANDS = (0, 16, 31)
MODE_STOP = 8e-9
MODE_FROM = 5e-9

# ----------------------------------------------------------------------------
# Stepped runs
# ----------------------------------------------------------------------------
# A band step starts with a reset pulse, so every band is also started from
# ring_reset. The band settle covers the pulse, the restart and the tail
# mirrors' recovery from the charge shared at the band switches.
SWEEP_DECK = "vco_sweep.sp"
SWEEP_STEP = "4p"
RETRY_STEP = "2p"

# Every stepped and mode run at ff stopped at 4 ps with a time step too small
# and ran again at 2 ps (doc/notes/vco-sweep-time-step-ff.md), so ff starts
# at 2 ps and saves the failed part.
START_STEP = {"ff": RETRY_STEP}

SWEEP_START = 3.0e-9
RESET_PULSE = 0.15e-9
BAND_SETTLE = 0.7e-9
VCTRL_SETTLE = 0.25e-9

# A window of 1.125 periods holds a whole period in one of the eight phase
# sequences. The lower bands, which fall to 2 GHz at 0.55 V, get more.
MEASURE = 0.5e-9
MEASURE_LOW = 0.65e-9
LOW_BANDS = 8
EDGE = 20e-12
VCTRL_TOLERANCE = 3e-3
PHASES = ["ph0", "ph1", "ph2", "ph3"]

# A step whose window holds no full period is run again in a run of its
# own, with a window of 1.5 periods of the crossings that it did hold, and
# at least 1.5 times its last window. A ring with no crossings at all fails.
# The window is rounded up to 50 ps like every settling time, because
# steps.spice prints times to 0.1 ps and a stop time off that grid ends the
# run short of the stop time that the bench checks.
WINDOW_TRIES = 3
WINDOW_PERIODS = 1.5
WINDOW_GROWTH = 1.5
WINDOW_GRID = 50e-12
WINDOW_LONGEST = 2.5e-9
PHASE_EVENTS = 8

_tables = {}


def measure_length(band):
    return MEASURE_LOW if band < LOW_BANDS else MEASURE


@dataclass
class Step:
    band: int
    vctrl: float
    start: float
    settle: float
    length: float = None

    def __post_init__(self):
        if self.length is None:
            self.length = measure_length(self.band)

    @property
    def window(self):
        return self.start + self.settle, self.start + self.settle + self.length


def table_voltages(vdd):
    return sorted([WINDOW_LOW, 0.40 * vdd, 0.50 * vdd, 0.60 * vdd, WINDOW_HIGH])


def plan(points, lengths=None):
    """Steps for (band, vctrl) points in run order, from the run's start,
    each with its window length or the band's own."""
    if lengths is None:
        lengths = [measure_length(band) for band, _ in points]
    if len(lengths) != len(points):
        raise BenchError(f"{len(lengths)} window lengths for {len(points)} points")
    steps = []
    time = 0.0
    for index, ((band, vctrl), length) in enumerate(zip(points, lengths)):
        if index == 0:
            settle = SWEEP_START
        elif band != points[index - 1][0]:
            settle = BAND_SETTLE
        else:
            settle = VCTRL_SETTLE
        step = Step(band, vctrl, time, settle, length)
        steps.append(step)
        time = step.window[1]
    return steps


def snake(bands, voltages, reverse_first=False):
    """Every voltage at every band, each band's voltages in the opposite
    order to the band before, so the control voltage does not jump."""
    points = []
    for index, band in enumerate(bands):
        order = voltages if (index + reverse_first) % 2 == 0 else list(reversed(voltages))
        points += [(band, voltage) for voltage in order]
    return points


def pwl(name, nodes, levels, times, t_stop):
    """A PWL source holding each level from its time, with EDGE transitions."""
    pairs = [(0.0, levels[0])]
    for time, level, before in zip(times[1:], levels[1:], levels[:-1]):
        if level != before:
            pairs += [(time, before), (time + EDGE, level)]
    pairs.append((t_stop, levels[-1]))
    lines = [f"{name} {nodes} PWL("]
    lines += [f"+ {time * 1e9:.4f}n {level:.5f}" for time, level in pairs]
    lines.append("+ )")
    return "\n".join(lines)


def steps_text(steps, vdd, t_stop, max_step=SWEEP_STEP):
    times = [step.start for step in steps]
    parts = [pwl("Vtune", "vsrc 0", [step.vctrl for step in steps], times, t_stop)]
    for position, name in enumerate(["b4in", "b3in", "b2in", "b1in", "b0in"]):
        levels = [vdd * (1 - bits(step.band, 5)[position]) for step in steps]
        parts.append(pwl(f"V{name[:2]}", f"{name} 0", levels, times, t_stop))

    # ring_reset is held while rstin is low, at the start and for a pulse at
    # every band change.
    pairs = [(0.0, 0.0), (0.3e-9, 0.0), (0.3e-9 + EDGE, vdd)]
    for step, before in zip(steps[1:], steps[:-1]):
        if step.band != before.band:
            pairs += [(step.start, vdd), (step.start + EDGE, 0.0),
                      (step.start + RESET_PULSE, 0.0), (step.start + RESET_PULSE + EDGE, vdd)]
    pairs.append((t_stop, vdd))
    lines = ["Vrst rstin 0 PWL("] + [f"+ {t * 1e9:.4f}n {v:.5f}" for t, v in pairs] + ["+ )"]
    parts.append("\n".join(lines))
    parts.append(f".tran 1p {t_stop * 1e9:.4f}n 0 {max_step} uic")
    return "\n".join(parts) + "\n"


# ----------------------------------------------------------------------------
# Measurement of one window
# ----------------------------------------------------------------------------
def window_figures(data, t_from, t_to):
    """(frequency in Hz, stage-1 lag in cycles) inside the window.

    Each of the eight phase crossings (four stages, rising and falling) is
    its own sequence of full periods, so a window of little more than one
    period still holds a whole period in some sequence. The frequency is 0
    and the lag None when no sequence holds two crossings."""
    time = data["time"]
    if t_from < time[0] or t_to > time[-1] * (1 + 1e-9):
        raise BenchError(f"window {t_from:g} to {t_to:g} s lies outside the run")
    periods, span = 0, 0.0
    for phase in PHASES:
        wave = measure.differential(data, f"{phase}p", f"{phase}n")
        for edge in ("rise", "fall"):
            found = measure.crossings(time, wave, 0.0, edge)
            found = found[(found >= t_from) & (found <= t_to)]
            if found.size >= 2:
                periods += found.size - 1
                span += found[-1] - found[0]
    if periods == 0:
        return 0.0, None
    frequency = float(periods / span)

    first = measure.crossings(time, measure.differential(data, "ph0p", "ph0n"), 0.0, "rise")
    second = measure.crossings(time, measure.differential(data, "ph1p", "ph1n"), 0.0, "rise")
    lags = []
    for edge in first[(first >= t_from) & (first <= t_to)]:
        later = second[second > edge]
        if later.size:
            lags.append((later[0] - edge) * frequency)
    return frequency, (float(np.mean(lags)) if lags else None)


def check_mode(lag, where):
    """Raise unless the stage-1 lag is the wanted mode's 0.125 cycle."""
    if lag is None:
        raise BenchError(f"{where}: no stage-1 lag, the ring did not run")
    if abs(lag - LAG_WANTED) > LAG_MARGIN:
        raise BenchError(
            f"{where}: stage-1 lag {lag:.3f} cycle, the wanted mode has {LAG_WANTED} "
            f"(margin {LAG_MARGIN})"
        )


def period_seen(data, t_from, t_to):
    """Period in s from the crossings of all eight phase sequences inside
    the window, which fall an eighth of a period apart, or None when the
    window holds fewer than two."""
    time = data["time"]
    found = []
    for phase in PHASES:
        wave = measure.differential(data, f"{phase}p", f"{phase}n")
        for edge in ("rise", "fall"):
            times = measure.crossings(time, wave, 0.0, edge)
            found += list(times[(times >= t_from) & (times <= t_to)])
    if len(found) < 2:
        return None
    found.sort()
    return PHASE_EVENTS * (found[-1] - found[0]) / (len(found) - 1)


def where(step):
    return f"band {step.band} at {step.vctrl:.3f} V"


def step_figure(data, step):
    """(frequency in Hz, period seen in s) of one step. The frequency is
    checked for the wanted mode, and is 0 when the window holds no full
    period, with the period seen from its crossings or None."""
    t_from, t_to = step.window
    mask = (data["time"] >= t_from) & (data["time"] <= t_to)
    level = float(np.mean(np.asarray(data["v(vctrl)"])[mask]))
    if abs(level - step.vctrl) > VCTRL_TOLERANCE:
        raise BenchError(f"{where(step)}: vctrl sat at {level:.4f} V")
    frequency, lag = window_figures(data, t_from, t_to)
    if frequency == 0.0:
        return 0.0, period_seen(data, t_from, t_to)
    check_mode(lag, where(step))
    return frequency, 1.0 / frequency


def longer_window(step, period):
    """Window for a step that held no full period, or a BenchError when the
    ring did not run or the window would pass its longest."""
    if period is None:
        raise BenchError(f"{where(step)}: no full period in the window, the ring did not run")
    length = max(WINDOW_GROWTH * step.length, WINDOW_PERIODS * period)
    length = WINDOW_GRID * math.ceil(length / WINDOW_GRID - 1e-6)
    if length > WINDOW_LONGEST:
        raise BenchError(
            f"{where(step)}: no full period in the window, the {period * 1e9:.3f} ns seen "
            f"needs a window over {WINDOW_LONGEST * 1e9:g} ns"
        )
    return length


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def step_sizes(corner_name):
    """Largest time steps to try in turn, the corner's first."""
    first = START_STEP.get(corner_name, SWEEP_STEP)
    return (first,) if first == RETRY_STEP else (first, RETRY_STEP)


def stepped_run(corner, name, steps):
    """Data of one stepped run.

    A run at 4 ps can stop with a time step too small, in the bias or at
    vctrl, at a moment no smaller step limit avoids. Such a run is repeated
    once at 2 ps, the step of the separate ring runs and the first at ff."""
    t_stop = steps[-1].window[1] + 0.05e-9
    folder = corner.folder(name)
    (folder / SWEEP_DECK).write_text(render(SWEEP_DECK, {}))
    for max_step in step_sizes(corner.name):
        (folder / "steps.spice").write_text(steps_text(steps, corner.vdd, t_stop, max_step))
        try:
            measure.run_ngspice(SWEEP_DECK, folder, t_stop=t_stop, outputs=["sweep.dat"])
            break
        except measure.MeasureError as error:
            log = (folder / f"{SWEEP_DECK}.log").read_text(errors="replace")
            if max_step == RETRY_STEP or "timestep too small" not in log.lower():
                raise error
    return measure.read_wrdata(folder / "sweep.dat")


def run_sweep(corner, name, points):
    """Frequencies in Hz of the (band, vctrl) points, in one stepped run and
    at most two more runs of the steps whose windows held no full period."""
    frequencies = [None] * len(points)
    lengths = [measure_length(band) for band, _ in points]
    waiting = list(range(len(points)))
    for attempt in range(WINDOW_TRIES):
        steps = plan([points[index] for index in waiting], [lengths[index] for index in waiting])
        data = stepped_run(corner, name if attempt == 0 else f"{name}_longer{attempt}", steps)
        missed = []
        for index, step in zip(waiting, steps):
            frequency, period = step_figure(data, step)
            if frequency > 0.0:
                frequencies[index] = frequency
                continue
            if attempt == WINDOW_TRIES - 1:
                raise BenchError(f"{where(step)}: no full period in the window after {WINDOW_TRIES} runs")
            lengths[index] = longer_window(step, period)
            missed.append(index)
        waiting = missed
        if not waiting:
            break
    return frequencies


def parallel(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


def chunks(items, count):
    size = -(-len(items) // count)
    return [items[index:index + size] for index in range(0, len(items), size)]


def ring_frequency(corner, band, vtune):
    """One separate vco_tune.sp run, frequency in GHz."""
    params = band_params(band) | {"vtune": f"{vtune:.4f}"}
    _, log = run_deck(corner, f"tune_b{band}_v{vtune:.3f}", "vco_tune.sp", params)
    if measure.figure(log, "tend_s") < TUNE_STOP * (1 - 1e-6):
        raise BenchError(f"ring run at band {band}, {vtune} V stopped early")
    check_mode(measure.figure(log, "ph1_lag"), f"band {band} at {vtune:.3f} V")
    return measure.figure(log, "freq_ghz")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def band_curves(corner, name, bands, reverse_first=False):
    """{band: frequencies in Hz at the table voltages} from one stepped run."""
    voltages = table_voltages(corner.vdd)
    points = snake(bands, voltages, reverse_first)
    frequencies = dict(zip(points, run_sweep(corner, name, points)))
    return {band: [frequencies[band, voltage] for voltage in voltages] for band in bands}


def ring_table(corner):
    """(vctrl_v, freq_hz[32][n]) of the model's parameter table."""
    key = str(corner.work)
    if key in _tables:
        return _tables[key]
    voltages = table_voltages(corner.vdd)
    groups = chunks(list(range(BANDS)), WORKERS)
    curves = {}
    for result in parallel([(band_curves, corner, f"table{index}", group) for index, group in enumerate(groups)]):
        curves |= result
    table = [curves[band] for band in range(BANDS)]

    lines = ["# generated by benches/ring.py ring_table from stepped vco_sweep.sp runs",
             "band " + " ".join(f"f_at_{voltage:.4f}V_ghz" for voltage in voltages)]
    lines += [f"{band} " + " ".join(f"{f / 1e9:.4f}" for f in row) for band, row in enumerate(table)]
    (corner.work / "bands.txt").write_text("\n".join(lines) + "\n")
    _tables[key] = (voltages, table)
    return voltages, table


def band_rows(voltages, table):
    """(band, f at 0.20 V, f at 0.45 V) in GHz, each band with its own row."""
    low, high = voltages.index(WINDOW_LOW), voltages.index(WINDOW_HIGH)
    return [(band, row[low] / 1e9, row[high] / 1e9) for band, row in enumerate(table)]


def band_table(corner):
    return band_rows(*ring_table(corner))


# ----------------------------------------------------------------------------
# Band search and tuning curve
# ----------------------------------------------------------------------------
def pick_band(frequencies_ghz, target_ghz):
    """The sequencer's walk: up until the frequency passes the target, then
    the nearer of the last two bands."""
    for band, frequency in enumerate(frequencies_ghz):
        if frequency >= target_ghz:
            if band > 0 and abs(frequencies_ghz[band - 1] - target_ghz) < abs(frequency - target_ghz):
                return band - 1
            return band
    raise BenchError("no band reaches the target at the middle force level")


def search_band(corner):
    """Band for the target at the middle force level, from one stepped run."""
    middle = 0.5 * corner.vdd
    frequencies = run_sweep(corner, "search", [(band, middle) for band in range(BANDS)])
    return pick_band([frequency / 1e9 for frequency in frequencies], F_TARGET / 1e9)


def tuning_curve(corner, band):
    step = (WINDOW_HIGH - WINDOW_LOW) / (TUNE_POINTS - 1)
    voltages = [WINDOW_LOW + index * step for index in range(TUNE_POINTS)]
    frequencies = run_sweep(corner, f"curve_b{band}", [(band, voltage) for voltage in voltages])
    return voltages, [frequency / 1e9 for frequency in frequencies]


def voltage_for(voltages, frequencies, target_ghz):
    """Control voltage for the target by linear interpolation of the curve."""
    for index in range(len(voltages) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if min(low, high) <= target_ghz <= max(low, high) and high != low:
            share = (target_ghz - low) / (high - low)
            return voltages[index] + share * (voltages[index + 1] - voltages[index])
    raise BenchError(f"{target_ghz} GHz lies outside the band's curve {frequencies}")


# ----------------------------------------------------------------------------
# Unwanted mode
# ----------------------------------------------------------------------------
def mode_outcome(frequency, lag, wanted_hz):
    """(ratio, outcome) of a run started in the unwanted mode's pattern."""
    if frequency == 0.0 or lag is None:
        return 0.0, "stopped"
    if abs(lag - LAG_UNWANTED) <= LAG_MARGIN:
        return frequency / wanted_hz, "unwanted"
    if abs(lag - LAG_WANTED) <= LAG_MARGIN:
        return 0.0, "wanted"
    raise BenchError(f"mode run ended at lag {lag:.3f} cycle, neither mode")


def mode_run(corner, band, vtune):
    """(frequency, lag) at the end of a run started in the unwanted pattern,
    repeated at 2 ps like run_sweep when it stops with a time step too small.

    At ff with the compensated bias, KLU stopped band 31 at its first time
    point at 2 ps while Sparse ran through, so a run that stops at 2 ps is
    repeated once more under Sparse."""
    tries = [(max_step, 0) for max_step in step_sizes(corner.name)] + [(RETRY_STEP, 1)]
    for max_step, sparse in tries:
        params = band_params(band) | {"vtune": f"{vtune:.4f}", "tmax": max_step, "sparse": sparse}
        try:
            folder, log = run_deck(corner, f"mode_b{band}", "vco_mode.sp", params,
                                   t_stop=MODE_STOP, outputs=["mode.dat"])
            break
        except measure.MeasureError as error:
            log = corner.work / f"mode_b{band}" / "vco_mode.sp.log"
            if sparse or "timestep too small" not in log.read_text(errors="replace").lower():
                raise error
    if sparse and ("Using SPARSE" not in log or "Using KLU" in log):
        raise BenchError(f"mode run of band {band} did not run under Sparse alone")
    return window_figures(measure.read_wrdata(folder / "mode.dat"), MODE_FROM, MODE_STOP)


def unwanted_ratios(corner):
    """(bands, f_unwanted / f_wanted) at 0.5 vdd, 0 where the ring stops or
    falls back into the wanted mode. The outcomes go to modes.txt."""
    middle = 0.5 * corner.vdd
    key = str(corner.work)
    if key in _tables:
        voltages, table = _tables[key]
        wanted = [table[band][voltages.index(middle)] for band in MODE_BANDS]
    else:
        wanted = run_sweep(corner, "mode_wanted", [(band, middle) for band in MODE_BANDS])
    runs = parallel([(mode_run, corner, band, middle) for band in MODE_BANDS])

    ratios, lines = [], ["# generated by benches/ring.py unwanted_ratios from vco_mode.sp runs",
                         "band wanted_ghz run_ghz lag outcome ratio"]
    for band, reference, (frequency, lag) in zip(MODE_BANDS, wanted, runs):
        ratio, outcome = mode_outcome(frequency, lag, reference)
        ratios.append(ratio)
        lag_text = "none" if lag is None else f"{lag:.3f}"
        lines.append(f"{band} {reference / 1e9:.4f} {frequency / 1e9:.4f} {lag_text} {outcome} {ratio:.4f}")
    (corner.work / "modes.txt").write_text("\n".join(lines) + "\n")
    return list(MODE_BANDS), ratios


# ----------------------------------------------------------------------------
# Table at the middle force level
# ----------------------------------------------------------------------------
def middle_table(bands_text, corner_name, vdd):
    """f(band) at 0.5 vdd from a bands.txt that ring_table wrote."""
    lines = [line.split() for line in bands_text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0][0] != "band":
        raise BenchError("bands.txt has no header line")
    try:
        voltages = [float(name.split("_")[2].rstrip("V")) for name in lines[0][1:]]
    except (IndexError, ValueError):
        raise BenchError(f"bands.txt header {' '.join(lines[0])!r} is not f_at_<vctrl>V_ghz") from None
    matches = [index for index, voltage in enumerate(voltages) if abs(voltage - 0.5 * vdd) < 5e-5]
    if len(matches) != 1:
        raise BenchError(f"bands.txt holds no column at 0.5 vdd = {0.5 * vdd:.4f} V")
    rows = lines[1:]
    if [int(row[0]) for row in rows] != list(range(BANDS)):
        raise BenchError("bands.txt does not hold bands 0 to 31 in order")
    out = [f"# generated by benches/ring.py middle (make band-table) from the bands.txt of a ring_table run at "
           f"{corner_name}",
           f"# figures of stepped vco_sweep.sp runs, vctrl = 0.5 vdd = {0.5 * vdd:.4f} V",
           "band f_ghz"]
    out += [f"{row[0]} {float(row[1 + matches[0]]):.4f}" for row in rows]
    return "\n".join(out) + "\n"


def main(argv):
    """python3 benches/ring.py middle CORNER VDD BANDS_TXT"""
    if len(argv) != 4 or argv[0] != "middle":
        raise SystemExit("usage: ring.py middle CORNER VDD BANDS_TXT")
    sys.stdout.write(middle_table(Path(argv[3]).read_text(), argv[1], float(argv[2])))


if __name__ == "__main__":
    main(sys.argv[1:])
