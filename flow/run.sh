#!/bin/sh
set -eu
root=$(pwd)
work="$SIGNOFF_DIR/orfs"
rm -rf "$work"
mkdir -p "$work"
orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

# stock flow
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the ORFS run failed, see $work/flow.log" >&2
    exit 1
fi

# routed design, one corner a run
for corner in slow fast; do
    orfs run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM="7_timing_$corner" TIMING_CORNER="$corner" \
        > "$work/timing_$corner.log" 2>&1 || { tail -n 30 "$work/timing_$corner.log" >&2; exit 1; }
done

# figures
logs="$work/logs/sky130hd/test_ctrl/base"
python3 flow/figures.py --drc "$work/reports/sky130hd/test_ctrl/base/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log" "$logs/7_timing_slow.log" "$logs/7_timing_fast.log"
