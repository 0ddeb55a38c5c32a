#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Self-checking bench of the logic around the model
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402
from run_model import ModelError  # noqa: E402

sys.path.insert(0, str(ROOT))
from rtl import band_limits  # noqa: E402

RESET_TEST = ROOT / "tests" / "rtl" / "run_reset_test.py"
WORKERS = 2

# ----------------------------------------------------------------------------
# Limits of the checks
# ----------------------------------------------------------------------------
WINDOW_V = (0.20, 0.45)
LOR_PERIODS = 4
RELOCK_S = 2e-6
GATE_LOR_S = 10e-9
FORCE_HOLD_V = 0.02
STOP_PHASES = 8
SLIPS = (0.001, 0.005, 0.01)
MISSES = (0.02, 0.05, 0.10)
LONG_LOSS_NS = 20000.0
LONG_LOSS_LEAK_A = 100e-9


# fault causes in the logic's register
CAUSES = {0: "no cause", 1: "count out of range three times", 2: "gain", 3: "reach", 4: "no lock"}
RANGE, REACH = 1, 3


class Case:
    def __init__(self, name, check, ratio=16, runner="calibrate", exempt=(), **plusargs):
        self.name = name
        self.check = check
        self.ratio = ratio
        self.runner = runner
        self.exempt = exempt
        self.plusargs = plusargs


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def period(params):
    return 1.0 / params["f_ref_hz"]


def target_hz(params, ratio):
    return params["f_ref_hz"] * ratio


def top_band_hz(params):
    """Highest wanted-mode frequency of the top band inside the window."""
    volts = params["vctrl_v"]
    row = params["freq_hz"][31]
    v = WINDOW_V[0]
    for k in range(1, len(volts)):
        if v <= volts[k]:
            share = (v - volts[k - 1]) / (volts[k] - volts[k - 1])
            return row[k - 1] + (row[k] - row[k - 1]) * share
    return row[-1]


def search_causes(params, ratio, scale, table):
    """Fault causes that a search of a ring scaled from the typical one can
    end in, when no band reaches the target: range where a band's count
    falls outside its range, reach where every band passes. The logic's
    count lies within one of the unrounded count, so a count within one of
    a limit allows both."""
    volts = params["vctrl_v"]
    column = min(range(len(volts)), key=lambda k: abs(volts[k] - params["force_v"][1]))
    causes = set()
    for band in range(len(params["freq_hz"])):
        count = (band_limits.WINDOW * scale * params["freq_hz"][band][column]
                 / (ratio * params["f_ref_hz"]))
        low, high = band_limits.count_range(*table[band], ratio)
        if count < low - 1 or count > high + 1:
            return causes | {RANGE}
        if count < low + 1 or count > high - 1:
            causes.add(RANGE)
    return causes | {REACH}


def ns(seconds):
    return f"{seconds * 1e9:.1f} ns" if seconds >= 0 else "none"


def us(seconds):
    return f"{seconds * 1e6:.2f} us" if seconds >= 0 else "none"


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# Each returns (passed, detail) from a run's figures.
def check_cold(params, ratio):
    def check(f):
        misses = []
        if not f["lock_seen"]:
            misses.append("no lock")
        if f["fault_seen"]:
            misses.append("fault")
        if f["lor_rises"]:
            misses.append("lor rose")
        if f["probe_max_hz"] >= params["divider_max_hz"]:
            misses.append("probe above divider_max_hz")
        if f["lock_seen"] and int(f["load"]) != ratio // 2:
            misses.append(f"load {int(f['load'])}")
        detail = (f"band {int(f['band_lock'])} trim {int(f['trim_lock'])} lock {us(f['lock_time_s'])} "
                  f"counts {int(f['count_lo'])}/{int(f['count_hi'])} vctrl {f['vctrl_lock_v']:.3f} V "
                  f"probe max {f['probe_max_hz'] / 1e9:.3f} GHz")
        return not misses, "; ".join(misses + [detail])
    return check


def check_fault(expect, causes):
    def check(f):
        misses = []
        if f["lock_seen"]:
            misses.append("lock shown")
        if not f["fault_seen"]:
            misses.append("no fault")
        elif int(f["fault_cause"]) not in causes:
            misses.append("cause not " + " or ".join(CAUSES[code] for code in sorted(causes)))
        if f["lor_rises"]:
            misses.append("lor rose")
        cause = CAUSES.get(int(f["fault_cause"]), f"code {int(f['fault_cause'])}")
        detail = (f"{expect}; fault ({cause}) at {us(f['fault_time_s'])} on band {int(f['band'])}, "
                  f"ring starts {int(f['ring_starts'])}")
        return not misses, "; ".join(misses + [detail])
    return check


def check_wrong_mode(starts):
    def check(f):
        misses = []
        if not f["lock_seen"]:
            misses.append("no lock")
        if f["fault_seen"]:
            misses.append("fault")
        if int(f["ring_starts"]) < starts + 1:
            misses.append(f"only {int(f['ring_starts'])} ring starts")
        if f["unwanted"]:
            misses.append("locked in the unwanted mode")
        detail = (f"{starts} unwanted starts rejected, ring starts {int(f['ring_starts'])}, "
                  f"band {int(f['band_lock'])}, lock {us(f['lock_time_s'])}")
        return not misses, "; ".join(misses + [detail])
    return check


def check_loss(params, long_loss=False):
    t_ref = period(params)

    def check(f):
        misses = []
        latency = f["lor_time_s"] - f["first_missing_s"] if f["lor_time_s"] >= 0 else -1.0
        if not f["lock_seen"]:
            misses.append("no first lock")
        if latency < 0:
            misses.append("no lor")
        elif latency > LOR_PERIODS * t_ref:
            misses.append("lor late")
        if f["band_lor_changes"] or f["trim_lor_changes"] or int(f["band"]) != int(f["band_action"]):
            misses.append("band or trim moved")
        if f["gate_low_time_s"] < 0 or (latency >= 0 and f["gate_low_time_s"] - f["lor_time_s"] > GATE_LOR_S):
            misses.append("gate_en not low in lor")
        if f["lock_at_return"]:
            misses.append("lock shown without reference")
        if f["relock_time_s"] < 0 or f["lock_rises_action"] < 1:
            misses.append("no relock")
        elif f["relock_time_s"] > RELOCK_S:
            misses.append("relock slow")
        if f["fault_seen"]:
            misses.append("fault")
        detail = ""
        if long_loss:
            drift = LONG_LOSS_LEAK_A * LONG_LOSS_NS * 1e-9 / (params["c1_f"] + params["c2_f"])
            if abs(f["vctrl_return_v"] - params["force_v"][1]) > FORCE_HOLD_V:
                misses.append("vctrl not held by force_mid")
            detail = (f"{LONG_LOSS_NS / 1e3:.0f} us at {LONG_LOSS_LEAK_A * 1e9:.0f} nA (unheld drift "
                      f"{drift * 1e3:.0f} mV), vctrl {f['vctrl_return_v']:.3f} V at return, ")
        detail += (f"lor after {ns(latency)}, relock {us(f['relock_time_s'])}, "
                  f"vctrl {f['loss_min_v']:.3f} to {f['loss_max_v']:.3f} V in loss, band {int(f['band'])}")
        return not misses, "; ".join(misses + [detail])
    return check


def check_drop(f):
    misses = []
    if not f["lock_seen"]:
        misses.append("no first lock")
    if f["lor_rises_action"]:
        misses.append("lor rose")
    if f["lock_falls"] < 1:
        misses.append("lock did not fall")
    if f["relock_time_s"] < 0:
        misses.append("no relock")
    elif f["relock_time_s"] > RELOCK_S:
        misses.append("relock slow")
    if f["fault_seen"]:
        misses.append("fault")
    detail = (f"lock falls {int(f['lock_falls'])}, relock {us(f['relock_time_s'])} after the missing edge, "
              f"lor rises {int(f['lor_rises_action'])}")
    return not misses, "; ".join(misses + [detail])


def check_ratio(new_ratio):
    def check(f):
        misses = []
        if not f["lock_seen"]:
            misses.append("no first lock")
        if f["gate_low_time_s"] < 0:
            misses.append("gate_en stayed high")
        if not f["lock"] or f["lock_rises_action"] < 1:
            misses.append("no lock at the new ratio")
        if int(f["load"]) != new_ratio // 2:
            misses.append(f"load {int(f['load'])}")
        if f["fault_seen"]:
            misses.append("fault")
        detail = (f"gate closed {ns(f['gate_low_time_s'] - f['action_time_s'])} after the write, "
                  f"lock after {us(f['relock_time_s'])} on band {int(f['band'])} load {int(f['load'])}")
        return not misses, "; ".join(misses + [detail])
    return check


def check_slip(f):
    misses = []
    if f["lock_seen"]:
        misses.append("lock shown")
    detail = (f"lock never shown over {us(f['sim_time_s'])}" if not f["lock_seen"] else "")
    detail += f", fault {int(f['fault_seen'])}, ring starts {int(f['ring_starts'])}"
    return not misses, "; ".join(misses + [detail.lstrip(", ")])


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def cases(params, rtl_dir=run_model.RTL):
    listed = []
    table = band_limits.read_table((Path(rtl_dir) / "band_table.txt").read_text())

    # cold start
    for ratio in run_model.RATIOS:
        listed.append(Case(f"cold_start_n{ratio}", check_cold(params, ratio), ratio=ratio))

    # ring far from typical: band 0 counts outside its range, so the search
    # rejects the ring three times and raises fault before any lock
    for scale, label in ((0.5, "half"), (2.0, "double")):
        listed.append(Case(f"cold_start_ring_{label}",
                           check_fault(f"ring at {scale}x typical, expected fault with lor low", {RANGE}),
                           ring_scale=scale))

    # wrong mode
    for starts in (1, 2):
        listed.append(Case(f"wrong_mode_{starts}", check_wrong_mode(starts), wrong_starts=starts))
    listed.append(Case("wrong_mode_all", check_fault("three starts in the unwanted mode, expected fault", {RANGE}),
                       wrong_starts=99))

    # search that cannot succeed, at N = 18: a ring slower than every band's
    # range is rejected by the search, and one that passes every range must
    # end in the reach check, never in a released loop
    top = top_band_hz(params)
    for miss in MISSES:
        scale = round(target_hz(params, 18) * (1.0 - miss) / top, 6)
        causes = search_causes(params, 18, scale, table)
        listed.append(Case(f"out_of_reach_{round(miss * 100)}pct",
                           check_fault(f"top band {miss:.0%} short of 4.5 GHz (ring x{scale:.3f}), expected fault",
                                       causes),
                           ratio=18, ring_scale=scale))

    # loss of reference
    # In lock the stop phase moves only the last, cut reference pulse, so the
    # reference also returns moved by the same share of a period, which sets
    # the phase error that the loop pulls in.
    t_ref_ps = period(params) * 1e12
    for ratio, steps in ((16, range(STOP_PHASES)), (12, (2, 6)), (18, (2, 6))):
        for k in steps:
            phase = k / STOP_PHASES
            listed.append(Case(f"lor_n{ratio}_phase{k}", check_loss(params), ratio=ratio, runner="relock",
                               stop_phase=phase, return_ps=round(phase * t_ref_ps, 3)))
    listed.append(Case("lor_return_small_error", check_loss(params), runner="relock", stop_phase=0.5,
                       return_ps=100.0))
    listed.append(Case("lor_return_leading", check_loss(params), runner="relock", stop_phase=0.5,
                       return_ps=-2500.0))
    listed.append(Case("missing_edge", check_drop, runner="calibrate", action="drop"))
    listed.append(Case("long_loss_drift", check_loss(params, long_loss=True), ratio=18, runner="relock",
                       loss_ns=LONG_LOSS_NS, leak_a=LONG_LOSS_LEAK_A, leak_sign=-1.0, stop_phase=0.5))

    # ratio writes
    for new in (12, 18):
        listed.append(Case(f"ratio_16_to_{new}", check_ratio(new), action="ratio",
                           ratio2_data=run_model.ratio_data(new)))

    # slipping loop: the ring cannot pass pin_hz once the force switches open,
    # so vctrl runs to the rail, which the compliance check would count
    for slip in SLIPS:
        pin = target_hz(params, 16) * (1.0 - slip)
        listed.append(Case(f"slip_{slip * 100:g}pct", check_slip, pin_hz=round(pin, 1), stop_us=40,
                           exempt=("fail_compliance",)))
    return listed


def run_case(case, params, work, rtl_dir):
    try:
        if case.runner == "relock":
            result = run_model.relock(params, case.ratio, work, rtl_dir=rtl_dir, name=case.name, **case.plusargs)
        else:
            result = run_model.calibrate(params, case.ratio, work, rtl_dir=rtl_dir, name=case.name,
                                         **case.plusargs)
    except ModelError as error:
        return case, None, f"model error: {error}", 0, None
    figures = result["figures"]
    passed, detail = case.check(figures)
    if "stop_phase" in case.plusargs:
        detail = (f"stop at {case.plusargs['stop_phase']:.3f} of a period, return moved "
                  f"{case.plusargs.get('return_ps', 0.0):.0f} ps; {detail}")
    asserts = 0
    named = []
    for key in run_model.ASSERTIONS:
        count = int(figures[key])
        if count and key not in case.exempt:
            asserts += count
            named.append(f"{key} {count}")
    if named:
        detail += "; assertions: " + ", ".join(named)
    return case, passed, detail, asserts, figures


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
def reset_test(work):
    if not RESET_TEST.exists():
        return None, f"{RESET_TEST.relative_to(ROOT)} missing"
    folder = Path(work) / "reset_test"
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, str(RESET_TEST), "--dir", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    (folder / "driver.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^unknown_outputs\s*=\s*(\d+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        return None, f"reset test failed to run (exit {result.returncode})"
    return int(match.group(1)), "ran"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", type=Path)
    parser.add_argument("--rtl", type=Path, default=run_model.RTL)
    parser.add_argument("--params", type=Path, default=run_model.PARAMS_TYPICAL)
    parser.add_argument("--only", help="comma-separated case names")
    args = parser.parse_args(argv)

    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else args.dir
    if work is None:
        parser.error("--dir is needed outside signoff")
    work = work.resolve() / "model"
    work.mkdir(parents=True, exist_ok=True)

    broken = False
    try:
        params = run_model.load_params(args.params)
        _, seconds = run_model.build(work, args.rtl)
    except (ModelError, OSError, ValueError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"build: verilator {seconds:.1f} s" if seconds else "build: verilator model up to date")

    try:
        listed = cases(params, args.rtl)
    except (OSError, band_limits.TableError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    if args.only:
        wanted = set(args.only.split(","))
        listed = [case for case in listed if case.name in wanted]
    start = time.monotonic()
    failures = 0
    speed = None
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for case, passed, detail, asserts, figures in pool.map(lambda c: run_case(c, params, work, args.rtl),
                                                                listed):
            if figures is None:
                broken = True
            elif case.name == "cold_start_n16":
                speed = figures["cpu_s"] / (figures["sim_time_s"] * 1e6)
            if not passed:
                failures += 1
            failures += asserts
            verdict = "pass" if passed and not asserts else "fail"
            print(f"case {case.name}: {verdict}  {detail}", flush=True)

    unknown, note = reset_test(work)
    print(f"cases: {len(listed)} in {time.monotonic() - start:.1f} s wall")
    if speed is not None:
        print(f"model: {speed * 1e3:.2f} ms of CPU per simulated us in the cold start at N = 16")
    print(f"failures = {failures}")
    if unknown is None:
        print(f"logic_bench: {note}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
