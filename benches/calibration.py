# ============================================================================
# calibration.py  The logic's band search and pump trim on ring curves
# ============================================================================

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import ring  # noqa: E402
from bench_common import BenchError  # noqa: E402
from rtl import band_limits  # noqa: E402

RTL = ROOT / "rtl"
TRIM_CODES = range(1, 32)
FORCE_LO, FORCE_HI = 0.40, 0.60
NEIGHBOURS = 1
EXTEND = 2

# The logic's count of a window is a whole number within one of the
# unrounded count, and in the model the forced vctrl is still settling
# through R and C1 when a trim window starts, which moves a count by up to
# about 0.4 at ss. Every whole count within COUNT_SPREAD of the unrounded
# count and one above is taken as possible.
COUNT_SPREAD = 0.5

# ----------------------------------------------------------------------------
# Constants of the logic
# ----------------------------------------------------------------------------
# Each value is the default of a parameter in the RTL. pll_ctrl.sv must take
# every one of these modules without a parameter override, or the defaults
# would not be what the logic runs with.
RULE_SOURCES = {
    "search_window": ("freq_counter", "SHORT_WINDOW"),
    "trim_window":   ("freq_counter", "LONG_WINDOW"),
    "search_target": ("band_search", "TARGET"),
    "lock_target":   ("lock_point", "TARGET"),
    "trim_k":        ("pump_trim", "TRIM_K"),
    "gain_min":      ("pump_trim", "GAIN_MIN"),
    "gain_max":      ("pump_trim", "GAIN_MAX"),
}


@dataclass(frozen=True)
class Rules:
    search_window: int
    trim_window: int
    search_target: int
    lock_target: int
    trim_k: int
    gain_min: int
    gain_max: int


@dataclass(frozen=True, order=True)
class Start:
    band: int
    code: int
    moved: int


def rtl_parameter(text, name, where):
    found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)(?![\w.])", text)
    if len(found) != 1:
        raise BenchError(f"{where}: {len(found)} defaults of parameter {name}, needs one")
    return int(found[0])


def logic_rules(rtl=RTL):
    top = (Path(rtl) / "pll_ctrl.sv").read_text()
    values = {}
    for key, (module, name) in RULE_SOURCES.items():
        if len(re.findall(rf"^\s*{module}\s+u_\w+\s*\(", top, re.M)) != 1:
            raise BenchError(f"pll_ctrl.sv does not hold one {module} without a parameter override")
        path = Path(rtl) / f"{module}.sv"
        values[key] = rtl_parameter(path.read_text(), name, path.name)
    return Rules(**values)


# ----------------------------------------------------------------------------
# Counts and trim
# ----------------------------------------------------------------------------
def window_count(frequency, cycles, ratio, f_ref):
    """Divider periods in a window of reference cycles, unrounded."""
    return frequency * cycles / (ratio * f_ref)


def count_choices(count, spread=COUNT_SPREAD):
    """Whole counts that the logic can hold for an unrounded count."""
    check_count(count)
    return list(range(math.floor(count - spread), math.floor(count + spread) + 2))


def likely_count(count):
    """The whole count that the counter holds most often, as a list of one
    in the form of count_choices.

    A window of c divider periods holds floor(c) + 1 counted edges with a
    chance equal to the fraction of c, and floor(c) otherwise, when the
    divider's phase at the window's start is spread evenly. The nearer whole
    count is therefore the likelier, and a fraction of exactly one half is
    taken upward."""
    check_count(count)
    return [math.floor(count + 0.5)]


def check_count(count):
    if not (isinstance(count, (int, float)) and math.isfinite(count) and count > 0):
        raise BenchError(f"unrounded count {count!r} is not a positive number")


def trim_code(gain, rules):
    """pump_trim.sv's code, the largest c in 1..31 with (2c - 1) * gain <= 2 * TRIM_K."""
    if not rules.gain_min <= gain <= rules.gain_max:
        raise BenchError(f"gain of {gain:.2f} counts outside {rules.gain_min} to {rules.gain_max}, "
                         f"the logic would raise fault")
    code = TRIM_CODES[0]
    while code < TRIM_CODES[-1] and (2 * code + 1) * gain <= 2 * rules.trim_k:
        code += 1
    return code


def band_move(count_lo, count_hi, rules):
    """lock_point.sv's move: +1 when the counts extrapolate short of the
    target at 0.35 of vdd, -1 when the count at 0.60 of vdd passes it."""
    if 5 * count_lo - count_hi < 4 * rules.lock_target:
        return 1
    if count_hi > rules.lock_target:
        return -1
    return 0


def level_index(voltages, level):
    matches = [index for index, voltage in enumerate(voltages) if abs(voltage - level) < 5e-5]
    if len(matches) != 1:
        raise BenchError(f"the curves hold no point at the force level {level:.4f} V")
    return matches[0]


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------
def search(middles, ratio, rules, f_ref, choices=count_choices):
    """Bands that the band search can keep, from the run bands' frequencies at force_mid.

    The search walks up from band 0 until a count reaches the target and
    keeps the nearer of the last two bands, the upper one on a tie. Returns
    (bands kept, None) when every walk that the whole counts allow ends
    inside the bands run, or (None, band) with the next band to run. The
    bands below the lowest one run are taken to count less than it, which
    holds when the frequency rises with the band, as it must across the
    bands run."""
    bands = sorted(middles)
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise BenchError(f"bands {bands} run for the search are not consecutive")
    counts = [window_count(middles[band], rules.search_window, ratio, f_ref) for band in bands]
    if any(not later > earlier for earlier, later in zip(counts, counts[1:])):
        raise BenchError(f"the frequency at force_mid does not rise over bands {bands}")
    held = [choices(count) for count in counts]
    target = rules.search_target
    if bands[0] > 0 and max(held[0]) >= target:
        return None, bands[0] - 1

    kept, previous = set(), []
    for band, counts in zip(bands, held):
        for count in counts:
            if count < target:
                continue
            if not previous:
                kept.add(band)
            for last in previous:
                kept.add(band - 1 if target - last < count - target else band)
        previous = [count for count in counts if count < target]
        if not previous:
            return sorted(kept), None
    if bands[-1] < ring.BANDS - 1:
        return None, bands[-1] + 1
    return sorted(kept | {bands[-1]}), None


def hint_band(table_text, name, target_hz):
    """The band that a committed table at force_mid points to, where the runs start."""
    try:
        frequencies = band_limits.read_corner(table_text, name)
    except band_limits.TableError as error:
        raise BenchError(str(error)) from None
    return ring.pick_band([frequencies[band] * 1e9 for band in range(ring.BANDS)], target_hz)


def span(band, below, above):
    return list(range(max(band - below, 0), min(band + above, ring.BANDS - 1) + 1))


def trim_counts(curve, voltages, vdd, rules, ratio, f_ref):
    """Unrounded trim-window counts of a band's curve at force_lo and force_hi."""
    return tuple(window_count(curve[level_index(voltages, level * vdd)], rules.trim_window, ratio, f_ref)
                 for level in (FORCE_LO, FORCE_HI))


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------
def calibrate(curves_for, hint, voltages, vdd, ratio, rules, f_ref, choices=count_choices):
    """Every band and trim code that the logic can reach at the ratio.

    curves_for(bands) runs the ring at those bands and returns {band:
    frequencies in Hz at voltages}. The first run holds the hint band and
    its neighbours, and a search that leaves them runs EXTEND more bands
    that way. choices(count) gives the whole counts taken for an unrounded
    count, and with likely_count one start is left. Returns (sorted Starts,
    every curve run)."""
    curves = dict(curves_for(span(hint, NEIGHBOURS, NEIGHBOURS)))
    middle = level_index(voltages, 0.5 * vdd)
    while True:
        kept, missing = search({band: curve[middle] for band, curve in curves.items()}, ratio, rules, f_ref,
                               choices)
        if kept is not None:
            break
        down = missing < min(curves)
        curves |= curves_for(span(missing, EXTEND - 1 if down else 0, 0 if down else EXTEND - 1))

    # trim, then one band move and trim again
    waiting = [(band, 0) for band in kept]
    starts, queued = set(), set(waiting)
    while waiting:
        band, moved = waiting.pop(0)
        if band not in curves:
            curves |= curves_for([band])
        count_lo, count_hi = trim_counts(curves[band], voltages, vdd, rules, ratio, f_ref)
        for lo in choices(count_lo):
            for hi in choices(count_hi):
                code = trim_code(lo - hi, rules)
                move = band_move(lo, hi, rules)
                if move == 0:
                    starts.add(Start(band, code, moved))
                elif moved or not 0 <= band + move < ring.BANDS:
                    raise BenchError(f"band {band} can miss the target after the trim (counts {lo}/{hi}), "
                                     f"on which the logic raises fault")
                elif (band + move, move) not in queued:
                    queued.add((band + move, move))
                    waiting.append((band + move, move))
    return sorted(starts), curves
