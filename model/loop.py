# ============================================================================
# loop.py  Loop gain, phase margin and bandwidth of the PLL
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

BANDS = 32
DECADES = 3          # grid reaches this far either side of the natural frequency
POINTS_PER_DECADE = 500
BISECTIONS = 80


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Loop:
    icp: float       # A
    r: float         # ohm
    c1: float        # F, in series with r
    c2: float        # F, across the filter
    kvco: float      # Hz/V, magnitude
    ratio: int
    delay: float     # s, the PFD's sampling delay, half a reference period

    def __post_init__(self):
        values = (self.icp, self.r, self.c1, self.c2, self.kvco, self.ratio, self.delay)
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"loop values must be finite: {values}")
        if min(self.icp, self.r, self.c1, self.kvco, self.ratio) <= 0 or min(self.c2, self.delay) < 0:
            raise ModelError(f"loop values out of range: {values}")


@dataclass(frozen=True)
class LoopFigures:
    bandwidth_hz: float
    phase_margin_deg: float
    crossover_hz: float
    kvco_hz_per_v: float


# ----------------------------------------------------------------------------
# Transfer functions
# ----------------------------------------------------------------------------

def impedance(loop, s):
    c = loop.c1 + loop.c2
    return (1 + s * loop.r * loop.c1) / (s * c * (1 + s * loop.r * loop.c1 * loop.c2 / c))


def open_loop(loop, f, delay=None):
    delay = loop.delay if delay is None else delay
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return loop.icp / (2 * np.pi) * impedance(loop, s) * (2 * np.pi * loop.kvco / s) / loop.ratio * np.exp(-s * delay)


def closed_loop(loop, f):
    g = open_loop(loop, f)
    return loop.ratio * g / (1 + g)


def open_loop_phase_deg(loop, f):
    """Unwrapped, because the delay alone can pass -180 degrees."""
    return np.degrees(np.angle(open_loop(loop, f, delay=0.0))) - 360.0 * np.asarray(f) * loop.delay


# ----------------------------------------------------------------------------
# Crossover, margin and bandwidth
# ----------------------------------------------------------------------------

def _grid(loop):
    natural = math.sqrt(loop.icp * loop.kvco / (loop.ratio * (loop.c1 + loop.c2))) / (2 * math.pi)
    centre = math.log10(natural)
    return np.logspace(centre - DECADES, centre + DECADES, 2 * DECADES * POINTS_PER_DECADE + 1)


def _fall_below(grid, magnitude, level, start=0):
    """Bisection in log frequency between the grid points around the first fall below level."""
    values = magnitude(grid)
    below = np.flatnonzero(values[start:] < level)
    if below.size == 0 or start + below[0] == 0:
        raise ModelError(f"no fall below {level:g} inside {grid[0]:g} to {grid[-1]:g} Hz")
    low, high = math.log(grid[start + below[0] - 1]), math.log(grid[start + below[0]])
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if magnitude(math.exp(middle)) < level:
            high = middle
        else:
            low = middle
    return math.exp(0.5 * (low + high))


def crossover_hz(loop):
    return _fall_below(_grid(loop), lambda f: np.abs(open_loop(loop, f)), 1.0)


def phase_margin_deg(loop):
    return 180.0 + float(open_loop_phase_deg(loop, crossover_hz(loop)))


def bandwidth_hz(loop):
    """H(0) is N for a type-II loop, so the level is N/sqrt(2), searched above the peak."""
    grid = _grid(loop)
    magnitude = lambda f: np.abs(closed_loop(loop, f))  # noqa: E731
    peak = int(np.argmax(magnitude(grid)))
    return _fall_below(grid, magnitude, loop.ratio / math.sqrt(2), start=peak)


def figures(loop):
    return LoopFigures(bandwidth_hz(loop), phase_margin_deg(loop), crossover_hz(loop), loop.kvco)


# ----------------------------------------------------------------------------
# Parameter table
# ----------------------------------------------------------------------------

def _table(params, key, shape):
    if key not in params:
        raise ModelError(f"parameter {key} is missing")
    try:
        array = np.asarray(params[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"parameter {key} is not numeric") from error
    if shape is None and array.ndim == 1:
        shape = array.shape
    if array.shape != shape:
        raise ModelError(f"parameter {key} has shape {array.shape}, needs {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"parameter {key} holds NaN or infinite values")
    return array


def curve_kvco(voltages, frequencies, vctrl, name="the curve"):
    """Slope of the curve segment that holds vctrl, from the two points around it.

    A point on a curve voltage takes the segment above it, and the last point the
    segment below. The ring's frequency falls as vctrl rises, and the magnitude is returned."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size < 2 or np.any(~(np.diff(voltages) > 0)):
        raise ModelError("vctrl_v must hold at least two increasing voltages")
    if frequencies.shape != voltages.shape or not np.all(np.isfinite(frequencies)):
        raise ModelError(f"{name} needs one finite frequency at each of its {voltages.size} voltages")
    if not voltages[0] <= vctrl <= voltages[-1]:
        raise ModelError(f"vctrl {vctrl:g} V outside the table, {voltages[0]:g} to {voltages[-1]:g} V")
    i = min(int(np.searchsorted(voltages, vctrl, side="right")) - 1, voltages.size - 2)
    slope = (frequencies[i + 1] - frequencies[i]) / (voltages[i + 1] - voltages[i])
    if not slope < 0:
        raise ModelError(f"{name} frequency does not fall with vctrl near {vctrl:g} V")
    return -slope


def local_kvco(params, band, vctrl):
    """curve_kvco of one band of the parameter table."""
    voltages = _table(params, "vctrl_v", None)
    frequencies = _table(params, "freq_hz", (BANDS, voltages.size))
    if band not in range(BANDS):
        raise ModelError(f"band {band} outside 0 to {BANDS - 1}")
    return curve_kvco(voltages, frequencies[band], vctrl, f"band {band}")


def loop_at(params, band, vctrl_lock, trim_code, ratio):
    if trim_code not in range(BANDS):
        raise ModelError(f"trim code {trim_code} outside 0 to {BANDS - 1}")
    up = _table(params, "icp_up_a", (BANDS,))[trim_code]
    down = _table(params, "icp_dn_a", (BANDS,))[trim_code]
    f_ref = float(_table(params, "f_ref_hz", ()))
    if not f_ref > 0:
        raise ModelError(f"reference frequency {f_ref:g} Hz must be positive")
    return Loop(icp=0.5 * (up + down), r=float(_table(params, "r_ohm", ())), c1=float(_table(params, "c1_f", ())),
                c2=float(_table(params, "c2_f", ())), kvco=local_kvco(params, band, vctrl_lock), ratio=ratio,
                delay=0.5 / f_ref)


def bandwidth_figures(params, band, vctrl_lock, trim_code, ratio):
    return figures(loop_at(params, band, vctrl_lock, trim_code, ratio))
