#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh  --  column logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# usage: flow/run.sh [WORK]     (default build/flow; products under WORK only)

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Stock flow, slow and fast corners, two threads
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  PROJECT="$root" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: flow failed, see $work/flow.log" >&2
    exit 1
  }
echo "run.sh: flow done in $work"
