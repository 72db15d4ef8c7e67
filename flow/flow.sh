#!/bin/sh
# flow.sh: opabias_sar through OpenROAD-flow-scripts, synthesis to the routed block.
#   flow/flow.sh WORK_HOME      (make flow: build/flow; the flow bench: $SIGNOFF_DIR/flow)
# One thread (NUM_CORES = 1, OpenROAD -threads 1), a sequential make, and a time-out of
# FLOW_TIMEOUT seconds (default 900); the log is WORK_HOME/flow.log. Exits non-zero when
# the flow fails or runs out of time.
set -u
work=${1:?usage: flow/flow.sh WORK_HOME}
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
# a make above this one (make -j) must not hand its job server to the flow
unset MAKEFLAGS MFLAGS MAKELEVEL
start=$(date +%s)
timeout "${FLOW_TIMEOUT:-900}" make -j1 -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
    > "$work/flow.log" 2>&1
rc=$?
echo "flow_wall_s = $(( $(date +%s) - start ))" > "$work/flow_time.txt"
if [ $rc -ne 0 ]; then
    tail -40 "$work/flow.log"
    echo "flow: the flow exited $rc (124: time-out); log in $work/flow.log"
    exit 1
fi
