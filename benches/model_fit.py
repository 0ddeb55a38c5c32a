# ============================================================================
# model_fit.py  Model parameters, model rows and the typical set check
# ============================================================================

import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop, run_model  # noqa: E402
import rundir  # noqa: E402
from bench_common import BenchError, split_subcircuits  # noqa: E402

F_REF = 250e6
RATIOS = (12, 14, 16, 18)
RELOCK_RATIO = 16
TRIM_CODES = 32
BANDS = 32

# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------
FORCE_R = 2.6e3         # ladder tap and closed switch, before rscale
LEAKAGE = 1e-9          # floor where the pump deck reads less


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def header_params(header):
    params = {}
    for line in header.splitlines():
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line) if line.lower().startswith(".param") else []:
            params[name.lower()] = value
    return params


def at_locked_corner(header, name):
    """True where the header holds the locked corner's own temperature, vdd
    and params; False where a run changes one of them (--at, a crossing)."""
    corner = rundir.corners().get(name)
    if corner is None:
        raise BenchError(f"no locked corner {name!r}")
    held = {key: spice_number(value) for key, value in header_params(header).items()}
    temps = [line.split() for line in header.splitlines() if line.lower().startswith(".temp")]
    if len(temps) == 1 and len(temps[0]) == 2:
        held["temp"] = spice_number(temps[0][1])
    wanted = {"temp": float(corner["temp"]), "vdd": float(corner["vdd"])}
    wanted |= {key.lower(): float(value) for key, value in corner["params"].items()}
    missing = sorted(set(wanted) - set(held))
    if missing:
        raise BenchError(f"the header holds no {', '.join(missing)}")
    return all(abs(held[key] - value) <= 1e-9 * max(abs(value), 1e-30) for key, value in wanted.items())


def element_value(text, params):
    """Value of {number*name} or a plain number."""
    match = re.fullmatch(r"\{\s*([^*\s]+)\s*\*\s*(\w+)\s*\}", text.strip())
    if match:
        name = match.group(2).lower()
        if name not in params:
            raise BenchError(f"no parameter {name} in the header")
        return spice_number(match.group(1)) * spice_number(params[name])
    return spice_number(text)


def filter_values(cells, header):
    """R, C1 and C2 of the loop filter as simulated at the corner.

    R runs from vctrl to the zero node, C1 from the zero node to vss and C2
    from vctrl to vss. The {cwire} loads are left out."""
    block = split_subcircuits(cells).get("filter")
    if block is None:
        raise BenchError("the netlist holds no filter subcircuit")
    lines = block.splitlines()
    ports = lines[0].split()[2:]
    if len(ports) != 2:
        raise BenchError(f"filter ports {ports}, needs vctrl and vss")
    vctrl, vss = (port.lower() for port in ports)
    params = header_params(header)

    resistors, capacitors = [], []
    for line in lines[1:]:
        fields = line.split("$")[0].split()
        if len(fields) < 4 or fields[0][0].lower() not in "rc" or "cwire" in fields[3].lower():
            continue
        element = (fields[1].lower(), fields[2].lower(), element_value(fields[3], params))
        (resistors if fields[0][0].lower() == "r" else capacitors).append(element)
    if len(resistors) != 1 or len(capacitors) != 2:
        raise BenchError(f"filter has {len(resistors)} resistors and {len(capacitors)} capacitors, needs 1 and 2")

    first, second, r = resistors[0]
    if vctrl not in (first, second):
        raise BenchError("the filter resistor does not touch vctrl")
    zero = second if first == vctrl else first
    by_node = {frozenset((a, b)): value for a, b, value in capacitors}
    c1 = by_node.get(frozenset((zero, vss)))
    c2 = by_node.get(frozenset((vctrl, vss)))
    if c1 is None or c2 is None:
        raise BenchError("the filter capacitors are not from the zero node and vctrl to vss")
    return r, c1, c2


# ----------------------------------------------------------------------------
# Pump reference
# ----------------------------------------------------------------------------
def pump_unit_target(cells, header, vdd):
    """The unit current that the pump's reference amplifier sets, the divider's
    share of vdd across Rset, from the cp subcircuit at the corner."""
    block = split_subcircuits(cells).get("cp")
    if block is None:
        raise BenchError("the netlist holds no cp subcircuit")
    params = header_params(header)
    values = {}
    for line in block.splitlines()[1:]:
        fields = line.split("$")[0].split()
        if len(fields) >= 4 and fields[0].lower() in ("rdt", "rdb", "rset"):
            if fields[0].lower() in values:
                raise BenchError(f"cp holds {fields[0]} twice")
            values[fields[0].lower()] = element_value(fields[3], params)
    missing = sorted({"rdt", "rdb", "rset"} - set(values))
    if missing:
        raise BenchError(f"cp lacks the reference resistors {missing}")
    if min(values.values()) <= 0 or not vdd > 0:
        raise BenchError("the pump reference needs positive resistors and vdd")
    return vdd * values["rdb"] / (values["rdt"] + values["rdb"]) / values["rset"]


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------
def parameters(corner_name, vdd, header, cells, ring_table, unwanted, pump, pfd, divider):
    """The model's parameter set from the block figures of one corner."""
    vctrl, freq = ring_table
    bands, ratios = unwanted
    r, c1, c2 = filter_values(cells, header)
    if "rscale" not in header_params(header):
        raise BenchError("corner header gives no rscale")
    rscale = spice_number(header_params(header)["rscale"])
    if len(freq) != BANDS or any(len(row) != len(vctrl) for row in freq):
        raise BenchError(f"ring table is not {BANDS} bands by {len(vctrl)} voltages")
    if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
        raise BenchError("ring table voltages are not increasing")
    for key in ("icp_up_a", "icp_dn_a"):
        if len(pump[key]) != TRIM_CODES:
            raise BenchError(f"pump figures hold {len(pump[key])} codes in {key}")
    params = {
        "corner": corner_name,
        "vdd": vdd,
        "f_ref_hz": F_REF,
        "vctrl_v": list(vctrl),
        "freq_hz": [list(row) for row in freq],
        "unwanted_bands": list(bands),
        "unwanted_ratio": list(ratios),
        "icp_up_a": list(pump["icp_up_a"]),
        "icp_dn_a": list(pump["icp_dn_a"]),
        "pump_mismatch": pump["pump_mismatch"],
        "compliance_v": list(pump["compliance_v"]),
        "pfd_reset_s": pfd["pfd_reset_s"],
        "divider_max_hz": divider["divider_max_hz"],
        "r_ohm": r,
        "c1_f": c1,
        "c2_f": c2,
        "force_v": [0.40 * vdd, 0.50 * vdd, 0.60 * vdd],
        "force_r_ohm": FORCE_R * rscale,
        "leak_a": max(abs(pump.get("leak_a", 0.0)), LEAKAGE),
    }
    for key, value in params.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise BenchError(f"model parameter {key} is {value}")
    return params


def write_parameters(params, path):
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Model rows
# ----------------------------------------------------------------------------
def calibrated_loop(params, ratio, work):
    """Cold start of the real logic in the model at the ratio, and the loop
    figures at the band, trim code and lock point that it reached."""
    try:
        start = run_model.calibrate(params, ratio, work)
    except run_model.ModelError as error:
        raise BenchError(f"model cold start at N = {ratio}: {error}") from None
    if not start["lock"] or start["fault"]:
        raise BenchError(f"model cold start at N = {ratio} did not lock (band {start['band']}, "
                         f"trim {start['trim']}, fault {start['fault']})")
    try:
        figures = loop.bandwidth_figures(params, start["band"], start["vctrl_lock_v"], start["trim"], ratio)
    except loop.ModelError as error:
        raise BenchError(f"loop figures at N = {ratio}: {error}") from None
    return start, figures


def model_rows(params, work, workers=2):
    """Bandwidth and phase margin over the four ratios, and relock at N = 16.

    Returns (figures, lines, starts): figures holds the rows' values, lines
    one line of detail per ratio, and starts the cold start at each ratio."""
    # one build before the parallel runs, which would otherwise each start one
    try:
        run_model.build(work)
    except run_model.ModelError as error:
        raise BenchError(f"model build: {error}") from None
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda ratio: calibrated_loop(params, ratio, work), RATIOS))
    lines = []
    loops = {}
    for ratio, (start, figures) in zip(RATIOS, results):
        loops[ratio] = (figures.bandwidth_hz, figures.phase_margin_deg)
        lines.append(f"model N={ratio}: band {start['band']} trim {start['trim']} "
                     f"counts {start['count_lo']}/{start['count_hi']} vctrl {start['vctrl_lock_v']:.4f} V "
                     f"kvco {figures.kvco_hz_per_v / 1e9:.3f} GHz/V bandwidth {figures.bandwidth_hz / 1e6:.3f} MHz "
                     f"margin {figures.phase_margin_deg:.2f} deg lock {start['lock_time_s'] * 1e6:.2f} us")

    try:
        again = run_model.relock(params, RELOCK_RATIO, work)
    except run_model.ModelError as error:
        raise BenchError(f"model relock: {error}") from None
    if not again["relock_s"] > 0 or again["fault"]:
        raise BenchError(f"model relock at N = {RELOCK_RATIO} did not relock (fault {again['fault']})")
    lines.append(f"model relock N={RELOCK_RATIO}: {again['relock_s'] * 1e6:.3f} us, "
                 f"lowest vctrl in the loss {again['vctrl_min_loss_v']:.4f} V")

    rows = row_figures(loops, again["relock_s"])
    return rows, lines, {ratio: start for ratio, (start, _) in zip(RATIOS, results)}


def row_figures(loops, relock_s):
    """The model rows from {ratio: (bandwidth_hz, phase_margin_deg)} over
    every ratio and the relock time in seconds."""
    missing = [ratio for ratio in RATIOS if ratio not in loops]
    if missing:
        raise BenchError(f"model rows lack N = {missing}")
    unknown = sorted(set(loops) - set(RATIOS))
    if unknown:
        raise BenchError(f"model rows hold N = {unknown}, outside {RATIOS}")
    for ratio in RATIOS:
        try:
            bandwidth, margin = (float(value) for value in loops[ratio])
        except (TypeError, ValueError):
            raise BenchError(f"model figures at N = {ratio} are {loops[ratio]!r}") from None
        if not (math.isfinite(bandwidth) and bandwidth > 0 and math.isfinite(margin)):
            raise BenchError(f"model figures at N = {ratio} are {bandwidth:g} Hz and {margin:g} deg")
    if not (isinstance(relock_s, (int, float)) and math.isfinite(relock_s) and relock_s > 0):
        raise BenchError(f"model relock time is {relock_s!r}")

    bandwidths = [float(loops[ratio][0]) for ratio in RATIOS]
    margins = [float(loops[ratio][1]) for ratio in RATIOS]
    return {
        "bandwidth_min_mhz": min(bandwidths) / 1e6,
        "bandwidth_max_mhz": max(bandwidths) / 1e6,
        "phase_margin_deg": min(margins),
        "relock_us": relock_s * 1e6,
    }


# ----------------------------------------------------------------------------
# Committed typical set
# ----------------------------------------------------------------------------
TYPICAL_CORNER = "tt"

# The ring tables of one circuit differ by up to 1e-4 between one and two
# stepped runs, while the tuning passives tried on the ring moved the
# middle-force frequencies by about 3e-3 at tt. The bound sits ten times above
# the one and three times below the other.
TYPICAL_BOUND = 1e-3

# The pump mismatch is itself a share of the pump current and lies near zero,
# so its plain difference is taken.
SHARES = ("pump_mismatch",)


def flat_values(name, value):
    """{label: number} of one parameter, lists unrolled by index."""
    if isinstance(value, list):
        values = {}
        for index, item in enumerate(value):
            values |= flat_values(f"{name}[{index}]", item)
        return values
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"model parameter {name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise BenchError(f"model parameter {name} is {value}")
    return {name: float(value)}


def typical_difference(fit, committed):
    """Largest relative difference between a fit and the committed set over
    every parameter of the model's set, and where it lies (None when the two
    sets are equal)."""
    for side, params in (("fit", fit), ("committed set", committed)):
        if not isinstance(params, dict):
            raise BenchError(f"the {side} is not a parameter set")
        missing = [key for key in run_model.KEYS if key not in params]
        if missing:
            raise BenchError(f"the {side} lacks {', '.join(missing)}")

    worst, where = 0.0, None
    for key, kind in run_model.KEYS.items():
        if kind is str:
            if fit[key] != committed[key]:
                raise BenchError(f"{key} is {fit[key]!r} in the fit and {committed[key]!r} in the committed set")
            continue
        ours, theirs = flat_values(key, fit[key]), flat_values(key, committed[key])
        if ours.keys() != theirs.keys():
            raise BenchError(f"{key} holds {len(ours)} values in the fit and {len(theirs)} in the committed set")
        for label, value in ours.items():
            other = theirs[label]
            scale = 1.0 if key in SHARES else max(abs(value), abs(other))
            difference = abs(value - other) / scale if scale > 0 else 0.0
            if difference > worst:
                worst, where = difference, label
    return worst, where


def committed_parameters(path=run_model.PARAMS_TYPICAL):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"committed model set {path}: {error}") from None


def typical_report(fit, path=run_model.PARAMS_TYPICAL, refit=False):
    """(figures, lines, failure) of the fit against the committed set. A run
    with refit makes the committed set, so it prints and does not judge."""
    refit_line = "typical_set_diff_pct is not judged in this run, which makes the committed set (--refit)."
    try:
        difference, where = typical_difference(fit, committed_parameters(path))
    except BenchError as error:
        # An unreadable old set must not stop a refit, for example one left
        # empty by a failed make model-params.
        if not refit:
            raise
        return {}, [f"typical_set_diff_pct is not printed, because the committed set cannot be compared ({error}).",
                    refit_line], None

    bound = 100 * TYPICAL_BOUND
    place = f"It lies at {where}" if where else "Every parameter is equal"
    lines = ["typical_set_diff_pct is the largest relative difference between this run's fit and the committed "
             "model/params_typical.json over every parameter of the model's set, with the pump mismatch taken as "
             f"a plain difference of its share. {place}. It is printed at tt only because the committed set is "
             f"the typical one, and fails above {bound:g}%."]
    failure = None
    if refit:
        lines.append(refit_line)
    elif difference > TYPICAL_BOUND:
        failure = (f"the committed model/params_typical.json differs from this run's fit by {100 * difference:.4f}% "
                   f"at {where}, above {bound:g}%, so make model-params is due")
    return {"typical_set_diff_pct": 100 * difference}, lines, failure
