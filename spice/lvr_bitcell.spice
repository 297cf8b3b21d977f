* ----------------------------------------------------------------------------
* lvr_bitcell.spice    8T register-file bitcell
* ----------------------------------------------------------------------------
.subckt lvr_bitcell WBL WBLB WWL RBL RWL VDD VSS

* storage latch
XPU_Q   Q    QB   VDD  VDD  sg13_lv_pmos w=0.15u l=0.30u ng=1 $ weak and long, so access wins a write at ss_cold
XPD_Q   Q    QB   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ holds Q low while WBL is high
XPU_QB  QB   Q    VDD  VDD  sg13_lv_pmos w=0.15u l=0.30u ng=1 $ same as XPU_Q
XPD_QB  QB   Q    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ same as XPD_Q

* write access
XAX_Q   WBL  WWL  Q    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ twice the pull-up width at less than half its length
XAX_QB  WBLB WWL  QB   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ same as XAX_Q

* read stack
XRD_G   RS   Q    VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 $ read current sets the RBL slew
XRD_A   RBL  RWL  RS   VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 $ same as XRD_G, one gate load on RWL

.ends lvr_bitcell
