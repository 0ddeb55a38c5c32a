#!/usr/bin/env bash
# ============================================================================
# run.sh  Stock ORFS flow of the PLL logic, synthesis to final report
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# A stage that failed leaves its log behind, and make would take that log
# as done, so every run starts from an empty build.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

make -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" \
    WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    OPENROAD_EXE="$(command -v openroad)" \
    YOSYS_EXE="$(command -v yosys)" \
    NUM_CORES=2 \
    finish
