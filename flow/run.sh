#!/usr/bin/env bash
# ============================================================================
# run.sh        pll_ctrl through the OpenROAD flow scripts
# ============================================================================
# usage: flow/run.sh WORK_HOME    (NUM_CORES from the environment, default 2)
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_HOME" >&2
    exit 2
fi

root=$(realpath "$(dirname "$0")/..")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "$1")

case "$work/" in
    "$root"/build/*) ;;
    "$root"/*) echo "run.sh: WORK_HOME must lie outside the repository or under build/" >&2; exit 2 ;;
esac

# Stale stages would be taken as done, so every run starts empty.
mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

make -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish
