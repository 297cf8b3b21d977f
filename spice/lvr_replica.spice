* ----------------------------------------------------------------------------
* lvr_replica.spice    Replica wordline drivers, tap select, detector
* ----------------------------------------------------------------------------
.subckt lvr_replica REN SPEED RRBL RRWL_SHORT RRWL_LONG TAP VDDP VSS

* tap select
* SPEED is static during a read, so the select sits where a decoder row has
* its predecoded address and puts no stage in either path.
XISP   SPEEDB SPEED VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XISN   SPEEDB SPEED VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

* enable path, copy of the decoder's
XEN    ENB    REN    VDDP VSS  sg13g2_inv_2
XENB   ENX    ENB    VDDP VSS  sg13g2_inv_4
XENLN  VSS    ENX    VSS  VSS  sg13_lv_nmos w=8.40u l=0.13u ng=14 $ enable inputs of the other 14 decoder rows
XENLP  VDDP   ENX    VDDP VDDP sg13_lv_pmos w=5.60u l=0.13u ng=14

* short tap: decoder row with the address inputs held
XSNA   SWLB   VDDP   SN1  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XSNB   SN1    SPEED  SN2  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XSNC   SN2    ENX    VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 $ enable last, as in the decoder
XSPA   SWLB   VDDP   VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XSPB   SWLB   SPEED  VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XSPC   SWLB   ENX    VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XSDP   RRWL_SHORT SWLB VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
XSDN   RRWL_SHORT SWLB VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XSCL   RRWL_SHORT VSS  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ drain load of the row clamp

* long tap
XLNA   LWLB   VDDP   LN1  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XLNB   LN1    SPEEDB LN2  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XLNC   LN2    ENX    VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XLPA   LWLB   VDDP   VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XLPB   LWLB   SPEEDB VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XLPC   LWLB   ENX    VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XLDP   RRWL_LONG LWLB VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2
XLDN   RRWL_LONG LWLB VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XLCL   RRWL_LONG VSS  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

* detector: copy of the sense inverter
* TAP is the detector output itself.  lvr_timing samples the output registers
* two gates after it, so no buffer stands between the trip and the close.
XDETP  TAP    RRBL   VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XDETN  TAP    RRBL   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

.ends lvr_replica
