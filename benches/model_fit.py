# ============================================================================
# model_fit.py  Model parameters from block runs, and the model rows
# ============================================================================

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import run_model  # noqa: E402
from bench_common import BenchError  # noqa: E402

F_REF = 250e6
RATIOS = (12, 14, 16, 18)
RELOCK_RATIO = 16
TRIM_CODES = 32
BANDS = 32

# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------
# Nominal values of spice/filter.sp, before the corner's scale factors.
FILTER_R = 6.0e3
FILTER_C1 = 16e-12
FILTER_C2 = 0.9e-12
FORCE_R = 2.6e3
LEAKAGE = 1e-9          # floor where the pump deck reads less


def corner_scales(header):
    """rscale and cscale from the corner's header text."""
    scales = {}
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1] in ("rscale", "cscale"):
            scales[words[1]] = float(words[2])
    for name in ("rscale", "cscale"):
        if name not in scales or not scales[name] > 0:
            raise BenchError(f"corner header gives no positive {name}")
    return scales["rscale"], scales["cscale"]


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------
def parameters(corner_name, vdd, header, ring_table, unwanted, pump, pfd, divider):
    """The model's parameter set from the block figures of one corner."""
    vctrl, freq = ring_table
    bands, ratios = unwanted
    rscale, cscale = corner_scales(header)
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
        "r_ohm": FILTER_R * rscale,
        "c1_f": FILTER_C1 * cscale,
        "c2_f": FILTER_C2 * cscale,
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

    Returns (figures, lines): figures holds the rows' values, lines one line
    of detail per ratio."""
    # one build before the parallel runs, which would otherwise each start one
    try:
        run_model.build(work)
    except run_model.ModelError as error:
        raise BenchError(f"model build: {error}") from None
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda ratio: calibrated_loop(params, ratio, work), RATIOS))
    lines = []
    bandwidths, margins = [], []
    for ratio, (start, figures) in zip(RATIOS, results):
        bandwidths.append(figures.bandwidth_hz)
        margins.append(figures.phase_margin_deg)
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

    rows = {
        "bandwidth_min_mhz": min(bandwidths) / 1e6,
        "bandwidth_max_mhz": max(bandwidths) / 1e6,
        "phase_margin_deg": min(margins),
        "relock_us": again["relock_s"] * 1e6,
    }
    return rows, lines
