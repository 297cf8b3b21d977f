#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_logic.sh    logic bench and reset test in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out"
compile="iverilog -g2012 -Wall -Wno-timescale"

# self-checking bench around the model
$compile -s lavregbank_tb -o "$out/logic_bench.vvp" \
  tb/lavregbank_model.sv tb/lavregbank_tb.sv rtl/lvr_ctrl.sv
vvp -n "$out/logic_bench.vvp" > "$out/logic_bench.log" 2>&1

# reset test
$compile -s lvr_ctrl_reset_tb -o "$out/logic_reset.vvp" \
  tb/lvr_ctrl_reset_tb.sv rtl/lvr_ctrl.sv
vvp -n "$out/logic_reset.vvp" > "$out/logic_reset.log" 2>&1

grep -h "^mismatch\|^unknown" "$out/logic_bench.log" "$out/logic_reset.log" || true
python3 tb/logic_figures.py --bench "$out/logic_bench.log" --reset "$out/logic_reset.log"
