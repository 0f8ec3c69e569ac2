#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh   control logic through OpenROAD-flow-scripts
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"

make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
