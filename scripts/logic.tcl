# ----------------------------------------------------------------------------
# logic.tcl    Yosys mapping of lvr_ctrl to sg13g2 cells
# ----------------------------------------------------------------------------

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/logic

# elaborate
yosys read_slang rtl/lvr_ctrl.sv
yosys hierarchy -check -top lvr_ctrl
yosys synth -top lvr_ctrl -flatten

# map to kit cells
# The kit has no flop without reset, so dfflibmap ties RESET_B of the
# address, data and speed registers to a constant, which hilomap turns into
# one shared sg13g2_tiehi.
yosys read_liberty -lib $liberty
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean
yosys check -assert
yosys tee -o $out_dir/lvr_ctrl.stat stat -liberty $liberty

# write
yosys write_verilog -noattr $out_dir/lvr_ctrl.v
yosys write_json $out_dir/lvr_ctrl.json
