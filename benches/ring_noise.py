#!/usr/bin/env python3
# ============================================================================
# ring_noise.py  Ring impulse sensitivity, noise sources and power
# ============================================================================

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
import ring  # noqa: E402
import rundir  # noqa: E402
from bench_common import WORKERS, BenchError, Corner, band_params, children_cpu, render  # noqa: E402
from measure import MeasureError  # noqa: E402

NODES = ["ph0p", "ph0n", "ph1p", "ph1n", "ph2p", "ph2n", "ph3p", "ph3n"]
STAGES = ["ph0", "ph1", "ph2", "ph3"]
KINDS = 2 * len(STAGES)
ISF_DECK = "ring_isf.sp"
NOISE_DECK = "ring_noise.sp"

# ----------------------------------------------------------------------------
# Charge kicks
# ----------------------------------------------------------------------------
# A kick is a trapezoid of current of 1.5 ps area. 100 aC is 0.5 to 0.9% of
# a node's charge swing over the corners, and twice that moves the phase by
# twice as much within 0.5% of the largest shift (doc/notes/ring-noise-corners.md).
KICKS_PER_NODE = 20
KICK_CHARGE = 100e-18
KICK_RISE = 0.5e-12
KICK_FLAT = 1.0e-12
LINEARITY_NODE = "ph0p"
LINEARITY_FACTOR = 2.0
LINEARITY_TARGETS = (0, 5, 10, 15)
LINEARITY_TOLERANCE = 0.05

# At ff a kicked ring rings down to within 2 fs of its new phase only after
# 1.5 cycles (doc/notes/ring-isf-settling.md), so each kick's shift is read
# from the crossings from 1.5 cycles after it to the next kick. A kick waits
# at least 1.8 cycles and then for its phase, so a node's kicks, 0.05 cycle
# apart in phase, follow each other after 2.05 cycles. Shorter windows of two
# or three crossings did not show a slowly settling ring.
KICK_SETTLE = 1.5
KICK_SPACING = 1.8
PLAN_SLACK = 0.02
SETTLE_TOLERANCE = 3e-15
SETTLE_SHARE = 0.02
MAX_PHASE_GAP = 0.1

# ----------------------------------------------------------------------------
# Run timing
# ----------------------------------------------------------------------------
# The ring starts at the reset release at 0.3 ns. Its phase then settles
# with a time constant near 0.4 ns at ss and lies on a fixed grid within
# 1 fs from 3.5 ns on (doc/notes/ring-isf-lead-in.md). The lead-in holds two
# unkicked cycles for the grid, the bias points and the core power. The
# shorter run before it only places the kicks. 150 steps a cycle move the
# jitter at tt by 0.9% from 200 steps, and 100 steps by 2.6%
# (doc/notes/ring-noise-cost.md).
STEPS_PER_CYCLE = 150
PRE_STEP = 1.25e-12
PRE_STOP = 2.3e-9
PRE_FIT_FROM = 1.6e-9
SAVE_FROM = 3.3e-9
LEAD_FROM = 3.5e-9
LEAD_CYCLES = 2.2
TAIL_CYCLES = 2.0
LEAD_TOLERANCE = 3e-15

# ----------------------------------------------------------------------------
# Noise runs
# ----------------------------------------------------------------------------
# The white level of a node moves by a factor of ten over a cycle. 8 bias
# points move the jitter at tt by 0.1% from 12, while 6 move it by 4.5%.
BIAS_POINTS = 8
NOISE_FROM = 1e3
NOISE_TO = 100e6
NOISE_PER_DECADE = 2
CAP_FREQUENCY = 1e9
FIT_TOLERANCE = 0.1

# KLU gives wrong .noise results, and the same capacitances as Sparse at a
# third less CPU. At ff with twice the wire loads KLU found no operating
# point at one bias point where Sparse converged, so a capacitance run that
# fails under KLU is made again under Sparse.
NOISE_SOLVER = "sparse"
CAP_SOLVER = "klu"
CAP_FALLBACK = "sparse"

# ----------------------------------------------------------------------------
# Sensitivity runs
# ----------------------------------------------------------------------------
# The ring's frequency against vbn, vctrl and the supply at the lock point,
# with vbn held by an ideal source at its mean in the placing run and vctrl
# by one at the lock point. At tt a step of 1 mV on vbn moves the ring by 0.7%, and the slopes of
# the two signs differ by 0.8%. Two cycles after a step the frequency lies
# within 0.15% of the step's move of its value four cycles later, and three
# cycles of crossings fit a grid within 1.2 fs
# (doc/notes/noise-sensitivity-runs.md). The three supplies step together
# in the same run, after vbn and vctrl (doc/notes/blocks-bench-cost-cuts.md).
STEP_SIZES = {"vbn": 1e-3, "vctrl": 5e-3, "vdd": 1e-3}
STEP_SETTLE = 2.0
STEP_CYCLES = 3.0
STEP_RAMP = 10e-12
STEP_LINEARITY = 0.05
STEPPED = [("base", 0, 0, 0), ("vbn+", 1, 0, 0), ("vbn-", -1, 0, 0), ("vctrl+", 0, 1, 0), ("vctrl-", 0, -1, 0),
           ("vdd+", 0, 0, 1), ("vdd-", 0, 0, -1)]
SUPPLIES = [("Vddv", "vddv"), ("Vddb", "vddb"), ("Vddl", "vddl")]

# At ss, 0.665 V and -40 C the crossings of a settled ring scatter 3 to 4 fs
# about their grid at 150 steps a cycle and below 1.2 fs at 300, from two to
# nine cycles after a step (doc/notes/noise-step-settling.md). A run whose
# window fails its grid check is made again with twice the settling and half
# the step, so either cause is mended, and a run that passes first is the
# only run.
STEP_TRIES = 3

# The kick run's lead-in at ss, 0.665 V and -40 C scatters 3.5 fs at 150
# steps a cycle. Its one retry at 300 steps doubles the kick run's CPU.
KICK_TRIES = 2

# ----------------------------------------------------------------------------
# Jitter cross-check
# ----------------------------------------------------------------------------
JITTER_CYCLES = 400
JITTER_HOLD_STEPS = 2
JITTER_LAGS = 8
JITTER_PARTS = 4
JITTER_OFFSET = 1e6
JITTER_FLOOR = 2e-15


@dataclass
class RingNoise:
    f_osc_hz: float
    nodes: list
    power_w: float
    lines: list
    vbn_v: float
    sensitivities: dict


@dataclass
class RingMeasure:
    f_osc_hz: float
    records: list
    power_w: float
    lines: list
    steps: object


@dataclass(frozen=True)
class Window:
    label: str
    vbn: float
    vctrl: float
    start: float
    read_from: float
    end: float
    supply: float = 0.0


@dataclass(frozen=True)
class Kick:
    node: str
    charge: float
    target: float
    centre: float

    @property
    def start(self):
        return self.centre - KICK_RISE - KICK_FLAT / 2


@dataclass
class NodeRecord:
    node: str
    gamma: np.ndarray
    q_max: float
    swing: float
    white: np.ndarray
    flicker: np.ndarray


# ----------------------------------------------------------------------------
# Crossing grid
# ----------------------------------------------------------------------------
class WindowScatter(MeasureError):
    """Crossings lie further from their grid than a settled ring's."""


def crossing_record(data):
    """(times, kinds) of the ring's eight differential crossings in time
    order. Kind 2k is stage k rising and 2k+1 stage k falling."""
    times, kinds = [], []
    for stage, name in enumerate(STAGES):
        wave = measure.differential(data, f"{name}p", f"{name}n")
        for offset, edge in enumerate(("rise", "fall")):
            found = measure.crossings(data["time"], wave, 0.0, edge)
            times.append(found)
            kinds.append(np.full(found.size, 2 * stage + offset))
    times = np.concatenate(times)
    kinds = np.concatenate(kinds)
    order = np.argsort(times, kind="stable")
    return times[order], kinds[order]


def cycle_numbers(times, kinds, period):
    """Count of each crossing within its kind, checked for a gap or a double."""
    times = np.asarray(times, dtype=float)
    kinds = np.asarray(kinds, dtype=int)
    if times.size != kinds.size or times.size == 0:
        raise MeasureError(f"{times.size} crossing times against {kinds.size} kinds")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise MeasureError("crossing times are not finite and in order")
    if np.any((kinds < 0) | (kinds >= KINDS)):
        raise MeasureError("crossing kind outside 0 to 7")
    numbers = np.zeros(times.size, dtype=int)
    for kind in range(KINDS):
        where = np.flatnonzero(kinds == kind)
        if where.size < 2:
            raise MeasureError(f"crossing kind {kind} has {where.size} crossings")
        steps = np.diff(times[where]) / period
        if np.any(np.abs(steps - 1.0) > 0.25):
            raise MeasureError(f"crossing kind {kind} misses or doubles a crossing")
        numbers[where] = np.arange(where.size)
    return numbers


def fit_grid(times, kinds, numbers, segments, count):
    """Least squares of t = offset[kind] + number*period + level[segment].

    Segment -1 has level zero and pins the offsets. Returns (offsets,
    period, levels, residuals)."""
    rows = times.size
    matrix = np.zeros((rows, KINDS + 1 + count))
    matrix[np.arange(rows), kinds] = 1.0
    matrix[:, KINDS] = numbers
    inside = segments >= 0
    matrix[np.flatnonzero(inside), KINDS + 1 + segments[inside]] = 1.0
    scale = np.ones(KINDS + 1 + count)
    scale[KINDS] = max(float(np.max(numbers)), 1.0)
    solution, *_ = np.linalg.lstsq(matrix / scale, times, rcond=None)
    solution = solution / scale
    residuals = times - matrix @ solution
    return solution[:KINDS], float(solution[KINDS]), solution[KINDS + 1:], residuals


def grid(times, kinds, period_guess, t_from, t_to):
    """(offsets, period) of an unkicked stretch of crossings."""
    inside = (times >= t_from) & (times <= t_to)
    times, kinds = np.asarray(times)[inside], np.asarray(kinds)[inside]
    if set(kinds.tolist()) != set(range(KINDS)):
        raise MeasureError(f"{t_from:g} to {t_to:g} s does not hold every crossing kind")
    numbers = cycle_numbers(times, kinds, period_guess)
    offsets, period, _, residuals = fit_grid(times, kinds, numbers, np.full(times.size, -1), 0)
    return offsets, period, float(np.max(np.abs(residuals)))


def period_guess(times, kinds):
    """Median spacing of crossings of one kind."""
    times, kinds = np.asarray(times, dtype=float), np.asarray(kinds)
    spacings = [np.diff(times[kinds == kind]) for kind in range(KINDS)]
    spacings = np.concatenate(spacings)
    if spacings.size < KINDS:
        raise MeasureError(f"{spacings.size} crossing spacings, needs {KINDS}")
    return float(np.median(spacings))


# ----------------------------------------------------------------------------
# Kick plan
# ----------------------------------------------------------------------------
def kick_list(nodes):
    """(node, charge, phase in cycles) of the kicks on nodes, in run order."""
    kicks = []
    for node in nodes:
        kicks += [(node, KICK_CHARGE, index / KICKS_PER_NODE) for index in range(KICKS_PER_NODE)]
        if node == LINEARITY_NODE:
            kicks += [(node, LINEARITY_FACTOR * KICK_CHARGE, index / KICKS_PER_NODE)
                      for index in LINEARITY_TARGETS]
    return kicks


def plan_kicks(origin, period, first, kicks):
    """Kick centres on the predicted grid of stage-0 rising crossings.

    Each kick waits KICK_SPACING cycles, less a small slack for the phase the
    kicks have moved, and then for its phase."""
    planned = []
    earliest = first
    for node, charge, target in kicks:
        number = math.ceil((earliest - origin) / period - target - PLAN_SLACK)
        centre = origin + (number + target) * period
        planned.append(Kick(node, charge, target, centre))
        earliest = centre + KICK_SPACING * period
    return planned


def pulse_text(kicks, node, t_stop):
    """PWL current source into node with its kicks."""
    pairs = [(0.0, 0.0)]
    for kick in kicks:
        if kick.node != node:
            continue
        height = kick.charge / (KICK_RISE + KICK_FLAT)
        start = kick.start
        pairs += [(start, 0.0), (start + KICK_RISE, height),
                  (start + KICK_RISE + KICK_FLAT, height), (start + 2 * KICK_RISE + KICK_FLAT, 0.0)]
    pairs.append((t_stop, 0.0))
    lines = [f"Ik{node} 0 {node} PWL("]
    lines += [f"+ {time * 1e9:.7f}n {value:.6e}" for time, value in pairs]
    lines.append("+ )")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Phase shifts and impulse sensitivity
# ----------------------------------------------------------------------------
def kick_shifts(times, kinds, kicks, period_guess, lead_from):
    """Phase shift of every kick from the crossing record.

    The crossings from KICK_SETTLE cycles after a kick to the next kick sit
    on the unkicked grid moved by the kick's level. One least-squares fit
    gives the grid and every level, and a kick's shift is its level less the
    one before. Returns the shifts in seconds (later is positive), the kick
    phases in cycles after the stage-0 rising crossing, the period, the grid
    offsets of the eight kinds and the largest residual of each window, the
    lead-in first."""
    times = np.asarray(times, dtype=float)
    kinds = np.asarray(kinds, dtype=int)
    if not kicks:
        raise MeasureError("no kicks")
    centres = np.array([kick.centre for kick in kicks])
    if np.any(np.diff(centres) <= 0):
        raise MeasureError("kicks are not in time order")
    keep = times >= lead_from
    times, kinds = times[keep], kinds[keep]
    numbers = cycle_numbers(times, kinds, period_guess)

    segments = np.full(times.size, -2)
    segments[times < centres[0] - KICK_RISE - KICK_FLAT] = -1
    for index, centre in enumerate(centres):
        end = centres[index + 1] - KICK_RISE - KICK_FLAT if index + 1 < centres.size else np.inf
        segments[(times >= centre + KICK_SETTLE * period_guess) & (times < end)] = index
    if set(kinds[segments == -1].tolist()) != set(range(KINDS)):
        raise MeasureError("the lead-in does not hold every crossing kind")
    counts = np.bincount(segments[segments >= 0], minlength=centres.size)
    if np.any(counts < 2):
        raise MeasureError(f"kick {int(np.argmin(counts))} has {int(np.min(counts))} settled crossings, needs 2")
    if times[-1] < centres[-1] + (KICK_SETTLE + TAIL_CYCLES) * period_guess:
        raise MeasureError("the run ends before the last kick's tail")

    used = segments >= -1
    offsets, period, levels, residuals = fit_grid(
        times[used], kinds[used], numbers[used], segments[used], centres.size)
    spread = np.zeros(centres.size + 1)
    for index in range(-1, centres.size):
        spread[index + 1] = np.max(np.abs(residuals[segments[used] == index]))

    before = np.concatenate(([0.0], levels[:-1]))
    shifts = levels - before
    phases = np.mod((centres - offsets[0] - before) / period, 1.0)
    return SimpleNamespace(shifts=shifts, phases=phases, period=period, offsets=offsets, spread=spread)


def check_settled(shifts, spread):
    """Raise where a window's crossings disagree by more than the numerical
    scatter and a small share of the kick's shift."""
    if spread[0] > LEAD_TOLERANCE:
        raise WindowScatter(f"lead-in crossings scatter {spread[0] * 1e15:.2f} fs, the ring has not settled")
    allowed = SETTLE_TOLERANCE + SETTLE_SHARE * np.abs(shifts)
    worst = int(np.argmax(spread[1:] / allowed))
    if spread[1 + worst] > allowed[worst]:
        raise WindowScatter(
            f"kick {worst}: settled crossings scatter {spread[1 + worst] * 1e15:.2f} fs "
            f"against a shift of {shifts[worst] * 1e15:.2f} fs, not settled")


def sensitivity(shifts, period, charges):
    """Phase advance per charge in rad/C, the ISF over q_max."""
    return -2 * math.pi * np.asarray(shifts) / period / np.asarray(charges)


def periodic_resample(phases, values, count):
    """Values at phases k/count from samples around the cycle, by linear
    interpolation that wraps from the last sample to the first."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 3:
        raise MeasureError(f"{phases.size} phases against {values.size} values, needs 3")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("phase samples hold NaN or infinite values")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    gaps = np.diff(np.concatenate((phases, [phases[0] + 1.0])))
    if np.any(gaps <= 0):
        raise MeasureError("two samples share a phase")
    if np.max(gaps) > MAX_PHASE_GAP:
        raise MeasureError(f"samples leave a gap of {np.max(gaps):.3f} cycle")
    wrapped_phases = np.concatenate(([phases[-1] - 1.0], phases, [phases[0] + 1.0]))
    wrapped_values = np.concatenate(([values[-1]], values, [values[0]]))
    return np.interp(np.arange(count) / count, wrapped_phases, wrapped_values)


def periodic_at(phases, values, at):
    """Periodic linear interpolation of samples at the phases in at."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    wrapped_phases = np.concatenate(([phases[-1] - 1.0], phases, [phases[0] + 1.0]))
    wrapped_values = np.concatenate(([values[-1]], values, [values[0]]))
    return np.interp(np.mod(np.asarray(at, dtype=float), 1.0), wrapped_phases, wrapped_values)


def linearity_error(base_phases, base_values, phases, values):
    """Largest difference of the large kicks' sensitivity from the small
    kicks' at the same phase, as a share of the small kicks' largest."""
    scale = float(np.max(np.abs(base_values)))
    if not scale > 0:
        raise MeasureError("the small kicks moved no phase")
    expected = periodic_at(base_phases, base_values, phases)
    return float(np.max(np.abs(np.asarray(values) - expected)) / scale)


def isf_figures(gamma):
    """(rms, dc) of an ISF over one cycle."""
    gamma = np.asarray(gamma, dtype=float)
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


# ----------------------------------------------------------------------------
# Noise spectra and node charge
# ----------------------------------------------------------------------------
def noise_frequencies():
    decades = round(math.log10(NOISE_TO / NOISE_FROM))
    return NOISE_FROM * 10.0 ** (np.arange(decades * NOISE_PER_DECADE + 1) / NOISE_PER_DECADE)


def check_psd(frequency, psd, what):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.size != psd.size or frequency.size < 3:
        raise MeasureError(f"{what}: {frequency.size} frequencies against {psd.size} values, needs 3")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise MeasureError(f"{what}: NaN or infinite noise")
    if np.any(psd <= 0):
        raise MeasureError(f"{what}: zero or negative noise density {float(np.min(psd)):.3e}")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: frequencies not positive and increasing")
    return frequency, psd


def fit_flicker_white(frequency, psd, what="spectrum"):
    """(white, K) of psd = white + K/f, fitted by least relative error."""
    frequency, psd = check_psd(frequency, psd, what)
    matrix = np.column_stack((1.0 / psd, 1.0 / (frequency * psd)))
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(psd.size), rcond=None)
    if white < 0 or flicker < 0:
        raise MeasureError(f"{what}: fit gives white {white:.3e} and K {flicker:.3e}, a negative part")
    error = np.max(np.abs((white + flicker / frequency) / psd - 1.0))
    if error > FIT_TOLERANCE:
        raise MeasureError(f"{what}: white plus 1/f misses the spectrum by {error * 100:.1f}%")
    return float(white), float(flicker)


def charge_swing(voltages, capacitances, low, high):
    """Integral of C(V) from low to high, C piecewise linear through the
    samples and flat beyond them."""
    voltages = np.asarray(voltages, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if voltages.size != capacitances.size or voltages.size < 2:
        raise MeasureError(f"{voltages.size} voltages against {capacitances.size} capacitances")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(capacitances))):
        raise MeasureError("node capacitance holds NaN or infinite values")
    if np.any(capacitances <= 0):
        raise MeasureError(f"node capacitance {float(np.min(capacitances)):.3e} F is not positive")
    if not high > low:
        raise MeasureError(f"node swing {low:.4f} to {high:.4f} V is empty")
    order = np.argsort(voltages)
    grid_voltages = np.linspace(low, high, 401)
    values = np.interp(grid_voltages, voltages[order], capacitances[order])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid_voltages)))


def read_spectrum(path):
    """(frequency, psd) of a wrdata file of onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no noise file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise MeasureError(f"{path}: no header 'frequency onoise_spectrum'")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: garbled noise data") from None
    if rows.ndim != 2 or rows.shape[1] != 2:
        raise MeasureError(f"{path}: noise rows are not frequency and density")
    return rows[:, 0], rows[:, 1]


def read_raw(path):
    """(names, values[points, names]) of a real binary ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = content[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1])
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, expected real")
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variable names against {count}")
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} data bytes against {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return names, values


def check_generators(names, values, what):
    """Raise on a NaN or negative noise contribution of any generator."""
    if not names or names[0] != "frequency":
        raise MeasureError(f"{what}: first vector is not frequency")
    bad = [name for index, name in enumerate(names[1:], start=1)
           if not np.all(np.isfinite(values[:, index])) or np.any(values[:, index] < 0)]
    if bad:
        raise MeasureError(f"{what}: NaN or negative noise from {', '.join(bad[:4])}")
    if len(names) < 10:
        raise MeasureError(f"{what}: {len(names) - 1} noise contributions, the summary is missing")


# ----------------------------------------------------------------------------
# Run folders and decks
# ----------------------------------------------------------------------------
def run_folder(corner, work, name, header=None):
    folder = Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    (folder / "header.spice").write_text(corner.header if header is None else header)
    (folder / "cells.spice").write_text(corner.cells)
    (folder / "top.spice").write_text(corner.top)
    (folder / "bias.spice").write_text(corner.bias_spice())
    (folder / ".spiceinit").write_text(rundir.spiceinit_text())
    return folder


def ring_run(corner, work, name, band, vctrl, t_stop, t_start, t_max, stimulus, header=None, supplies=None):
    """Runs ring_isf.sp with the stimulus text and returns its vectors. The
    supplies text defaults to the three supplies at the header's vdd.

    The control block hands the times to ngspice with six digits, so they
    are rounded up to six digits here, and the end check uses the same."""
    folder = run_folder(corner, work, name, header)
    t_stop = six_digits_up(t_stop)
    params = band_params(band) | {"vtune": f"{vctrl:.4f}", "t_stop": f"{t_stop:.5e}",
                                  "t_start": f"{t_start:.5e}", "t_max": f"{t_max:.5e}"}
    (folder / ISF_DECK).write_text(render(ISF_DECK, params))
    (folder / "stimulus.spice").write_text(stimulus + "\n")
    (folder / "supplies.spice").write_text((supplies or fixed_supplies()) + "\n")
    measure.run_ngspice(ISF_DECK, folder, t_stop=t_stop, outputs=["ring.dat"])
    return measure.read_wrdata(folder / "ring.dat")


def fixed_supplies():
    return "\n".join(f"{name:<7} {node:<6} 0      {{vdd}}" for name, node in SUPPLIES)


def six_digits_up(value):
    exponent = math.floor(math.log10(value)) - 5
    return math.ceil(value / 10.0 ** exponent) * 10.0 ** exponent


def max_step(period, steps=STEPS_PER_CYCLE):
    """The largest step giving steps a cycle, in whole fs."""
    return math.floor(period / steps * 1e15) * 1e-15


def held_lines(point):
    """Reset circuit with the ring held at one bias point.

    Every analysis starts from a reset circuit, because at ff and -40 C the
    operating point of a bias point was found from a fresh circuit and missed
    from the state an earlier analysis left (doc/notes/ring-noise-bring-up.md)."""
    lines = ["reset", f"alter Vbn dc = {point['vbn']:.6f}"]
    return lines + [f"alter Vh{node} dc = {point[node]:.6f}" for node in NODES]


def noise_text(points, first):
    """Solver and control block of ring_noise.sp with a .noise run into
    every node at the bias points, numbered from first."""
    lines = [f".options {NOISE_SOLVER}", ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
             "set filetype=binary"]
    sweep = f"dec {NOISE_PER_DECADE} {NOISE_FROM:g} {NOISE_TO:g}"
    for offset, point in enumerate(points):
        number = first + offset
        for index, node in enumerate(NODES):
            # A summary point per frequency keeps every generator's
            # contribution, whose sign is checked once per bias point.
            lines += held_lines(point)
            lines.append(f"noise v(s{node}) Vnin {sweep}" + (" 1" if index == 0 else ""))
            lines.append("setplot previous")
            if index == 0:
                lines.append(f"write generators_{number}.raw")
            lines.append(f"wrdata noise_{number}_{node}.dat onoise_spectrum")
            lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def capacitance_text(points, first, solver=CAP_SOLVER):
    """Solver and control block of ring_noise.sp with an AC run of every
    node's capacitance at the bias points, numbered from first."""
    lines = [f".options {solver}", ".control"]
    for offset, point in enumerate(points):
        number = first + offset
        for node in NODES:
            lines += held_lines(point)
            lines += [f"alter Vh{node} ac = 1",
                      f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                      f"let cnode = -imag(i(Vh{node}))/(2*pi*{CAP_FREQUENCY:g})",
                      f'echo "c_{number}_{node} = $&cnode"',
                      "destroy all"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def held_run(corner, work, name, band, vctrl, control, outputs=()):
    """Runs ring_noise.sp with the control block and returns (folder, log)."""
    folder = run_folder(corner, work, name)
    params = band_params(band) | {"vtune": f"{vctrl:.4f}"}
    (folder / NOISE_DECK).write_text(render(NOISE_DECK, params))
    (folder / "points.spice").write_text(control)
    log = measure.run_ngspice(NOISE_DECK, folder, outputs=outputs)
    return folder, log


def capacitance_run(corner, work, band, vctrl, points, first, run=None):
    """Log of the capacitance run at the points, under KLU or, where KLU
    stops, under Sparse. A failure under Sparse stops the bench."""
    run = run or held_run
    name = f"ring_cap{first}"
    try:
        return run(corner, work, name, band, vctrl, capacitance_text(points, first))[1]
    except MeasureError as error:
        print(f"{name} made again under {CAP_FALLBACK}: {error}", file=sys.stderr)
    return run(corner, work, name, band, vctrl, capacitance_text(points, first, CAP_FALLBACK))[1]


def noise_outputs(count, first):
    outputs = [f"noise_{first + offset}_{node}.dat" for offset in range(count) for node in NODES]
    return outputs + [f"generators_{first + offset}.raw" for offset in range(count)]


# ----------------------------------------------------------------------------
# Sensitivity to vbn, vctrl and the supply
# ----------------------------------------------------------------------------
def mean_level(time, values, t_from, t_to):
    """Time average of a waveform from t_from to t_to."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or not np.all(np.isfinite(values)):
        raise MeasureError(f"{time.size} times against {values.size} finite values")
    if not time[0] <= t_from < t_to <= time[-1]:
        raise MeasureError(f"{t_from:g} to {t_to:g} s lies outside the run's {time[0]:g} to {time[-1]:g} s")
    inside = (time > t_from) & (time < t_to)
    points = np.concatenate(([t_from], time[inside], [t_to]))
    level = np.interp(points, time, values)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(points)) / (t_to - t_from))


def lock_vbn(data, period, t_from):
    """Mean vbn over the whole cycles from t_from to the run's end."""
    t_to = float(data["time"][-1])
    cycles = math.floor((t_to - t_from) / period)
    if cycles < 1:
        raise MeasureError(f"{t_from:g} to {t_to:g} s holds no whole cycle")
    return mean_level(data["time"], data["v(vbn)"], t_to - cycles * period, t_to)


def step_windows(vbn, vctrl, period, first, settle=STEP_SETTLE):
    """The windows of the stepped run, one for each level of STEPPED, each
    read settle cycles after its step. The base window needs no settling,
    because the ring has held its levels since the start."""
    windows = []
    start = first
    for label, vbn_sign, vctrl_sign, supply_sign in STEPPED:
        read_from = start + (settle * period if windows else 0.0)
        end = read_from + STEP_CYCLES * period
        windows.append(Window(label, vbn + vbn_sign * STEP_SIZES["vbn"], vctrl + vctrl_sign * STEP_SIZES["vctrl"],
                              start, read_from, end, supply_sign * STEP_SIZES["vdd"]))
        start = end
    return windows


def step_pairs(windows, levels, t_stop):
    """PWL (time, level) pairs that hold each window's level from its start,
    with a STEP_RAMP ramp from the level before."""
    pairs = [(0.0, levels[0])]
    for window, before, level in zip(windows[1:], levels[:-1], levels[1:]):
        pairs += [(window.start, before), (window.start + STEP_RAMP, level)]
    pairs.append((t_stop, levels[-1]))
    return pairs


def held_text(windows, t_stop):
    """Ideal sources holding vbn and vctrl at each window's levels. vctrl's
    own source sits behind a resistor, so the two sources do not clash."""
    parts = []
    for name, node in (("Vhvbn", "vbn"), ("Vhvctrl", "vctrl")):
        pairs = step_pairs(windows, [getattr(window, node) for window in windows], t_stop)
        lines = [f"{name} {node} 0 PWL("]
        lines += [f"+ {time * 1e9:.7f}n {value:.7f}" for time, value in pairs]
        parts.append("\n".join(lines + ["+ )"]))
    return "\n".join(parts)


def supply_text(windows, vdd, t_stop):
    """The three supplies of ring_isf.sp at vdd plus each window's supply
    step. The band and reset inputs stay at the header's vdd, which leaves
    their inverters' outputs at the rails."""
    pairs = step_pairs(windows, [vdd + window.supply for window in windows], t_stop)
    parts = []
    for name, node in SUPPLIES:
        lines = [f"{name} {node} 0 PWL("]
        lines += [f"+ {time * 1e9:.7f}n {value:.7f}" for time, value in pairs]
        parts.append("\n".join(lines + ["+ )"]))
    return "\n".join(parts)


def window_frequency(times, kinds, period, window):
    """Frequency of the crossings in a window's read span, which must fit
    one grid as closely as the lead-in of the kick run."""
    _, fitted, spread = grid(times, kinds, period, window.read_from, window.end)
    if spread > LEAD_TOLERANCE:
        raise WindowScatter(f"window {window.label}: crossings scatter {spread * 1e15:.2f} fs about their grid, "
                            "the ring has not settled")
    return 1.0 / fitted


@dataclass(frozen=True)
class Settling:
    settle: float
    steps: int
    runs: int


def settled_run(attempt, settle, tries=STEP_TRIES):
    """(result, Settling) of the first run whose crossings all pass their
    grid check.

    attempt(settle, steps, number) makes run number with its windows read
    settle cycles after their steps at steps a cycle, and returns its
    result. A run that fails a grid check is made again
    with twice the settling and half the step. Any other fault stops at
    once."""
    if tries < 1:
        raise MeasureError(f"{tries} tries")
    steps = STEPS_PER_CYCLE
    for number in range(1, tries + 1):
        try:
            return attempt(settle, steps, number), Settling(settle, steps, number)
        except WindowScatter as error:
            last = error
        settle, steps = 2 * settle, 2 * steps
    read = f" read {settle / 2:g} cycles after its step" if settle else ""
    raise MeasureError(f"{last} in each of {tries} runs, the last{read} at {steps // 2} steps a cycle")


def step_sensitivity(f_base, f_up, f_down, step, what, limit=STEP_LINEARITY):
    """(Hz/V, linearity) of a node stepped by +-step from its base level.

    The sensitivity is the central difference. The linearity is the
    difference of the two one-sided slopes over the larger of them, held to
    limit unless limit is None."""
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in (f_base, f_up, f_down)):
        raise MeasureError(f"{what}: frequencies {f_base!r}, {f_up!r} and {f_down!r}")
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"{what}: step of {step!r} V")
    up = (f_up - f_base) / step
    down = (f_base - f_down) / step
    larger = max(abs(up), abs(down))
    if larger == 0:
        raise MeasureError(f"{what}: the ring's frequency does not move with the step")
    linearity = abs(up - down) / larger
    if limit is not None and linearity > limit:
        raise MeasureError(f"{what}: slopes of {up / 1e9:.4f} and {down / 1e9:.4f} GHz/V for the two signs "
                           f"differ by {linearity * 100:.1f}%")
    return 0.5 * (up + down), linearity


def measure_sensitivities(corner, work, band, vctrl, period, vbn):
    """Frequency against vbn, vctrl and the supply at the held levels.

    vbn, vctrl and the three supplies are stepped in one run, the supplies
    last and with vbn and vctrl held at their base levels."""
    vbn = round(vbn, 6)

    def stepped(settle, steps, number):
        windows = step_windows(vbn, vctrl, period, LEAD_FROM, settle)
        t_stop = windows[-1].end
        name = "ring_steps" if number == 1 else f"ring_steps_try{number}"
        data = ring_run(corner, work, name, band, vctrl, t_stop, SAVE_FROM, max_step(period, steps),
                        held_text(windows, t_stop), supplies=supply_text(windows, corner.vdd, t_stop))
        times, kinds = crossing_record(data)
        return {window.label: window_frequency(times, kinds, period, window) for window in windows}

    frequencies, settling = settled_run(stepped, STEP_SETTLE)

    # At ff the ring's frequency peaks about 5 mV above the nominal supply,
    # so the supply's two signs differ by a third there, and the supply,
    # which the budget does not take, is read without the two-sign check.
    sensitivities, linearity = {}, {}
    for node in ("vbn", "vctrl", "vdd"):
        sensitivities[node], linearity[node] = step_sensitivity(
            frequencies["base"], frequencies[f"{node}+"], frequencies[f"{node}-"], STEP_SIZES[node], node,
            None if node == "vdd" else STEP_LINEARITY)
    return SimpleNamespace(vbn_v=vbn, vctrl_v=vctrl, base_hz=frequencies["base"], sensitivities=sensitivities,
                           linearity=linearity, settling=settling)


def settling_text(settling):
    """How long the stepped run settled and how many runs it took."""
    return (f"stepped run of vbn, vctrl and the supplies read {settling.settle:g} cycles after each step at "
            f"{settling.steps} steps a cycle in run {settling.runs} of up to {STEP_TRIES}")


def sensitivity_line(steps):
    parts = [f"{node} {steps.sensitivities[node] / 1e9:+.3f} GHz/V ({STEP_SIZES[node] * 1e3:g} mV steps, "
             f"signs {steps.linearity[node] * 100:.2f}% apart)" for node in ("vbn", "vctrl", "vdd")]
    return (f"ring sensitivity at vbn {steps.vbn_v:.6f} V and vctrl {steps.vctrl_v:.4f} V held, "
            f"{steps.base_hz / 1e9:.5f} GHz: " + ", ".join(parts) + f" ({settling_text(steps.settling)})")


# ----------------------------------------------------------------------------
# Measurement at one point
# ----------------------------------------------------------------------------
def kick_run(corner, work, band, vctrl, origin, period, first):
    """(kicks, vectors, fit, Settling) of the run that kicks every node in
    turn, made again at half the step where its crossings scatter."""
    kicks = plan_kicks(origin, period, first, kick_list(NODES))
    t_stop = kicks[-1].centre + (KICK_SPACING + TAIL_CYCLES) * period
    stimulus = "\n".join(pulse_text(kicks, node, t_stop) for node in NODES)

    def attempt(settle, steps, number):
        name = "ring_isf" if number == 1 else f"ring_isf_try{number}"
        data = ring_run(corner, work, name, band, vctrl, t_stop, SAVE_FROM, max_step(period, steps), stimulus)
        times, kinds = crossing_record(data)
        fit = kick_shifts(times, kinds, kicks, period, LEAD_FROM)
        check_settled(fit.shifts, fit.spread)
        return data, fit

    (data, fit), settling = settled_run(attempt, 0.0, KICK_TRIES)
    return kicks, data, fit, settling


def snapshot(data, at):
    point = {node: float(np.interp(at, data["time"], data[f"v({node})"])) for node in NODES}
    point["vbn"] = float(np.interp(at, data["time"], data["v(vbn)"]))
    return point


def split_points(count):
    """Bias point numbers in WORKERS runs of nearly equal size."""
    if count < 1:
        raise MeasureError(f"{count} bias points")
    return [part.tolist() for part in np.array_split(np.arange(count), WORKERS) if part.size]


def measure_ring(corner, band, vctrl, work, sensitivities=False):
    """Impulse sensitivity, noise and power of the ring at one point, and
    with sensitivities its frequency against vbn, vctrl and the supply."""
    if "vco" in getattr(corner, "stand_ins", []) or "d2s" in getattr(corner, "stand_ins", []):
        raise BenchError("ring noise needs the transistor ring and buffers")
    work = Path(work)
    cpu = [children_cpu()]

    # free-running grid before the kicks
    pre = ring_run(corner, work, "ring_pre", band, vctrl, PRE_STOP, PRE_FIT_FROM, PRE_STEP, "* no stimulus")
    times, kinds = crossing_record(pre)
    offsets, period, _ = grid(times, kinds, period_guess(times, kinds), PRE_FIT_FROM, PRE_STOP)
    cpu.append(children_cpu())

    # sensitivity runs
    steps = None
    if sensitivities:
        steps = measure_sensitivities(corner, work, band, vctrl, period, lock_vbn(pre, period, PRE_FIT_FROM))
    cpu.append(children_cpu())

    # kicks
    first = LEAD_FROM + LEAD_CYCLES * period
    kicks, data, fit, kick_settling = kick_run(corner, work, band, vctrl, offsets[0], period, first)
    step = max_step(period, kick_settling.steps)
    phases = fit.phases
    slopes = sensitivity(fit.shifts, fit.period, [kick.charge for kick in kicks])
    period = fit.period
    scatter = float(np.max(fit.spread[1:]))
    cpu.append(children_cpu())

    # lead-in cycle
    origin = fit.offsets[0] + period * math.ceil((LEAD_FROM - fit.offsets[0]) / period)
    if origin + period > kicks[0].start:
        raise BenchError("the lead-in holds no whole cycle before the first kick")
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    points = [snapshot(data, origin + phase * period) for phase in bias_phases]
    cycle = (data["time"] >= origin) & (data["time"] <= origin + period)
    lows = {node: float(np.min(data[f"v({node})"][cycle])) for node in NODES}
    highs = {node: float(np.max(data[f"v({node})"][cycle])) for node in NODES}
    power_w = measure.mean_power_mw(data["time"], data["i(vddv)"], corner.vdd, origin, origin + period) * 1e-3

    # capacitance at the bias points
    parts = split_points(BIAS_POINTS)
    with ThreadPoolExecutor(WORKERS) as pool:
        logs = list(pool.map(
            lambda part: capacitance_run(corner, work, band, vctrl, [points[index] for index in part], part[0]),
            parts))
    figures = {}
    for log in logs:
        figures.update(measure.parse_figures(log))
    cpu.append(children_cpu())

    # noise at the bias points
    with ThreadPoolExecutor(WORKERS) as pool:
        folders = list(pool.map(
            lambda part: held_run(corner, work, f"ring_noise{part[0]}", band, vctrl,
                                  noise_text([points[index] for index in part], part[0]),
                                  noise_outputs(len(part), part[0]))[0], parts))
    folders = {index: folder for part, folder in zip(parts, folders) for index in part}
    expected = noise_frequencies()
    cpu.append(children_cpu())

    white = {node: np.zeros(BIAS_POINTS) for node in NODES}
    flicker = {node: np.zeros(BIAS_POINTS) for node in NODES}
    capacitance = {node: np.zeros(BIAS_POINTS) for node in NODES}
    for index in range(BIAS_POINTS):
        folder = folders[index]
        names, values = read_raw(folder / f"generators_{index}.raw")
        check_generators(names, values, f"bias point {index}")
        for node in NODES:
            frequency, psd = read_spectrum(folder / f"noise_{index}_{node}.dat")
            if frequency.size != expected.size or not np.allclose(frequency, expected, rtol=1e-6):
                raise BenchError(f"bias point {index} {node}: unexpected noise frequencies")
            white[node][index], flicker[node][index] = fit_flicker_white(
                frequency, psd, f"bias point {index} {node}")
            capacitance[node][index] = printed(figures, f"c_{index}_{node}")

    # nodes
    records = []
    lines = []
    linearity = None
    for node in NODES:
        own = [index for index, kick in enumerate(kicks) if kick.node == node and kick.charge == KICK_CHARGE]
        large = [index for index, kick in enumerate(kicks) if kick.node == node and kick.charge != KICK_CHARGE]
        voltages = [point[node] for point in points]
        q_max = charge_swing(voltages, capacitance[node], lows[node], highs[node])
        gamma = q_max * periodic_resample(phases[own], slopes[own], KICKS_PER_NODE)
        if large:
            linearity = linearity_error(phases[own], slopes[own], phases[large], slopes[large])
        grid_phases = np.arange(KICKS_PER_NODE) / KICKS_PER_NODE
        record = NodeRecord(
            node=node, gamma=gamma, q_max=q_max, swing=highs[node] - lows[node],
            white=periodic_at(bias_phases, white[node], grid_phases),
            flicker=periodic_at(bias_phases, flicker[node], grid_phases))
        records.append(record)
        rms, dc = isf_figures(gamma)
        lines.append(
            f"ring node {node}: q_max {q_max * 1e15:.2f} fC, swing {record.swing * 1e3:.0f} mV, "
            f"C {q_max / record.swing * 1e15:.1f} fF, gamma_rms {rms:.3f}, gamma_dc {dc:+.4f}, "
            f"white {np.mean(white[node]):.3e} A2/Hz, flicker K {np.mean(flicker[node]):.3e} A2")
    if linearity is None:
        raise BenchError("no linearity kicks")
    if linearity > LINEARITY_TOLERANCE:
        raise BenchError(f"kicks of {LINEARITY_FACTOR:g} times the charge differ by "
                         f"{linearity * 100:.1f}% of the largest sensitivity")

    f_osc = 1.0 / period
    kick_part = "the kick run" if kick_settling.runs == 1 else f"{kick_settling.runs} kick runs"
    lines = [
        f"ring noise at {corner.name} band {band} vctrl {vctrl:.4f} V: f_osc {f_osc / 1e9:.4f} GHz, "
        f"core power {power_w * 1e3:.3f} mW",
        f"ring kicks: {len(kicks)} of {KICK_CHARGE * 1e18:.0f} aC ({KICKS_PER_NODE} a node) in one run, "
        f"{KICK_SPACING:g} cycles or more apart, step {step * 1e12:.3f} ps "
        f"({kick_settling.steps} steps a cycle, run {kick_settling.runs} of up to {KICK_TRIES}), "
        f"largest window scatter {scatter * 1e15:.2f} fs, "
        f"linearity at {LINEARITY_FACTOR:g} times {linearity * 100:.2f}%",
        f"ring noise CPU: {cpu[-1] - cpu[0]:.0f} s, of which {cpu[1] - cpu[0]:.0f} s placing the kicks, "
        f"{cpu[2] - cpu[1]:.0f} s in the sensitivity runs, "
        f"{cpu[3] - cpu[2]:.0f} s in {kick_part}, {cpu[4] - cpu[3]:.0f} s in the capacitance runs and "
        f"{cpu[5] - cpu[4]:.0f} s in the .noise runs at {BIAS_POINTS} bias points",
    ] + ([sensitivity_line(steps)] if steps else []) + lines
    return RingMeasure(f_osc_hz=f_osc, records=records, power_w=power_w, lines=lines, steps=steps)


def printed(figures, name):
    value = figures.get(name)
    if not isinstance(value, float) or not math.isfinite(value):
        raise BenchError(f"figure {name} missing or not a number ({value!r})")
    return value


def ring_noise(corner, band, vctrl, work):
    """RingNoise of the ring at the band and control voltage, runs in work."""
    from model.noise import NodeNoise

    found = measure_ring(corner, band, vctrl, work, sensitivities=True)
    nodes = [NodeNoise(gamma=record.gamma, q_max=record.q_max, white=record.white, flicker=record.flicker)
             for record in found.records]
    return RingNoise(f_osc_hz=found.f_osc_hz, nodes=nodes, power_w=found.power_w, lines=found.lines,
                     vbn_v=found.steps.vbn_v, sensitivities=dict(found.steps.sensitivities))


# ----------------------------------------------------------------------------
# Jitter cross-check
# ----------------------------------------------------------------------------
def noise_sources(records, hold):
    """Seeded trrandom currents into the ring nodes, each white at its
    node's mean level. A value held for hold seconds has a single-sided
    density of 2 sigma^2 hold below 1/hold."""
    lines = []
    for record in records:
        sigma = math.sqrt(float(np.mean(record.white)) / (2 * hold))
        lines.append(f"In{record.node} 0 {record.node} DC 0 TRRANDOM(2 {hold:.6e} 0 {sigma:.6e} 0)")
    return "\n".join(lines)


def accumulated_jitter(times, kinds, period_guess, lags):
    """(slope, intercept) of the variance of the timing error accumulated
    over k cycles, a + b k for k = 1 to lags, in s^2 and s^2 a cycle.

    The timing error is each crossing's distance from the fitted grid, and
    its growth over k cycles is pooled over the eight crossing kinds."""
    times = np.asarray(times, dtype=float)
    kinds = np.asarray(kinds, dtype=int)
    numbers = cycle_numbers(times, kinds, period_guess)
    if np.min(np.bincount(kinds, minlength=KINDS)) < 4 * lags:
        raise MeasureError(f"too few cycles for {lags} lags")
    _, _, _, errors = fit_grid(times, kinds, numbers, np.full(times.size, -1), 0)
    variances = []
    for lag in range(1, lags + 1):
        growth = []
        for kind in range(KINDS):
            own = errors[kinds == kind]
            growth.append(own[lag:] - own[:-lag])
        growth = np.concatenate(growth)
        variances.append(float(np.var(growth)))
    # The scatter of a variance grows with its lag, so each lag is weighted
    # by its inverse.
    lag_numbers = np.arange(1, lags + 1)
    slope, intercept = np.polyfit(lag_numbers, variances, 1, w=1.0 / lag_numbers)
    # Crossing times scatter by about 0.5 fs from the time step alone, so a
    # growth below JITTER_FLOOR is no measurement.
    if not (slope > 0 and slope * lags > 0.5 * variances[-1] and variances[-1] > JITTER_FLOOR ** 2):
        raise MeasureError(f"timing error does not grow with the lag (slope {slope:.3e} s^2 a cycle, "
                           f"variance {variances[-1]:.3e} s^2 at {lags} cycles)")
    return float(slope), float(intercept), variances


def predicted_slope(phase_noise, f_osc, nodes, offset=JITTER_OFFSET):
    """Accumulated timing variance a cycle, s^2, from a single-sided
    S_phi(f) = A/f^2: a phase diffusing at 2 pi^2 A rad^2/s."""
    s_phi = float(np.asarray(phase_noise(np.array([offset]), f_osc, nodes))[0])
    if not (math.isfinite(s_phi) and s_phi > 0):
        raise MeasureError(f"phase noise {s_phi!r} at {offset:g} Hz")
    return s_phi * offset ** 2 / (2 * f_osc ** 3)


def white_nodes(node_class, records):
    """Node noises with each node's mean white level and no flicker, the
    noise the cross-check run injects."""
    return [node_class(gamma=record.gamma, q_max=record.q_max,
                       white=np.full(record.gamma.size, float(np.mean(record.white))),
                       flicker=np.zeros(record.gamma.size))
            for record in records]


def jitter_check(corner, band, vctrl, work):
    """Lines comparing the accumulated jitter of a run with noise currents
    against the ISF prediction of model.noise."""
    try:
        from model.noise import NodeNoise, ring_phase_noise
    except ImportError as error:
        raise BenchError(f"the noise model does not import ({error})") from None

    found = measure_ring(corner, band, vctrl, work)
    f_osc, records, lines = found.f_osc_hz, found.records, found.lines
    cpu_before = children_cpu()

    period = 1.0 / f_osc
    step = max_step(period)
    hold = JITTER_HOLD_STEPS * step
    t_stop = LEAD_FROM + (JITTER_CYCLES + 1) * period
    data = ring_run(corner, work, "ring_jitter", band, vctrl, t_stop, SAVE_FROM, step,
                    noise_sources(records, hold))
    times, kinds = crossing_record(data)
    keep = times >= LEAD_FROM
    slope, intercept, variances = accumulated_jitter(times[keep], kinds[keep], period, JITTER_LAGS)
    parts = np.array_split(np.flatnonzero(keep), JITTER_PARTS)
    part_slopes = [accumulated_jitter(times[part], kinds[part], period, JITTER_LAGS)[0] for part in parts]
    spread = float(np.std(part_slopes, ddof=1) / math.sqrt(JITTER_PARTS))
    expected = predicted_slope(ring_phase_noise, f_osc, white_nodes(NodeNoise, records))

    cpu = children_cpu() - cpu_before
    lines += [
        f"jitter run: {JITTER_CYCLES} cycles, trrandom held {hold * 1e12:.3f} ps, seed from the header, CPU {cpu:.0f} s",
        "jitter run variance by lag (fs^2): " + " ".join(f"{value * 1e30:.0f}" for value in variances),
        f"accumulated jitter a cycle: run {math.sqrt(slope) * 1e15:.1f} fs, "
        f"ISF prediction {math.sqrt(expected) * 1e15:.1f} fs, intercept {intercept * 1e30:+.0f} fs^2",
        f"ratio run/prediction: variance {slope / expected:.3f} +- {spread / expected:.3f} "
        f"(from the slopes of {JITTER_PARTS} quarters), rms {math.sqrt(slope / expected):.3f}",
    ]
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def corner_for(name, work):
    args = SimpleNamespace(stand_in="", max_step=None, dir=str(work), mode="ringnoise", corner=name)
    return Corner(args)


def lock_point(corner):
    """Band and control voltage for the target, by the loop bench's search."""
    band = ring.search_band(corner)
    voltages, frequencies = ring.tuning_curve(corner, band)
    return band, ring.voltage_for(voltages, frequencies, ring.F_TARGET / 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["run", "jitter-check"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--dir", required=True)
    args = parser.parse_args(argv)
    work = Path(args.dir).resolve()
    corner = corner_for(args.corner, work)
    if (args.band is None) != (args.vctrl is None):
        raise SystemExit("give both --band and --vctrl, or neither")
    band, vctrl = (args.band, args.vctrl) if args.band is not None else lock_point(corner)
    try:
        if args.mode == "run":
            lines = measure_ring(corner, band, vctrl, work, sensitivities=True).lines
        else:
            lines = jitter_check(corner, band, vctrl, work)
    except (BenchError, MeasureError) as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
