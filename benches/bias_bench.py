#!/usr/bin/env python3
# ============================================================================
# bias_bench.py  Bias output current, its spread and the vbn filter
# ============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from bench_common import BenchError, Corner, children_cpu, run_deck, set_header  # noqa: E402
from measure import MeasureError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CELL          = "bias"
DC_DECK       = "bias_dc.sp"
START_DECK    = "bias_start.sp"
DATA          = "bias.dat"
TEMPS         = (-40.0, -20.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0)
SUPPLIES      = (0.665, 0.7, 0.735)

SETTLE_SHARE  = 0.01
T_ON          = 20e-9
ON_TAUS       = 15
OFF_TAUS      = 10

# Breakpoints in the deck hold the step short near the enable edges, so the
# largest step only sets the filter's settling (doc/notes/bias-start-step.md).
T_STEP        = "1n"

# The filtered vbn must hold within FLAT_SHARE over the last time constant
# before the bias is disabled, meet the DC operating point within DC_SHARE,
# and fall below EMPTY_SHARE of its level by the end of the run.
FLAT_SHARE    = 1e-3
DC_SHARE      = 5e-3
EMPTY_SHARE   = 0.02


# ----------------------------------------------------------------------------
# DC log
# ----------------------------------------------------------------------------
def _numbers(words, count, line):
    if len(words) != count:
        raise MeasureError(f"garbled bias line {line!r}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"garbled bias line {line!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"bias line {line!r} holds a value that is not finite")
    return values


def dc_figures(text, temps=TEMPS, supplies=SUPPLIES):
    """Own current and vbn, filter corner and current at every sweep point."""
    own = corner = None
    points = {}
    done = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "bias_own":
            own = _numbers(words[1:], 2, line)
        elif words[0] == "bias_filter_hz":
            corner = _numbers(words[1:], 1, line)[0]
        elif words[0] == "bias_point":
            temp, supply, current = _numbers(words[1:], 3, line)
            key = (round(temp, 3), round(supply, 4))
            if key in points:
                raise MeasureError(f"bias point {key} printed twice")
            points[key] = current
        elif words[0] == "bias_dc_done":
            done = True
    if not done:
        raise MeasureError("bias DC run did not reach its end")
    if own is None:
        raise MeasureError("no current at the corner's own supply and temperature")
    if corner is None:
        raise MeasureError("no filter corner in the log")
    wanted = {(round(temp, 3), round(supply, 4)) for temp in temps for supply in supplies}
    missing = sorted(wanted - set(points))
    if missing:
        raise MeasureError(f"bias points missing from the log: {missing}")
    current, vbn = own
    if current <= 0 or vbn <= 0 or corner <= 0:
        raise MeasureError(f"bias own current {current:g} A, vbn {vbn:g} V, corner {corner:g} Hz not all positive")
    if any(value <= 0 for value in points.values()):
        raise MeasureError("a bias point carries no positive current")
    return {"current": current, "vbn": vbn, "corner_hz": corner, "points": points}


def spread(own, currents):
    """(lowest, highest, largest) deviation of currents from own, as shares.

    largest keeps its sign."""
    currents = list(currents)
    if not currents:
        raise MeasureError("no currents to compare")
    if own <= 0:
        raise MeasureError(f"own current {own:g} A is not positive")
    deviations = [current / own - 1 for current in currents]
    return min(deviations), max(deviations), max(deviations, key=abs)


# ----------------------------------------------------------------------------
# Start-up transient
# ----------------------------------------------------------------------------
def start_figures(data, tau, vbn_dc, share=SETTLE_SHARE):
    """Settle time of vbn from en rising, its final level and its level once disabled."""
    t, vbn, en = data["time"], data["v(vbn)"], data["v(en)"]
    level = 0.5 * float(np.max(en))
    if not level > 0:
        raise MeasureError("en never rises")
    rises = measure.crossings(t, en, level, "rise")
    falls = measure.crossings(t, en, level, "fall")
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"en should rise once and then fall once ({len(rises)} rises, {len(falls)} falls)")
    t_on, t_off = rises[0], falls[0]

    enabled = (t >= t_on) & (t < t_off)
    if np.count_nonzero(enabled) < 3:
        raise MeasureError("too few samples while enabled")
    t_enabled, v_enabled = t[enabled], vbn[enabled]
    final = float(v_enabled[-1])
    if not final > 0:
        raise MeasureError(f"vbn ends at {final:g} V while enabled")
    if t_off - tau < t_on:
        raise MeasureError("enabled for less than one time constant")
    earlier = float(np.interp(t_off - tau, t_enabled, v_enabled))
    if abs(earlier / final - 1) > FLAT_SHARE:
        raise MeasureError(f"vbn still moves {abs(earlier / final - 1):.2%} in the last time constant")
    if abs(final / vbn_dc - 1) > DC_SHARE:
        raise MeasureError(f"vbn settles at {final:g} V, the operating point is {vbn_dc:g} V")
    settled = measure.settle_time(t_enabled, v_enabled / final - 1, share)

    off = float(vbn[-1])
    if abs(off) > EMPTY_SHARE * final:
        raise MeasureError(f"vbn holds {off * 1e3:.1f} mV at the end of the disable")
    return {"settle_s": settled - t_on, "final_v": final, "off_v": off}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def report(corner, step=T_STEP):
    before = children_cpu()
    _, log = run_deck(corner, "bias_dc", DC_DECK, {})
    dc = dc_figures(log)
    low, high, largest = spread(dc["current"], dc["points"].values())

    tau = 1 / (2 * math.pi * dc["corner_hz"])
    t_off = T_ON + ON_TAUS * tau
    params = {"t_on": T_ON, "t_off": t_off, "t_stop": t_off + OFF_TAUS * tau, "t_step": step}
    folder, _ = run_deck(corner, "bias_start", START_DECK, params, t_stop=params["t_stop"], outputs=[DATA])
    start = start_figures(measure.read_wrdata(folder / DATA), tau, dc["vbn"])

    print(f"bias_unit_ua = {dc['current'] * 1e6:.3f}")
    print(f"bias_spread_pct = {abs(largest) * 100:.2f}")
    print(f"bias_spread_low_pct = {low * 100:.2f}")
    print(f"bias_spread_high_pct = {high * 100:.2f}")
    print(f"vbn_corner_khz = {dc['corner_hz'] * 1e-3:.2f}")
    print(f"vbn_tau_us = {tau * 1e6:.3f}")
    print(f"vbn_settle_us = {start['settle_s'] * 1e6:.3f}")
    print(f"vbn_v = {start['final_v']:.4f}")
    print(f"vbn_off_mv = {start['off_v'] * 1e3:.3f}")
    print(f"bias_cpu_s = {children_cpu() - before:.2f}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--passives", type=float, help="rscale and cscale for a crossing, outside signoff only")
    parser.add_argument("--temp", type=float, help="temperature for a crossing, outside signoff only")
    parser.add_argument("--vdd", type=float, help="supply for a crossing, outside signoff only")
    parser.add_argument("--step", default=T_STEP, help="largest time step of the start-up run")
    args = parser.parse_args(argv)
    args.stand_in, args.max_step, args.mode = "", None, "bias"
    args.dir = args.dir or f"build/bias/{args.corner}"
    try:
        corner = Corner(args, cells=[CELL], tops=())
        crossing = {"passives": args.passives, "temp": args.temp, "vdd": args.vdd}
        if any(value is not None for value in crossing.values()):
            if os.environ.get("SIGNOFF_DIR"):
                raise BenchError("crossings are for runs outside signoff, which sets its own header")
            corner.header = set_header(corner.header, **crossing)
        report(corner, args.step)
    except (BenchError, MeasureError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
