#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# bench.sh    route violations and slack of the routed lvr_ctrl
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/flow-bench}
mkdir -p "$out"
flow_home=${FLOW_HOME:-/opt/orfs/flow}
libs=$flow_home/platforms/ihp-sg13g2/lib
results=build/flow/results/ihp-sg13g2/lvr_ctrl/base
logs=build/flow/logs/ihp-sg13g2/lvr_ctrl/base
reports=build/flow/reports/ihp-sg13g2/lvr_ctrl/base

# the flow reruns only when its sources changed
make -s flow

declare -A lib=(
  [slow]=$libs/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef FLOW_LIB=${lib[$corner]} \
  FLOW_SDC=flow/constraint.sdc FLOW_CORNER=$corner \
    openroad -no_init -no_splash -exit flow/timing.tcl > "$out/timing_$corner.log" 2>&1
done

grep -o '"finish__design__\(instance__\(count\|area\)__stdcell\|core__area\|die__area\)": [0-9.]*' \
  $logs/6_report.json || true
python3 flow/flow_figures.py --route-metrics $logs/5_2_route.json --route-drc $reports/5_route_drc.rpt \
  --sta-slow "$out/timing_slow.log" --sta-fast "$out/timing_fast.log"
