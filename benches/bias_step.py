#!/usr/bin/env python3
# ============================================================================
# bias_step.py  Filtered vbn through the bias wait and a band step
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from bench_common import ROOT, BenchError, Corner, bits, children_cpu, run_deck  # noqa: E402
from measure import MeasureError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
DECK           = "bias_step.sp"
DATA           = "step.dat"
REF_PERIOD     = 4e-9
# The ring runs for the first 20 reference cycles of two counts, before and
# after the band step. A switch's kick lands at the step, and the filter
# takes microseconds, so the largest move falls inside them. Whole counts of
# 128 cycles took over three CPU hours with the ring's time steps.
COUNT_CYCLES   = 20
BAND_BEFORE    = 15
BAND_AFTER     = 16
MOVE_LIMIT_PCT = 1.0
MIN_SAMPLES    = 20
MIN_PERIODS    = 20
CONTROL        = ROOT / "rtl" / "pll_ctrl.sv"
GRID_STEP      = 6e-12
GRID_LEAD      = 0.2e-9


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def bias_cycles(text):
    """The logic's bias wait in reference cycles, from pll_ctrl.sv."""
    found = re.findall(r"parameter\s+int\s+BIAS_CYCLES\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise BenchError(f"pll_ctrl.sv gives BIAS_CYCLES {len(found)} times, not once")
    return int(found[0])


def samples(time, values, t_from, t_to):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size == 0 or t_from < time[0] or t_to > time[-1] * (1 + 1e-9):
        raise BenchError(f"window {t_from:g} to {t_to:g} s lies outside the run")
    mask = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(mask) < MIN_SAMPLES:
        raise BenchError(f"window {t_from:g} to {t_to:g} s holds fewer than {MIN_SAMPLES} samples")
    chosen = values[mask]
    if not np.all(np.isfinite(chosen)):
        raise BenchError("vbn holds NaN or infinite values")
    return chosen


def move_pct(time, values, level, t_from, t_to):
    """Largest distance of values from level inside the window, in percent of level."""
    if not level > 0:
        raise BenchError(f"settled vbn {level!r} is not positive")
    return float(np.max(np.abs(samples(time, values, t_from, t_to) - level)) / level * 100)


def value_pct(time, values, level, at):
    """Distance of the value at one instant from level, in percent of level."""
    if not level > 0:
        raise BenchError(f"settled vbn {level!r} is not positive")
    time = np.asarray(time, float)
    if time.size == 0 or at < time[0] or at > time[-1]:
        raise BenchError(f"instant {at:g} s lies outside the run")
    return abs(float(np.interp(at, time, values)) - level) / level * 100


def frequency(time, wave, t_from, t_to):
    """Mean frequency in Hz from the rising crossings inside the window, once
    the ring has run MIN_PERIODS periods there."""
    found = measure.crossings(time, wave, 0.0, "rise")
    found = found[(found >= t_from) & (found <= t_to)]
    if found.size < MIN_PERIODS + 1:
        raise BenchError(f"{found.size} rising crossings from {t_from:g} to {t_to:g} s, "
                         f"the ring did not run {MIN_PERIODS} periods")
    return measure.frequency(time, wave, 0.0, t_from, t_to)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def plan(wait_cycles):
    enable = REF_PERIOD
    release = enable + wait_cycles * REF_PERIOD
    step = release + COUNT_CYCLES * REF_PERIOD
    stop = step + COUNT_CYCLES * REF_PERIOD
    return {"t_enable": enable, "t_release": release, "t_step": step, "t_stop": stop}


def deck_params(times):
    params = {name: f"{value * 1e9:.4f}n" for name, value in times.items()}
    params["grid_count"] = str(math.ceil((times["t_stop"] - times["t_release"] + GRID_LEAD) / GRID_STEP))
    for position, (before, after) in enumerate(zip(bits(BAND_BEFORE, 5), bits(BAND_AFTER, 5))):
        params[f"b{4 - position}a"] = str(before)
        params[f"b{4 - position}b"] = str(after)
    return params


def without_repeats(path):
    """wrdata vectors with the rows that repeat the time before them left out.

    The breakpoint grids meet the PWL corners, where ngspice writes a time
    point twice."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: too few rows")
    kept, last = [lines[0]], None
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            raise BenchError(f"{path}: garbled row {line[:40]!r}") from None
        if time != last:
            kept.append(line)
        last = time
    clean = Path(path).with_suffix(".clean.dat")
    clean.write_text("\n".join(kept) + "\n")
    return measure.read_wrdata(clean)


def figures(data, times, settled):
    missing = [name for name in ("time", "v(vbn)", "v(ph0p)", "v(ph0n)") if name not in data]
    if missing:
        raise BenchError(f"{DATA} lacks {', '.join(missing)}")
    time = data["time"]
    vbn = data["v(vbn)"]
    wave = measure.differential(data, "ph0p", "ph0n")
    release, step, stop = times["t_release"], times["t_step"], times["t_stop"]
    return {
        "vbn_settled_v":      settled,
        "vbn_release_pct":    value_pct(time, vbn, settled, release),
        "vbn_count_move_pct": max(move_pct(time, vbn, settled, release, step),
                                  move_pct(time, vbn, settled, step, stop)),
        "f_before_ghz":       frequency(time, wave, release, step) / 1e9,
        "f_after_ghz":        frequency(time, wave, step, stop) / 1e9,
    }


def report(corner):
    wait = bias_cycles(CONTROL.read_text())
    times = plan(wait)
    corner.bias_spice()
    settled = corner.vbn_start
    started = children_cpu()
    folder, log = run_deck(corner, "step", DECK, deck_params(times), t_stop=times["t_stop"], outputs=[DATA])
    result = figures(without_repeats(folder / DATA), times, settled)
    result["bias_wait_us"] = wait * REF_PERIOD * 1e6
    result["bias_step_cpu_s"] = children_cpu() - started
    print(f"bias enabled at {times['t_enable'] * 1e9:g} ns, ring held in reset for {wait} reference cycles, "
          f"released on band {BAND_BEFORE} at 0.5 vdd and stepped to band {BAND_AFTER} after {COUNT_CYCLES} "
          f"cycles; vbn held to its operating point at the corner")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    misses = [name for name in ("vbn_release_pct", "vbn_count_move_pct") if result[name] > MOVE_LIMIT_PCT]
    if misses:
        raise BenchError(f"{', '.join(misses)} above {MOVE_LIMIT_PCT:g}%")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    args.stand_in, args.max_step, args.mode = "", None, "bias_step"
    try:
        report(Corner(args, cells=["bias", "vco_stage", "d2s"], tops=("vco",)))
    except (BenchError, MeasureError) as error:
        print(f"bias step bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
