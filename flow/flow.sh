#!/usr/bin/env bash
# adc_logic through the stock flow, then timing at each Liberty corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow.sh WORK_FOLDER}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Start clean, then run synthesis through the final report, one job at a time. The
# flow's own LVS (make lvs) fails as installed and is left out.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
echo "flow: ORFS in $work"
make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish > "$work/orfs.log" 2>&1 || { tail -30 "$work/orfs.log"; exit 1; }

# time the routed block at each corner on its own
results=$work/results/ihp-sg13g2/adc_logic/base
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing at the $corner corner"
    FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/adc_logic.sdc \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log"; exit 1; }
done
echo "flow: done"
