#!/bin/sh
# ============================================================================
# caetone_ctrl.sh    Stock OpenROAD flow of caetone_ctrl
# ============================================================================
set -eu

CAETONE_ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK_HOME=$CAETONE_ROOT/build/flow
export CAETONE_ROOT

# Every run starts clean, so no stage is skipped on an old result
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$CAETONE_ROOT/flow/config.mk" \
    WORK_HOME="$WORK_HOME" \
    NUM_CORES="${FLOW_THREADS:-2}" \
    finish drc > "$WORK_HOME/flow.log" 2>&1 || {
    tail -n 40 "$WORK_HOME/flow.log" >&2
    echo "caetone_ctrl.sh: flow failed, see $WORK_HOME/flow.log" >&2
    exit 1
}
