* ----------------------------------------------------------------------------
* logic_kit_cells.spice    pin order of two kit cells, no devices
* ----------------------------------------------------------------------------

.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
.ends
