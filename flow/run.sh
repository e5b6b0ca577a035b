#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh  --  column logic and sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# usage: flow/run.sh [WORK]     (default build/flow; products under WORK only)
# each design in its own folder, WORK/DESIGN, from flow/DESIGN.mk

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

for design in column_logic sequencer; do
  folder=$work/$design
  mkdir -p "$folder"

  # Fresh run
  rm -rf "$folder/logs" "$folder/objects" "$folder/reports" "$folder/results"

  # Stock flow, slow and fast corners, two threads
  make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/$design.mk" \
    WORK_HOME="$folder" \
    PROJECT="$root" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish > "$folder/flow.log" 2>&1 || {
      tail -n 30 "$folder/flow.log" >&2
      echo "run.sh: $design flow failed, see $folder/flow.log" >&2
      exit 1
    }
  echo "run.sh: $design flow done in $folder"
done
