* ----------------------------------------------------------------------------
* lvr_wrdrv.spice    Write-bitline driver pair
* ----------------------------------------------------------------------------
.subckt lvr_wrdrv D WBL WBLB VDDP VSS

* WBLB driver
XN_WBLB  WBLB  D     VSS   VSS   sg13_lv_nmos w=1.00u l=0.13u ng=1 $ 15 fF bitline falls in 0.11 ns at ss_cold, far end
XP_WBLB  WBLB  D     VDDP  VDDP  sg13_lv_pmos w=2.00u l=0.13u ng=2 $ rise matched to the fall (0.10 ns)

* WBL driver
XN_WBL   WBL   WBLB  VSS   VSS   sg13_lv_nmos w=1.00u l=0.13u ng=1 $ same load as WBLB
XP_WBL   WBL   WBLB  VDDP  VDDP  sg13_lv_pmos w=2.00u l=0.13u ng=2 $ same as XP_WBLB

.ends lvr_wrdrv
