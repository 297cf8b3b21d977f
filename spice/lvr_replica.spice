* ----------------------------------------------------------------------------
* lvr_replica.spice    Replica wordline drivers, tap select, detector
* ----------------------------------------------------------------------------
.subckt lvr_replica REN SPEED RRBL RRWL_SHORT RRWL_LONG TAP VDDP VSS

* tap select
XISP   SPEEDB SPEED VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XISN   SPEEDB SPEED VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

* short tap: copy of the decoder's NAND3 and driver
XSNA   SWLB REN    SN1  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XSNB   SN1  SPEED  SN2  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XSNC   SN2  VDDP   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 $ always-on third input keeps the stack a copy
XSPA   SWLB REN    VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XSPB   SWLB SPEED  VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XSPC   SWLB VDDP   VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XSDP   RRWL_SHORT SWLB VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
XSDN   RRWL_SHORT SWLB VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1

* long tap
XLNA   LWLB REN    LN1  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XLNB   LN1  SPEEDB LN2  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XLNC   LN2  VDDP   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XLPA   LWLB REN    VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XLPB   LWLB SPEEDB VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XLPC   LWLB VDDP   VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XLDP   RRWL_LONG LWLB VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
XLDN   RRWL_LONG LWLB VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1

* detector: copy of the sense inverter
XDETP  DET  RRBL   VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XDETN  DET  RRBL   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

* tap buffer
XB1P   DETB DET    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 $ light, so DET sees one sense load
XB1N   DETB DET    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XB2P   TAP  DETB   VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1
XB2N   TAP  DETB   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1

.ends lvr_replica
