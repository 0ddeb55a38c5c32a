#!/usr/bin/env python3
# ============================================================================
# run_reset_test.py  Icarus reset test of the logic
# ============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
BENCH = Path(__file__).resolve().parent / "reset_test.sv"
FIGURE = "unknown_outputs"
LINE = re.compile(rf"^{FIGURE} = (\d+)$")
TIMEOUT_S = 300


class ResetTestError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def parse_unknown_outputs(text):
    values = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith(FIGURE):
            continue
        match = LINE.match(stripped)
        if not match:
            raise ResetTestError(f"garbled figure line: {stripped!r}")
        values.append(int(match.group(1)))
    if not values:
        raise ResetTestError(f"no {FIGURE} line in the simulation log")
    if len(values) > 1:
        raise ResetTestError(f"{len(values)} {FIGURE} lines in the simulation log")
    return values[0]


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def run(command, what, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ResetTestError(f"{what}: {command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise ResetTestError(f"{what}: timed out after {TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise ResetTestError(f"{what} failed with exit code {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def reset_test(folder, iverilog="iverilog", vvp="vvp"):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no logic sources in {RTL}")
    run([iverilog, "-g2012", "-I", str(RTL), "-s", "reset_test", "-o", str(image), str(BENCH), *sources],
        "compile", folder)
    log = run([vvp, "-n", str(image)], "simulation", folder)
    (folder / "reset_test.log").write_text(log)
    return parse_unknown_outputs(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus reset test of the logic")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "reset_test")
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    args = parser.parse_args(argv)

    try:
        unknown = reset_test(args.dir.resolve(), args.iverilog, args.vvp)
    except (OSError, ResetTestError) as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1

    print(f"{FIGURE} = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
