#!/usr/bin/env bash
# pulse_ctrl through the stock ORFS flow; prints the routed block's figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT TMPDIR=/tmp

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the ORFS flow failed, see build/flow/flow.log" >&2
    exit 1
fi
echo "flow: $(( $(date +%s) - start )) s" >&2

base=ihp-sg13g2/pulse_ctrl/base
python3 -m measure.flow \
    --corners "$work/reports/$base/6_corners.rpt" \
    --drc "$work/reports/$base/5_route_drc.rpt" \
    --route-log "$work/logs/$base/5_2_route.log" \
    --sdc "$work/results/$base/6_final.sdc"
