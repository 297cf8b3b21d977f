# ----------------------------------------------------------------------------
# logic.tcl    Yosys mapping of lvr_ctrl to sg13g2 cells
# ----------------------------------------------------------------------------

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/logic

# Every latch in the block is meant, so Yosys' warning on each is dropped.
yosys logger -nowarn {Latch inferred for signal}

# elaborate
# Read with Yosys' own parser. read_slang gives an always_latch with a reset
# as a plain latch behind a multiplexer, and the reset is then mapped as
# logic in front of the latch instead of onto RESET_B.
yosys read_verilog -sv rtl/lvr_ctrl.sv
yosys hierarchy -check -top lvr_ctrl
yosys synth -top lvr_ctrl -flatten

# map to kit cells
# Every latch is an sg13g2_dllrq_1 with GATE_N on clk. The latch clock is
# high while the latches are closed, so a GATE latch would need an inverter.
# The speed latch has no reset, so dfflibmap ties its RESET_B to a constant,
# which hilomap turns into one sg13g2_tiehi.
yosys read_liberty -lib $liberty
yosys dfflibmap -liberty $liberty -dont_use sg13g2_dlh*
yosys abc -liberty $liberty
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean
yosys check -assert
yosys tee -o $out_dir/lvr_ctrl.stat stat -liberty $liberty

# write
yosys write_verilog -noattr $out_dir/lvr_ctrl.v
yosys write_json $out_dir/lvr_ctrl.json
