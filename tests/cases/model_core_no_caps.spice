.subckt lvr_core VDD VSS RBL15 RRBL RWL15
X0 RBL15 RWL15 n1 VSS sg13_lv_nmos w=0.5u l=0.13u
.ends lvr_core
