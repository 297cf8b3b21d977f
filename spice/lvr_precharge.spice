* ----------------------------------------------------------------------------
* lvr_precharge.spice    Read-bitline precharge, keeper and sense
* ----------------------------------------------------------------------------
.subckt lvr_precharge RBL PRE_N SO VDDP VSS

* precharge
XPRE   RBL  PRE_N VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 $ restores 20 fF in 0.3 ns at ss_cold

* half keeper
XKEEP  RBL  SO    VDDP VDDP sg13_lv_pmos w=0.15u l=1.00u ng=1 $ long, so a weak cell still wins

* skewed sense inverter
XSP    SO   RBL   VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 $ trip high, about 0.6 VDDP
XSN    SO   RBL   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

.ends lvr_precharge
