#!/usr/bin/env bash
# The control logic through the stock ORFS asap7 flow, into build/flow (or $FLOW_WORK)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"

# Extraction leaves files in the current folder, so the flow runs from inside its own.
mkdir -p "$work"
cd "$work"
if [ $# -eq 0 ]; then
    set -- finish
fi
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
