#!/bin/bash
set -euo pipefail

flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}
if [ ! -f "$flow_home/Makefile" ]; then
    echo "no OpenROAD flow scripts in $flow_home" >&2
    exit 1
fi
root=$(pwd)
work=$(realpath -m "${1:-build/flow}")
stage=sky130hd/ibaref_trim_fsm/base

# STOCK FLOW
# Every run starts clean. The flow stops after its final report, so no GDS is merged.
rm -rf "$work"/{logs,objects,reports,results}/$stage
mkdir -p "$work"
if ! TMPDIR=/tmp IBAREF_ROOT="$root" make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 "$work/logs/$stage/6_report.log" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# FIGURES
python3 flow/flow_figures.py "$work/reports/$stage" "$work/results/$stage" "$work/logs/$stage"
