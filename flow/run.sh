#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  stock flow on fessa_ctrl, routed and reported
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
threads=${FLOW_THREADS:-1}

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# The simulated netlist must exist first
make -C "$root" ctrl

# Every run starts clean, so no step is skipped against stale results
rm -rf "$work"/{results,logs,reports,objects}
mkdir -p "$work"
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$threads" \
    finish
