#!/bin/sh
# wake_sequencer through the stock flow: router violations, slack at slow and fast (flow/run_flow.sh [folder])

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
    echo "run_flow.sh: no output folder (give one or set SIGNOFF_DIR)" >&2
    exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/orfs/results/sky130hd/wake_sequencer/base
reports=$work/orfs/reports/sky130hd/wake_sequencer/base
logs=$work/orfs/logs/sky130hd/wake_sequencer/base

# Flow
# Two cores at most; the router's seed is in config.mk
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
        SEQUENCER_ROOT="$root" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow.sh: the flow failed, log in $work/flow.log" >&2
    exit 1
fi

# Router violations
tclsh "$root/scripts/route_violations.tcl" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"

# Slack, one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    if ! FLOW_CORNER=$corner FLOW_LIBERTY=$lib FLOW_RESULTS=$results \
            SEQUENCER_SDC="$root/flow/constraint.sdc" \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
            > "$work/timing_$corner.log" 2>&1; then
        tail -n 30 "$work/timing_$corner.log" >&2
        echo "run_flow.sh: timing at the $corner corner failed" >&2
        exit 1
    fi
    grep "^slack_${corner}_ns = " "$work/timing_$corner.log"
done
