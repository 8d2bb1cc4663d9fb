#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  stock ORFS flow of tcr, RTL to routed GDS
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"

rm -rf "$work"
mkdir -p "$work"

# Default target only, since the flow's own lvs target fails with this kit
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: flow failed, see $work/flow.log" >&2
    exit 1
}
