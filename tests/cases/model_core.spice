* small extracted core: RBL15 carries 2 + 3 + 0.5 fF, RRBL 4 fF and 0.5 fF
.subckt lvr_core VDD VSS RBL15 RRBL RWL15
X0 RBL15 RWL15 n1 VSS sg13_lv_nmos w=0.5u l=0.13u
Cw1 RBL15 VSS 2f
Cw2 RWL15 RBL15 3e-15
Cw3 RBL15 RRBL 0.5f
Cw4 VSS RRBL 4f
.ends lvr_core
.subckt lvr_other A B
Cw9 A RBL15 100f
.ends lvr_other
