# ============================================================================
# measure.py  Waveform and log measurements for the PLL benches
# ============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Vectors(dict):
    """Vectors by name, also found by their lowercase name."""

    def __missing__(self, name):
        lower = str(name).lower()
        for key in self.keys():
            if key.lower() == lower:
                return dict.__getitem__(self, key)
        raise MeasureError(f"no vector {name!r} (have {', '.join(self.keys())})")

    def __contains__(self, name):
        lower = str(name).lower()
        return any(key.lower() == lower for key in self.keys())


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _array(values, what, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{what} is not one-dimensional")
    if array.size < minimum:
        raise MeasureError(f"{what} has {array.size} values, needs {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinite values")
    return array


def _increasing(array, what):
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{what} is not strictly increasing")
    return array


def _waveform(t, v):
    t = _increasing(_array(t, "time", 2), "time")
    v = _array(v, "waveform", 2)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points, waveform {v.size}")
    return t, v


def _window(t, t_from, t_to):
    slack = 1e-9 * (t[-1] - t[0])
    if not t_from < t_to:
        raise MeasureError(f"empty window {t_from:g} to {t_to:g}")
    if t_from < t[0] - slack or t_to > t[-1] + slack:
        raise MeasureError(
            f"window {t_from:g} to {t_to:g} s lies outside the data "
            f"({t[0]:g} to {t[-1]:g} s)"
        )


# ----------------------------------------------------------------------------
# ngspice files and runs
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Vectors of a file written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")

    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise MeasureError(f"{path}: no header line starting with 'time'")
        if len(set(names)) != len(names):
            raise MeasureError(f"{path}: repeated vector names, wr_singlescale not set")
        lines = [line for line in handle if line.strip()]

    if len(lines) < 2:
        raise MeasureError(f"{path}: {len(lines)} data rows, needs at least 2")
    try:
        rows = np.loadtxt(lines, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled data ({error})") from None
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but {rows.shape[1]} columns")

    data = Vectors()
    for column, name in enumerate(names):
        values = rows[:, column]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: {name} holds NaN or infinite values")
        data[name] = values
    if np.any(np.diff(data["time"]) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return data


RAW_FIELDS = ("Flags", "No. Variables", "No. Points")


def read_raw(path):
    """Vectors of a binary raw file of one real plot, as ngspice's write gives it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    lines = content[:marker].decode(errors="replace").splitlines()

    # header
    fields = {}
    names = []
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in lines[index + 1:] if len(entry.split()) >= 3]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    missing = [field for field in RAW_FIELDS if field not in fields]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} in the header")
    if fields["Flags"] != "real":
        raise MeasureError(f"{path}: flags {fields['Flags']!r}, only real data is read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise MeasureError(f"{path}: garbled sizes in the header") from None
    if len(names) != count or not names or names[0] != "time":
        raise MeasureError(f"{path}: {len(names)} variables listed for {count}, or no time first")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names")

    # data
    body = content[marker + len(b"Binary:\n"):]
    if points < 2 or len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} data bytes for {points} points of {count} variables")
    rows = np.frombuffer(body, dtype="<f8").reshape(points, count)
    data = Vectors()
    for column, name in enumerate(names):
        values = rows[:, column].copy()
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: {name} holds NaN or infinite values")
        data[name] = values
    if np.any(np.diff(data["time"]) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return data


def check_end(data, t_stop, rel=1e-6):
    """Raise unless the run reached t_stop."""
    if "time" not in data:
        raise MeasureError("no time vector")
    t_end = _array(data["time"], "time")[-1]
    if t_end < t_stop * (1.0 - rel):
        raise MeasureError(f"run stopped at {t_end:g} s before its end at {t_stop:g} s")


FAULT_PATTERNS = ("timestep too small", "aborted", "singular matrix")


def _log_faults(text):
    faults = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        # Gmin or source stepping meets singular matrices on its way and
        # recovers. Such a warning stands only where no stepping completed
        # after it.
        if "singular matrix" in line.lower() and any(
            "stepping completed" in later.lower() for later in lines[index + 1:]
        ):
            continue
        # A printed figure may carry "error" in its name (lock_error = ...).
        figure_line = _figure_line(line)
        if figure_line and isinstance(figure_line[1], float):
            continue
        lower = line.lower()
        if "error" in lower.replace("no error", "") or any(
            pattern in lower for pattern in FAULT_PATTERNS
        ):
            faults.append(line.strip())
    return faults


def run_ngspice(deck, cwd, t_stop=None, outputs=()):
    """Run `ngspice -b deck` in cwd and return its log text."""
    cwd = Path(cwd)
    if not (cwd / deck).is_file():
        raise MeasureError(f"no deck {cwd / deck}")
    log_path = cwd / (Path(deck).name + ".log")

    # Old outputs are removed first, so that a file left by an earlier run
    # cannot pass as this run's result.
    for output in outputs:
        (cwd / output).unlink(missing_ok=True)

    try:
        with open(log_path, "w") as log:
            result = subprocess.run(
                ["ngspice", "-b", str(deck)], cwd=cwd, stdout=log, stderr=subprocess.STDOUT
            )
    except FileNotFoundError:
        raise MeasureError("ngspice is not on the PATH") from None
    text = log_path.read_text(errors="replace")

    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exit code {result.returncode}, see {log_path}")
    faults = _log_faults(text)
    if faults:
        raise MeasureError(f"{deck}: {faults[0]} (see {log_path})")

    for output in outputs:
        if not (cwd / output).is_file():
            raise MeasureError(f"{deck}: no output {cwd / output}")
        if t_stop is not None:
            check_end(read_wrdata(cwd / output), t_stop)
    return text


# ----------------------------------------------------------------------------
# Figures printed in a log
# ----------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)\s*(.*)$")
FIGURE_TAIL = re.compile(r"^(\w+\s*=\s*\S+\s*)*$")


def _figure_line(line):
    match = FIGURE_LINE.match(line)
    if not match or not FIGURE_TAIL.match(match.group(3)):
        return None
    name, value = match.group(1), match.group(2)
    try:
        value = float(value)
    except ValueError:
        pass
    return name, value


def _same_value(first, second):
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-5) or (
            math.isnan(first) and math.isnan(second)
        )
    return str(first) == str(second)


def parse_figures(text):
    """Figures from `name = number` lines, as floats or as the text printed."""
    figures = {}
    for line in text.splitlines():
        parsed = _figure_line(line)
        if parsed is None:
            continue
        name, value = parsed
        if name in figures and not _same_value(figures[name], value):
            raise MeasureError(f"figure {name} printed as {figures[name]} and {value}")
        figures[name] = value
    if not figures:
        raise MeasureError("no figures in the log")
    return figures


def figure(text, name):
    figures = parse_figures(text)
    if name not in figures:
        matches = [key for key in figures if key.lower() == name.lower()]
        if not matches:
            raise MeasureError(f"figure {name} missing from the log")
        name = matches[0]
    value = figures[name]
    if not isinstance(value, float) or not math.isfinite(value):
        raise MeasureError(f"figure {name} is not a number ({value!r})")
    return value


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated."""
    t, v = _waveform(t, v)
    if not math.isfinite(level):
        raise MeasureError(f"crossing level {level}")
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def differential(data, p, n):
    """v(p) - v(n), with p and n given as node or vector names."""

    def vector(name):
        if name in data:
            return np.asarray(data[name], dtype=float)
        if f"v({name})" in data:
            return np.asarray(data[f"v({name})"], dtype=float)
        raise MeasureError(f"no vector {name} or v({name})")

    return vector(p) - vector(n)


def frequency(t, v, level, t_from, t_to):
    """Frequency in Hz from the rising crossings inside the window."""
    t, v = _waveform(t, v)
    _window(t, t_from, t_to)
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size < 4:
        raise MeasureError(f"{edges.size} rising edges in the window, needs 3 cycles")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ----------------------------------------------------------------------------
# Phase error and lock
# ----------------------------------------------------------------------------

def phase_errors(ref_edges, div_edges, allow_slip=False):
    """Divider edge minus reference edge, positive when the divider lags.

    Reference edges before the first or after the last divider edge are
    left out, because their partner may lie outside the run.
    """
    reference = _increasing(_array(ref_edges, "reference edges", 2), "reference edges")
    divider = _increasing(_array(div_edges, "divider edges", 1), "divider edges")
    period = np.mean(np.diff(reference))

    times = reference[(reference >= divider[0]) & (reference <= divider[-1])]
    if times.size == 0:
        raise MeasureError("no reference edge between the first and last divider edges")

    # nearest divider edge
    after = np.clip(np.searchsorted(divider, times), 0, divider.size - 1)
    before = np.clip(after - 1, 0, divider.size - 1)
    later = divider[after] - times
    earlier = divider[before] - times
    errors = np.where(np.abs(earlier) < np.abs(later), earlier, later)

    slips = np.abs(errors) > period / 2
    if np.any(slips):
        if not allow_slip:
            first = times[np.argmax(slips)]
            raise MeasureError(
                f"{np.count_nonzero(slips)} reference edges without a divider edge "
                f"within half a period, first at {first:g} s"
            )
        errors = (errors + period / 2) % period - period / 2
    return times, errors


def lock_error_ps(errors, last=20):
    """Largest |phase error| over the last reference cycles, in ps."""
    errors = _array(errors, "phase errors")
    if last < 1:
        raise MeasureError(f"last must be at least 1, not {last}")
    if errors.size < last:
        raise MeasureError(f"{errors.size} phase errors, needs the last {last}")
    return float(np.max(np.abs(errors[-last:]))) * 1e12


def settle_time(times, errors, tolerance):
    """Time of the first sample after which |error| stays below tolerance."""
    times = _increasing(_array(times, "times"), "times")
    errors = _array(errors, "errors")
    if times.size != errors.size:
        raise MeasureError(f"{times.size} times but {errors.size} errors")
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance} is not positive")

    outside = np.flatnonzero(np.abs(errors) >= tolerance)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == errors.size - 1:
        raise MeasureError(f"error never settles within {tolerance:g}")
    return float(times[outside[-1] + 1])


def edges_per_period(boundaries, clock_edges):
    """Clock edges in each period from one boundary to the next.

    Boundaries are the divider's edges, which the clock's edges follow at a
    fixed delay. A clock edge that lies on a boundary could be counted in
    either period, so every boundary is moved by the same amount into the
    middle of the gap between clock edges: half a clock period past the
    clock edges' mean phase after the boundaries."""
    boundaries = _increasing(_array(boundaries, "boundaries", 2), "boundaries")
    clock = _increasing(_array(clock_edges, "clock edges", 2), "clock edges")
    period = float(np.median(np.diff(clock)))
    if clock[0] > boundaries[0] or clock[-1] < boundaries[-1] + period:
        raise MeasureError("clock edges do not span the boundaries")

    # shift into the gap
    following = clock[np.searchsorted(clock, boundaries, side="left")] - boundaries
    angle = np.angle(np.mean(np.exp(2j * np.pi * following / period)))
    shift = (angle / (2 * np.pi) + 0.5) % 1.0 * period
    return np.diff(np.searchsorted(clock, boundaries + shift, side="left"))


def phase_drift(times, errors, horizon):
    """Largest |error| that the slope reaches within horizon after the last error.

    A line is fitted to all the errors and to each half. Where the halves turn
    against each other, an error returning towards zero is a settling tail and
    reaches no further than the window's largest, and one moving away runs on
    with the later half's slope. Where both halves share the overall slope's
    sign and the later one is the smaller, the slope keeps shrinking by that
    ratio every half window. Otherwise it runs on unchanged, as a frequency
    offset would."""
    times = _increasing(_array(times, "times", 6), "times")
    errors = _array(errors, "errors", 6)
    if times.size != errors.size:
        raise MeasureError(f"{times.size} times but {errors.size} errors")
    if not horizon > 0:
        raise MeasureError(f"horizon {horizon} is not positive")

    slope = np.polyfit(times - times[0], errors, 1)[0]
    half = times.size // 2
    early = np.polyfit(times[:half] - times[0], errors[:half], 1)[0]
    late = np.polyfit(times[-half:] - times[-half], errors[-half:], 1)[0]
    length = times[half] - times[0]

    reach = horizon
    if late * early < 0:
        if late * errors[-1] < 0:
            return float(np.max(np.abs(errors)))
        slope = late
    elif late * slope > 0 and abs(late) < abs(early):
        ratio = late / early
        reach = length * ratio * (1.0 - ratio ** (horizon / length)) / (1.0 - ratio)
    return float(max(abs(errors[-1]), abs(errors[-1] + slope * reach)))


def spread_at(t, v, at_times):
    """Largest minus smallest value of a waveform at the given times."""
    t, v = _waveform(t, v)
    at_times = _array(at_times, "sample times", 2)
    if at_times.min() < t[0] or at_times.max() > t[-1]:
        raise MeasureError("sample times lie outside the waveform")
    samples = np.interp(at_times, t, v)
    return float(samples.max() - samples.min())


def overlap_widths(t, first, second, level):
    """Widths of the pulses during which both waveforms are above level."""
    t, first = _waveform(t, first)
    _, second = _waveform(t, second)
    both = np.minimum(first, second)
    rises = crossings(t, both, level, "rise")
    falls = crossings(t, both, level, "fall")
    falls = falls[falls > rises[0]] if rises.size else falls
    count = min(rises.size, falls.size)
    if count == 0:
        raise MeasureError("the waveforms are never both above the level")
    widths = falls[:count] - rises[:count]
    if np.any(widths <= 0):
        raise MeasureError("overlap pulses out of order")
    return widths


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def spur_dbc(edges, f_ref, t_from, t_to, degree=1):
    """Single-sideband reference spur of a clock from its rising edges.

    The ideal clock is a polynomial fit of the edge times of the given
    degree, 1 for a settled clock. A higher degree takes off a loop's slow
    correction, which lies well below f_ref."""
    edges = _increasing(_array(edges, "clock edges", 2), "clock edges")
    if not t_from < t_to:
        raise MeasureError(f"empty window {t_from:g} to {t_to:g}")

    # whole reference periods
    periods = math.floor((t_to - t_from) * f_ref + 1e-9)
    if periods < 4:
        raise MeasureError(f"{periods} reference periods in the window, needs 4")
    t_end = t_from + periods / f_ref
    inside = edges[(edges >= t_from) & (edges < t_end)]
    if inside.size < 8:
        raise MeasureError(f"{inside.size} clock edges in the window")

    # coverage and missing edges
    intervals = np.diff(inside)
    mean_period = np.mean(intervals)
    if inside[0] - t_from > mean_period or t_end - inside[-1] > mean_period:
        raise MeasureError("clock edges do not cover the spur window")
    if np.any(np.abs(intervals - mean_period) > 0.5 * mean_period):
        raise MeasureError("clock edge missing or doubled in the spur window")

    # ideal clock fit
    if degree not in (1, 2, 3):
        raise MeasureError(f"the ideal clock's degree must be 1 to 3, not {degree}")
    index = np.arange(inside.size)
    fit = np.polyfit(index, inside, degree)
    time_error = inside - np.polyval(fit, index)
    phase = 2 * np.pi * time_error / np.polyfit(index, inside, 1)[0]

    # f_ref component of the phase
    amplitude = 2 * np.abs(np.sum(phase * np.exp(-2j * np.pi * f_ref * inside))) / inside.size
    if not amplitude > 0:
        raise MeasureError("spur amplitude is zero")
    return 20 * math.log10(amplitude / 2)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def mean_power_mw(t, current, vdd, t_from, t_to):
    """Mean supply power in mW from the current through the supply source.

    ngspice gives the current into the source's positive node, which is
    negative while the source delivers power.
    """
    t, current = _waveform(t, current)
    _window(t, t_from, t_to)
    if not vdd > 0:
        raise MeasureError(f"supply voltage {vdd} is not positive")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.interp(times, t, current)

    mean_current = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t_to - t_from)
    power = -vdd * mean_current * 1e3
    if not power > 0:
        raise MeasureError(f"supply power {power:g} mW is not positive, check probe and sign")
    return power


# ----------------------------------------------------------------------------
# Tuning bands
# ----------------------------------------------------------------------------

BAND_TARGET_GHZ = (3.0, 4.5)


def band_figures(table):
    """Range and least adjacent overlap near the target from (band, f, f) in GHz."""
    rows = list(table)
    if len(rows) < 2:
        raise MeasureError(f"{len(rows)} bands in the table, needs 2")

    ranges = []
    for expected, row in enumerate(rows):
        if len(row) != 3:
            raise MeasureError(f"band row {row!r} is not (band, f, f)")
        band, first, second = row
        if band != expected:
            raise MeasureError(f"band {band} where band {expected} belongs")
        first, second = float(first), float(second)
        if not (math.isfinite(first) and math.isfinite(second)) or min(first, second) <= 0:
            raise MeasureError(f"band {band}: frequencies {first}, {second} GHz")
        if first == second:
            raise MeasureError(f"band {band} has no tuning span")
        ranges.append((min(first, second), max(first, second)))

    low_target, high_target = BAND_TARGET_GHZ
    overlaps = []
    for (low, high), (next_low, next_high) in zip(ranges, ranges[1:]):
        near_target = (low <= high_target and high >= low_target) or (
            next_low <= high_target and next_high >= low_target
        )
        if near_target:
            common = min(high, next_high) - max(low, next_low)
            overlaps.append(common / min(high - low, next_high - next_low) * 100)
    if not overlaps:
        raise MeasureError("no band reaches 3.0 to 4.5 GHz")

    return {
        "f_low_ghz": min(low for low, _ in ranges),
        "f_high_ghz": max(high for _, high in ranges),
        "band_overlap_pct": min(overlaps),
    }
