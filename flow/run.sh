#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    stock ORFS flow of lvr_ctrl on ihp-sg13g2
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=${FLOW_WORK:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
threads=${FLOW_THREADS:-2}

mkdir -p "$work"

# ORFS writes every result under WORK_HOME and never into its own tree.
make -C "$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  PROJECT_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES="$threads" \
  "${@:-finish}"
