#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sequencer_flow.sh  sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# CPU time: 2.8 min with the timing and layout checks (one run on the
# sequencer with the CDS mode, commit 2e58482, 2026-12-21)
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow_dir/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2

# ---- RTL to routed layout --------------------------------------------------
# make runs in the work folder, because the flow's steps leave scratch files
# in the current folder. Old reports go first, so that a failed run leaves
# none behind. The flow runs on one thread, because a second one cost 17 to
# 40 CPU seconds more on this block.
cd "$work"
rm -rf logs objects reports results flow.log timing_*.rpt layout.rpt antenna.rpt \
    route_drc.rpt route.json final.json
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish > flow.log 2>&1 || { tail -n 40 flow.log >&2; exit 1; }

# ---- one corner at a time --------------------------------------------------
export RESULTS_DIR=$work/results/ihp-sg13g2/sequencer/base
export TIMING_SDC=$flow_dir/constraint.sdc
for corner in slow fast; do
    case $corner in
        slow) TIMING_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) TIMING_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    TIMING_CORNER=$corner TIMING_LIB=$TIMING_LIB openroad -no_init -no_splash -exit -threads 1 \
        "$flow_dir/corner_timing.tcl" > "timing_$corner.rpt" 2>&1 \
        || { tail -n 20 "timing_$corner.rpt" >&2; exit 1; }
done

# ---- layout checks ---------------------------------------------------------
ANTENNA_REPORT=$work/antenna.rpt openroad -no_init -no_splash -exit -threads 1 \
    "$flow_dir/layout_check.tcl" > layout.rpt 2>&1 || { tail -n 20 layout.rpt >&2; exit 1; }
cp reports/ihp-sg13g2/sequencer/base/5_route_drc.rpt route_drc.rpt
cp logs/ihp-sg13g2/sequencer/base/5_2_route.json route.json
cp logs/ihp-sg13g2/sequencer/base/6_report.json final.json
