#!/usr/bin/env python3
# ============================================================================
# cp_offset.py  Static phase error of the PFD and the pump alone
# ============================================================================
# Runs cp_offset.sp at a few ref to div skews on one mismatch seed, trim code
# and held vctrl, and finds the skew at which the net charge per reference
# cycle crosses zero. That skew is the static phase error that the PFD and
# the pump give the loop, without the ring or the divider. Outside CI.

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import mismatch  # noqa: E402
from bench_common import WORKERS, BenchError, Corner, bits, run_deck  # noqa: E402
from measure import MeasureError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
DECK     = "cp_offset.sp"
SKEWS_PS = (-60, -40, -20, -10, 0, 10, 20)
# The dump node may move by no more than this between the first and the
# last cycle of the window; the 2-fin buffer drifted 31 mV there at tt.
DUMP_DRIFT_V = 0.5e-3


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def charge_per_cycle(log):
    """Net charge per cycle in fC, once the dump node has settled, and the
    dump node's level at the end of the window."""
    try:
        first, last = measure.figure(log, "dump_first_v"), measure.figure(log, "dump_last_v")
        charge = measure.figure(log, "q_cycle_fc")
    except MeasureError as error:
        raise BenchError(f"{DECK}: {error}") from None
    if abs(last - first) > DUMP_DRIFT_V:
        raise BenchError(f"the dump node moved {1e3 * (last - first):.2f} mV within the window, "
                         f"more than {1e3 * DUMP_DRIFT_V:.1f} mV")
    return charge, last


def zero_skew(points):
    """Skew in ps where the charge per cycle crosses zero, by straight lines
    between neighbouring skews. points is {skew_ps: charge}. The charge must
    fall as the skew grows (a later div edge widens the sinking pulse) and
    cross zero once; anything else is an undecided result."""
    if len(points) < 2:
        raise BenchError("fewer than two skews to find the zero crossing")
    skews = sorted(points)
    charges = [points[skew] for skew in skews]
    if any(later >= earlier for earlier, later in zip(charges, charges[1:])):
        raise BenchError(f"the charge per cycle does not fall with the skew: {charges}")
    for (s0, q0), (s1, q1) in zip(zip(skews, charges), zip(skews[1:], charges[1:])):
        if q0 >= 0 >= q1:
            return s0 + (s1 - s0) * q0 / (q0 - q1)
    raise BenchError(f"the charge per cycle keeps one sign over skews {skews[0]} to {skews[-1]} ps")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def report(corner, seed, code, vctrl):
    die = mismatch.seeded(corner, seed) if seed else corner
    trim = dict(zip(["t4", "t3", "t2", "t1", "t0"], bits(code, 5)))

    def run(skew):
        params = {"skew": f"{skew}p", "vc": f"{vctrl:.4f}", **trim}
        _, log = run_deck(die, f"skew_{skew}", DECK, params)
        return skew, charge_per_cycle(log)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(run, SKEWS_PS))
    points = {skew: charge for skew, (charge, _) in results.items()}
    for skew in SKEWS_PS:
        print(f"charge_fc_skew_{'m' if skew < 0 else ''}{abs(skew)}ps = {points[skew]:.5f}")
    print(f"dump_below_vctrl_mv = {1e3 * max(vctrl - dump for _, dump in results.values()):.3f}")
    print(f"seed = {seed}")
    print(f"trim_code = {code}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"static_error_ps = {zero_skew(points):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed on cp and pfd, 0 for none")
    parser.add_argument("--code", type=int, required=True, help="pump trim code")
    parser.add_argument("--vctrl", type=float, required=True, help="held vctrl in volts")
    args = parser.parse_args(argv)
    args.stand_in, args.max_step, args.mode = "", None, "cp_offset"
    try:
        if not 0 <= args.code <= 31:
            raise BenchError(f"trim code {args.code} outside 0 to 31")
        report(Corner(args, cells=["pfd", "cp"], tops=()), args.seed, args.code, args.vctrl)
    except (BenchError, MeasureError, mismatch.MismatchError) as error:
        print(f"pump offset bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
