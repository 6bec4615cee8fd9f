#!/usr/bin/env bash
# ==============================================================================
# run.sh   stock OpenROAD flow of the back end on sky130hd
# ==============================================================================
# Usage: flow/run.sh [WORK]   (default build/flow, emptied first)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

rm -rf "${work:?}"/*
cd "$work"

# OpenRCX leaves a capacitance file in the current folder, so make runs here
# and not in the flow's own folder.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, log in $work/flow.log" >&2
    exit 1
fi
