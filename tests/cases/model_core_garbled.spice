.subckt lvr_core VDD VSS RBL15 RRBL RWL15
Cw1 RBL15 VSS two
.ends lvr_core
