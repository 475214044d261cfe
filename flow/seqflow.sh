#!/usr/bin/env bash
# The sequencer through the kit's stock OpenROAD flow. Prints violations and the worse slack of
# the slow and fast corners; a missing report fails.
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/seqflow}
mkdir -p "$work"
cd "$work"

export PESCAL_ROOT=$root
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" > flow.log 2>&1 || { tail -40 flow.log; exit 1; }

python3 "$root/flow/flow_figures.py" "$work"
