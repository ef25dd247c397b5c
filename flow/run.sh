#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
base=ihp-sg13g2/venbia_trim/base
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# FLOW
# The flow runs from the work folder, because OpenRCX leaves a file in the
# current folder and the kit's folder is read-only.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow stopped (build/flow/flow.log)" >&2
    exit 1
fi

# ROUTED TIMING
VENBIA_RESULTS=$work/results/$base VENBIA_SDC=$root/flow/constraint.sdc \
    VENBIA_LIBS=$flow_home/platforms/ihp-sg13g2/lib \
    openroad -no_init -threads 1 -exit "$root/flow/report.tcl" > "$work/timing.rpt" 2>&1 || {
    tail -n 20 "$work/timing.rpt" >&2
    echo "flow: timing report failed (build/flow/timing.rpt)" >&2
    exit 1
}

python3 "$root/tools/flow_report.py" --timing "$work/timing.rpt" \
    --route "$work/logs/$base/5_2_route.log"
