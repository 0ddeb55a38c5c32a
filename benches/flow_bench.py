#!/usr/bin/env python3
# ============================================================================
# flow_bench.py  Figures of the routed logic from the ORFS flow
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench_common import children_cpu  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
DESIGN = Path("asap7") / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
CHAINS = ("u_lock_detect.u_up_delay", "u_lock_detect.u_dn_delay")
TIME_UNITS_NS = {"ps": 1e-3, "ns": 1.0}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# ----------------------------------------------------------------------------
# Corner report (flow/corner_report.tcl)
# ----------------------------------------------------------------------------
def corner_report(text):
    """Worst slack (ns) by corner and check, the rising delay (ps) of every
    chain stage by corner and stage, and the count of unrouted nets."""
    scale = None
    slack = {}
    stages = {}
    unrouted = None
    section = None
    stage = None
    rising = False

    def close_stage():
        if stage is not None and stages[stage] is None:
            raise FlowError(f"corner report: no rising delay of {stage[1]} at {stage[0]}")

    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue

        if words[:2] == ["time", "unit"] and len(words) == 3:
            if words[2] not in TIME_UNITS_NS:
                raise FlowError(f"line {number}: unknown time unit {words[2]}")
            scale = TIME_UNITS_NS[words[2]]
        elif words[0] == "corner" and len(words) == 3 and words[2] in ("setup", "hold"):
            close_stage()
            section = (words[1], words[2])
            slack[section] = None
            stage = None
        elif words[0] == "stage" and len(words) == 4 and words[2] == "corner":
            close_stage()
            stage = (words[3], words[1])
            if stage in stages:
                raise FlowError(f"line {number}: stage {words[1]} reported twice at {words[3]}")
            stages[stage] = None
            rising = False
            section = None
        elif words[:2] == ["unrouted", "nets"] and len(words) == 3:
            close_stage()
            if not words[2].isdigit():
                raise FlowError(f"line {number}: unparsed net count: {line.strip()}")
            unrouted = int(words[2])
            section = stage = None
        elif section is not None:
            if words == ["Group", "Slack"]:
                continue
            if len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
                raise FlowError(f"line {number}: unparsed slack line: {line.strip()}")
            value = float(words[1])
            if slack[section] is None or value < slack[section]:
                slack[section] = value
        elif stage is not None:
            # Each arc's heading opens its own block, so the falling arc's
            # delay can never stand in for a missing rising one.
            if re.fullmatch(r"\S+ [v^] -> \S+ [v^]", line.strip()):
                rising = line.strip() == "A ^ -> Y ^"
                if rising and stages[stage] is not None:
                    raise FlowError(f"line {number}: second rising arc of {stage[1]}")
            elif rising and words[:2] == ["Delay", "="]:
                if len(words) != 3 or not re.fullmatch(NUMBER, words[2]):
                    raise FlowError(f"line {number}: unparsed delay line: {line.strip()}")
                stages[stage] = float(words[2])
                rising = False
        else:
            raise FlowError(f"line {number}: unparsed line: {line.strip()}")
    close_stage()

    if scale is None:
        raise FlowError("corner report: no time unit")
    if unrouted is None:
        raise FlowError("corner report: no unrouted net count")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if slack.get((corner, check)) is None:
                raise FlowError(f"corner report: no {check} slack at {corner}")

    slack_ns = {key: value * scale for key, value in slack.items()}
    stage_ps = {key: value * scale * 1e3 for key, value in stages.items()}
    return slack_ns, stage_ps, unrouted


def chain_delays(stage_ps, netlist_stages):
    """Rising delay (ps) of each chain at each corner, the sum of its stages.
    Both chains must be in the netlist, and every stage of the netlist must
    be reported at every corner, and no other."""
    names = set(netlist_stages)
    found = {name.split(".g_stage")[0] for name in names}
    if found != set(CHAINS):
        raise FlowError(f"delay chains in the netlist: {sorted(found)}, expected {list(CHAINS)}")

    delays = {}
    for corner in CORNERS:
        reported = {name for where, name in stage_ps if where == corner}
        if reported != names:
            missing = sorted(names - reported)
            extra = sorted(reported - names)
            raise FlowError(f"corner report at {corner}: chain stages missing {missing}, not in the netlist {extra}")
        for name in names:
            key = (corner, name.split(".g_stage")[0])
            delays[key] = delays.get(key, 0.0) + stage_ps[(corner, name)]
    return delays


# ----------------------------------------------------------------------------
# Router log and final report
# ----------------------------------------------------------------------------
def last_count(text, tag, pattern, what):
    """The number in the last line of text that holds tag."""
    lines = [line.strip() for line in text.splitlines() if tag in line]
    if not lines:
        raise FlowError(f"no {what} in the router log")
    match = re.fullmatch(pattern, lines[-1])
    if not match:
        raise FlowError(f"unparsed {what} line: {lines[-1]}")
    return int(match.group(1))


def route_violations(text):
    """Routing DRC count after the last iteration, and antenna nets."""
    drc = last_count(text, "[INFO DRT-0199]", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                     "DRC count")
    antenna = last_count(text, "[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                         "antenna check")
    return drc, antenna


def section(text, heading, where):
    """The lines of text after the first that holds heading."""
    start = text.find(heading)
    if start < 0:
        raise FlowError(f"no '{heading}' in the {where}")
    return text[start:].splitlines()[1:]


def cell_usage(text):
    """Cell count and area (um2) of the logic, fill and tap cells left out."""
    rows = {}
    for line in section(text, "Cell type report:", "final log"):
        match = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not match:
            raise FlowError(f"unparsed cell type line: {line.strip()}")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
        if match.group(1) == "Total":
            break
    else:
        raise FlowError("cell type report has no total")

    count, area = rows["Total"]
    for name in ("Fill cell", "Tap cell"):
        if name in rows:
            count -= rows[name][0]
            area -= rows[name][1]
    return count, area


def power_uw(text):
    """Total power (uW) of each corner in the final report."""
    power = {}
    corner = None
    for line in section(text, "finish report_power", "final report")[1:]:
        words = line.split()
        if line.startswith("====="):
            break
        if words[:1] == ["Corner:"]:
            corner = words[1]
        elif words[:1] == ["Total"] and corner is not None:
            if len(words) != 6 or not re.fullmatch(NUMBER, words[4]):
                raise FlowError(f"unparsed power line: {line.strip()}")
            power[corner] = float(words[4]) * 1e6
            corner = None
    for corner in CORNERS:
        if corner not in power:
            raise FlowError(f"no power total at {corner}")
    return power


def chain_stages(netlist):
    """Cell of every delay chain stage (u_stage instance) by instance name."""
    found = re.findall(r"^\s*(\w+)\s+\\?(\S+\.u_stage)\s*\(", netlist, re.M)
    return {name: cell for cell, name in found}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    results = work / "results" / DESIGN

    slack, stage_ps, unrouted = corner_report(read(reports / "6_corners.rpt"))
    drc, antenna = route_violations(read(logs / "5_2_route.log"))
    cells, area = cell_usage(read(logs / "6_report.log"))
    power = power_uw(read(reports / "6_finish.rpt"))

    # A stage that the flow removed or resized shows up as a difference
    # between the synthesised and the routed netlist.
    drawn = chain_stages(read(results / "1_2_yosys.v"))
    routed = chain_stages(read(results / "6_final.v"))
    if not drawn or routed != drawn:
        changed = sorted(name for name in drawn.keys() | routed.keys() if drawn.get(name) != routed.get(name))
        raise FlowError(f"delay chain stages: {len(drawn)} synthesised, {len(routed)} routed, "
                        f"first changed {changed[:2]}")
    chains = chain_delays(stage_ps, routed)

    values = {
        "setup_slack_ns": min(slack[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slack[(corner, "hold")] for corner in CORNERS),
        "violations": drc + unrouted + antenna,
        "route_drc": drc,
        "unrouted_nets": unrouted,
        "antenna_nets": antenna,
        "logic_area_um2": area,
        "logic_cells": cells,
        "logic_power_uw": max(power.values()),
        "chain_cells": len(routed),
    }

    # The fast bound is a floor and the slow bound a ceiling, so each corner
    # reports its own worst chain.
    values["chain_delay_slow_ps"] = max(delay for (where, _), delay in chains.items() if where == "slow")
    values["chain_delay_fast_ps"] = min(delay for (where, _), delay in chains.items() if where == "fast")
    return values


def main():
    parser = argparse.ArgumentParser(description="Runs the ORFS flow of the logic and prints its figures.")
    parser.add_argument("--dir", type=Path, help="build folder of the flow")
    parser.add_argument("--reports-only", action="store_true",
                        help="read an earlier build without running the flow")
    args = parser.parse_args()

    work = args.dir
    if work is None:
        here = os.environ.get("SIGNOFF_DIR")
        work = Path(here) / "flow" if here else ROOT / "build" / "flow"
    work = work.resolve()

    if not args.reports_only:
        log = work.parent / f"{work.name}.log"
        work.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as handle:
            status = subprocess.run(["bash", str(RUN), str(work)], stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
        if status != 0:
            sys.exit(f"flow failed with exit code {status}, see {log}")

    try:
        values = figures(work)
    except FlowError as error:
        sys.exit(f"flow bench: {error}")

    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    if not args.reports_only:
        print(f"bench_cpu_min = {children_cpu() / 60:.2f}")


if __name__ == "__main__":
    main()
