* ----------------------------------------------------------------------------
* lvr_wrdrv.spice    Write-bitline driver pair
* ----------------------------------------------------------------------------
.subckt lvr_wrdrv D WBL WBLB VDDP VSS

* WBLB driver
XN_WBLB  WBLB  D     VSS   VSS   sg13_lv_nmos w=0.60u l=0.13u ng=1 $ twice the access width, the write flips on this side
XP_WBLB  WBLB  D     VDDP  VDDP  sg13_lv_pmos w=1.00u l=0.13u ng=1 $ the low side flips the cell, the rise only assists

* WBL driver
XN_WBL   WBL   WBLB  VSS   VSS   sg13_lv_nmos w=0.60u l=0.13u ng=1 $ same as XN_WBLB
XP_WBL   WBL   WBLB  VDDP  VDDP  sg13_lv_pmos w=1.00u l=0.13u ng=1 $ same as XP_WBLB

.ends lvr_wrdrv
