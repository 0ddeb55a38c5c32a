#!/usr/bin/env python3
# ============================================================================
# run_model.py  Build and run the real-number PLL model
# ============================================================================

import argparse
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
PARAMS_TYPICAL = MODEL / "params_typical.json"
VERILATOR = "verilator"
TOP = "pll_model"

# Package first, top last: Verilator wants a package before its users.
MODEL_FILES = ["model_params.sv", "ref_source.sv", "ring_divider.sv", "pfd.sv", "pump_filter.sv", "pll_model.sv"]

# ----------------------------------------------------------------------------
# Register map of the logic
# ----------------------------------------------------------------------------
RATIO_ADDR = 1
COUNT_ADDR = 7
CAUSE_ADDR = 11
RATIOS = (12, 14, 16, 18)

# ----------------------------------------------------------------------------
# Run limits
# ----------------------------------------------------------------------------
STOP_US = 80.0
MAX_EVENTS = 20_000_000
REASONS_DONE = ("done", "stop_time")

# Delay of the logic's pulse-width chain in the model's build, in ps. The flow
# places the chain between these two at the fast and slow corners.
CHAIN_FAST_PS = 200
CHAIN_SLOW_PS = 450

FIGURES = (
    "lock", "lock_seen", "fault", "fault_seen", "fault_cause", "lor", "lor_rises", "lor_before_lock", "lock_rises",
    "lock_falls", "lock_time_s", "fault_time_s", "band", "trim", "load", "gate_en", "band_lock", "trim_lock",
    "count_lo", "count_hi", "model_count_lo", "model_count_hi", "vctrl_lock_v", "vctrl_min_v", "vctrl_max_v", "probe_max_hz", "ring_max_hz",
    "ring_starts", "unwanted", "lock_at_return", "action_time_s", "first_missing_s", "first_return_s", "dropped_s", "lor_time_s",
    "hold_time_s", "gate_low_time_s", "relock_time_s", "band_action", "trim_action", "band_lor_changes",
    "trim_lor_changes", "gate_in_lor", "lor_rises_action", "lock_rises_action", "loss_min_v", "loss_max_v",
    "fail_band_in_lock", "fail_gate", "fail_hold_force", "fail_compliance", "fail_outputs", "fail_release",
    "fail_gate_order", "fail_load", "hold_force_reset", "lock_falls_action", "releases", "lock_cycles",
    "clean_run_max", "state_action", "band_written", "trim_written", "band_move_time_s", "calibrations", "bias_error_start",
    "vctrl_return_v", "wakes_ref", "wakes_ring",
    "wakes_pfd", "wakes_pump",
)
ASSERTIONS = ("fail_band_in_lock", "fail_gate", "fail_hold_force", "fail_compliance", "fail_outputs", "fail_release",
              "fail_gate_order", "fail_load")

KEYS = {
    "corner": str, "vdd": float, "f_ref_hz": float, "vctrl_v": list, "freq_hz": list,
    "unwanted_bands": list, "unwanted_ratio": list, "icp_up_a": list, "icp_dn_a": list,
    "pump_mismatch": float, "compliance_v": list, "pfd_reset_s": float, "divider_max_hz": float,
    "r_ohm": float, "c1_f": float, "c2_f": float, "force_v": list, "force_r_ohm": float, "leak_a": float,
}


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def check_params(params):
    for key, kind in KEYS.items():
        if key not in params:
            raise ModelError(f"parameter {key} missing")
        value = params[key]
        if kind is float and not isinstance(value, (int, float)):
            raise ModelError(f"parameter {key} is not a number")
        if kind is not float and not isinstance(value, kind):
            raise ModelError(f"parameter {key} is not a {kind.__name__}")
    volts = params["vctrl_v"]
    if len(volts) < 2 or any(b <= a for a, b in zip(volts, volts[1:])):
        raise ModelError("vctrl_v must rise")
    if volts[0] > 0.20 or volts[-1] < 0.45:
        raise ModelError("vctrl_v must span the usable window, 0.20 V to 0.45 V")
    if len(params["freq_hz"]) != 32 or any(len(row) != len(volts) for row in params["freq_hz"]):
        raise ModelError("freq_hz must be 32 rows of one value per vctrl_v")
    if len(params["unwanted_bands"]) != len(params["unwanted_ratio"]) or not params["unwanted_bands"]:
        raise ModelError("unwanted_bands and unwanted_ratio must pair up")
    for key in ("icp_up_a", "icp_dn_a"):
        if len(params[key]) != 32:
            raise ModelError(f"{key} must hold 32 codes")
    if len(params["compliance_v"]) != 2 or len(params["force_v"]) != 3:
        raise ModelError("compliance_v needs two values and force_v three")
    for key in ("f_ref_hz", "vdd", "pfd_reset_s", "divider_max_hz", "r_ohm", "c1_f", "c2_f", "force_r_ohm"):
        if not params[key] > 0:
            raise ModelError(f"parameter {key} must be positive")
    return params


def load_params(path=PARAMS_TYPICAL):
    with open(path) as handle:
        return check_params(json.load(handle))


def params_text(params):
    check_params(params)
    lines = []

    def put(name, value, i=0, j=0):
        lines.append(f"{name} {i} {j} {float(value):.9e}")

    for name in ("vdd", "f_ref_hz", "pfd_reset_s", "divider_max_hz", "r_ohm", "c1_f", "c2_f",
                 "force_r_ohm", "leak_a"):
        put(name, params[name])
    for name in ("vctrl_v", "unwanted_bands", "unwanted_ratio", "icp_up_a", "icp_dn_a", "compliance_v",
                 "force_v"):
        for i, value in enumerate(params[name]):
            put(name, value, i)
    for band, row in enumerate(params["freq_hz"]):
        for j, value in enumerate(row):
            put("freq_hz", value, band, j)
    return "\n".join(lines) + "\n"


def typical_params(fit_path):
    """The blocks bench's fit at tt, as the logic bench's typical set."""
    with open(fit_path) as handle:
        params = json.load(handle)
    if params.get("corner") != "tt":
        raise ModelError(f"{fit_path} is a fit at {params.get('corner')}, not at tt")
    check_params(params)
    note = (f"generated by model/run_model.py typical from {fit_path}, the model parameters that the blocks "
            "bench fitted at tt (make model-params)")
    return {"note": note} | params


def params_json(params):
    """JSON with one line a key and one line a band of the ring table."""
    lines = []
    for key, value in params.items():
        if key == "freq_hz":
            rows = ",\n  ".join(json.dumps(row) for row in value)
            lines.append(f' "{key}": [\n  {rows}\n ]')
        else:
            lines.append(f" {json.dumps(key)}: {json.dumps(value)}")
    return "{\n" + ",\n".join(lines) + "\n}\n"


def ratio_data(ratio):
    if ratio not in RATIOS:
        raise ModelError(f"divide ratio {ratio} is not one of {RATIOS}")
    return ratio


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def sources(rtl_dir):
    rtl = sorted(Path(rtl_dir).glob("*.sv")) + sorted(Path(rtl_dir).glob("*.svh"))
    if not any(path.name == "pll_ctrl.sv" for path in rtl):
        raise ModelError(f"no pll_ctrl.sv in {rtl_dir}")
    return rtl + [MODEL / name for name in MODEL_FILES]


def build(work, rtl_dir=RTL, chain_ps=CHAIN_FAST_PS):
    """Builds the model with the chain delay once into work/obj_CHAIN, and again
    only when a source changed."""
    work = Path(work)
    src = work / f"src_{chain_ps}"
    obj = work / f"obj_{chain_ps}"
    binary = obj / "Vpll_model"
    files = sources(rtl_dir)
    digest = hashlib.sha256(f"chain {chain_ps}\n".encode())
    for path in files:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    stamp = work / f"build_{chain_ps}.stamp"
    if binary.exists() and stamp.exists() and stamp.read_text() == digest.hexdigest():
        return binary, 0.0

    if shutil.which(VERILATOR) is None:
        raise ModelError("verilator not found")
    if src.exists():
        shutil.rmtree(src)
    if obj.exists():
        shutil.rmtree(obj)
    src.mkdir(parents=True)
    local = []
    for path in files:
        shutil.copy(path, src / path.name)
        if path.suffix == ".sv":
            local.append(str(src / path.name))
    # Package first so that every user finds it.
    local.sort(key=lambda name: 0 if name.endswith("model_params.sv") else 1)

    command = [VERILATOR, "--binary", "--timing", "-Wno-fatal", "--top-module", TOP, f"-GCHAIN_PS={int(chain_ps)}",
               f"-I{src}", "-CFLAGS", "-O1", "--Mdir", str(obj), "-o", "Vpll_model", *local]
    start = time.monotonic()
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (work / f"build_{chain_ps}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.exists():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise ModelError(f"verilator build failed:\n{tail}")
    stamp.write_text(digest.hexdigest())
    (work / f"build_{chain_ps}.seconds").write_text(f"{seconds:.1f}\n")
    return binary, seconds


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------
END = re.compile(r"^model end reason=(\S+) time_s=(\S+) events=(\d+)\s*$")
FIGURE = re.compile(r"^figure (\w+) (\S+)\s*$")
CPU = re.compile(r"Verilator: cpu ([0-9.]+) s")


def parse_log(text):
    figures = {}
    end = None
    messages = []
    for line in text.splitlines():
        if line.startswith("model error"):
            raise ModelError(line)
        if line.startswith("assert "):
            messages.append(line)
        if line.startswith("figure "):
            match = FIGURE.match(line)
            if not match:
                raise ModelError(f"unparsed figure line: {line}")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"unparsed figure value: {line}") from None
            if not math.isfinite(figures[match.group(1)]):
                raise ModelError(f"figure not finite: {line}")
        match = END.match(line)
        if match:
            end = match
    if end is None:
        raise ModelError("the model did not reach its end line")
    reason = end.group(1)
    if reason not in REASONS_DONE:
        raise ModelError(f"the model ended on {reason}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError(f"figures missing: {', '.join(missing)}")
    figures["reason"] = reason
    figures["sim_time_s"] = float(end.group(2))
    figures["events"] = int(end.group(3))
    figures["asserts"] = messages
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(params, work, name, plusargs, rtl_dir=RTL, chain_ps=CHAIN_FAST_PS):
    binary, _ = build(work, rtl_dir, chain_ps)
    folder = Path(work) / "runs" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "params.txt").write_text(params_text(params))
    settings = {"stop_us": STOP_US, "max_events": MAX_EVENTS, "ratio_addr": RATIO_ADDR, "count_addr": COUNT_ADDR,
                "cause_addr": CAUSE_ADDR}
    settings.update(plusargs)
    args = [str(binary), "+params=params.txt"] + [f"+{key}={value}" for key, value in settings.items()]
    (folder / "command").write_text(" ".join(args) + "\n")

    result = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "model.log").write_text(text)
    if result.returncode != 0:
        raise ModelError(f"model run {name} exited with {result.returncode}")
    figures = parse_log(text)
    # Verilator's own report, since runs in parallel threads share the
    # children's resource counts
    match = CPU.search(text)
    figures["cpu_s"] = float(match.group(1)) if match else float("nan")
    return figures


def scenario(ratio, **extra):
    plusargs = {}
    if ratio != 16:
        plusargs["ratio_data"] = ratio_data(ratio)
    plusargs.update(extra)
    return plusargs


def calibrate(params, ratio, work, rtl_dir=RTL, name=None, chain_ps=CHAIN_FAST_PS, **extra):
    """Cold start at the ratio until lock (or fault)."""
    figures = run(params, work, name or f"calibrate_{ratio}", scenario(ratio, **({"tail_ns": 600} | extra)),
                  rtl_dir, chain_ps)
    return {
        "lock": figures["lock_seen"] > 0,
        "band": int(figures["band_lock"]) if figures["lock_seen"] else int(figures["band"]),
        "trim": int(figures["trim_lock"]) if figures["lock_seen"] else int(figures["trim"]),
        "count_lo": int(figures["count_lo"]),
        "count_hi": int(figures["count_hi"]),
        "lock_time_s": figures["lock_time_s"],
        "vctrl_lock_v": figures["vctrl_lock_v"],
        "probe_max_hz": figures["probe_max_hz"],
        "fault": figures["fault_seen"] > 0,
        "lor": figures["lor_rises"] > 0,
        "figures": figures,
    }


def relock(params, ratio, work, rtl_dir=RTL, name=None, loss_ns=200.0, chain_ps=CHAIN_FAST_PS, **extra):
    """Lock, stop the reference for loss_ns, return it and wait for lock again.
    relock_s runs from the reference's first edge back to the reopening of the
    output gate."""
    plusargs = scenario(ratio, **({"action": "stop", "loss_ns": loss_ns, "tail_ns": 300} | extra))
    figures = run(params, work, name or f"relock_{ratio}", plusargs, rtl_dir, chain_ps)
    relocked = figures["relock_time_s"] >= 0 and figures["lock_rises_action"] > 0
    return {
        "lock": figures["lock_seen"] > 0,
        "relock_s": figures["relock_time_s"] if relocked else -1.0,
        "vctrl_min_loss_v": figures["loss_min_v"],
        "lor": figures["lor_rises_action"] > 0,
        "fault": figures["fault_seen"] > 0,
        "figures": figures,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=["calibrate", "relock", "typical"])
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--work", type=Path)
    parser.add_argument("--params", type=Path, default=PARAMS_TYPICAL)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--fit", type=Path, help="blocks bench fit at tt, for typical")
    args = parser.parse_args(argv)

    if args.command == "typical":
        if args.fit is None:
            parser.error("typical needs --fit")
        try:
            print(params_json(typical_params(args.fit)), end="")
        except (OSError, ModelError) as error:
            print(f"run_model: {error}", file=sys.stderr)
            return 1
        return 0
    if args.work is None:
        parser.error("--work is needed")
    params = load_params(args.params)
    try:
        action = calibrate if args.command == "calibrate" else relock
        result = action(params, args.ratio, args.work, rtl_dir=args.rtl)
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        if key != "figures":
            print(f"{key} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
