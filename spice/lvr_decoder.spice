* ----------------------------------------------------------------------------
* lvr_decoder.spice    Static 4-to-16 wordline decoder with clamps
* ----------------------------------------------------------------------------

* ============================================================================
* Row slice: NAND3, wordline driver, clamp
* ============================================================================
.subckt lvr_decoder_row PL PH EN CLAMP WL VDDP VSS
XNA    WLB  PL   N1   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 $ three in series, 2x for a 1x fall
XNB    N1   PH   N2   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XNC    N2   EN   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 $ EN last, so the window edge is fastest
XPA    WLB  PL   VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XPB    WLB  PH   VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XPC    WLB  EN   VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1

* wordline driver
XDP    WL   WLB  VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2 $ 25 fF far-end load in 60 ps at tt
XDN    WL   WLB  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1

* clamp on the always-on side
XCL    WL   CLAMP VSS VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ holds a floating WL, never fights a driver
.ends lvr_decoder_row

* ============================================================================
* Decoder
* ============================================================================
.subckt lvr_decoder A3 A2 A1 A0 EN CLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDP VDD VSS

* address complements
XIA0   A0B  A0   VDDP VSS  sg13g2_inv_1
XIA1   A1B  A1   VDDP VSS  sg13g2_inv_1
XIA2   A2B  A2   VDDP VSS  sg13g2_inv_1
XIA3   A3B  A3   VDDP VSS  sg13g2_inv_1

* low predecoder (A1 A0)
XPL0   PL0  A1B  A0B  VDDP VSS sg13g2_and2_1
XPL1   PL1  A1B  A0   VDDP VSS sg13g2_and2_1
XPL2   PL2  A1   A0B  VDDP VSS sg13g2_and2_1
XPL3   PL3  A1   A0   VDDP VSS sg13g2_and2_1

* high predecoder (A3 A2)
XPH0   PH0  A3B  A2B  VDDP VSS sg13g2_and2_1
XPH1   PH1  A3B  A2   VDDP VSS sg13g2_and2_1
XPH2   PH2  A3   A2B  VDDP VSS sg13g2_and2_1
XPH3   PH3  A3   A2   VDDP VSS sg13g2_and2_1

* enable fan-out
XEN    ENB  EN   VDDP VSS  sg13g2_inv_2
XENB   ENX  ENB  VDDP VSS  sg13g2_inv_4

* rows
XROW0  PL0 PH0 ENX CLAMP WL0  VDDP VSS lvr_decoder_row
XROW1  PL1 PH0 ENX CLAMP WL1  VDDP VSS lvr_decoder_row
XROW2  PL2 PH0 ENX CLAMP WL2  VDDP VSS lvr_decoder_row
XROW3  PL3 PH0 ENX CLAMP WL3  VDDP VSS lvr_decoder_row
XROW4  PL0 PH1 ENX CLAMP WL4  VDDP VSS lvr_decoder_row
XROW5  PL1 PH1 ENX CLAMP WL5  VDDP VSS lvr_decoder_row
XROW6  PL2 PH1 ENX CLAMP WL6  VDDP VSS lvr_decoder_row
XROW7  PL3 PH1 ENX CLAMP WL7  VDDP VSS lvr_decoder_row
XROW8  PL0 PH2 ENX CLAMP WL8  VDDP VSS lvr_decoder_row
XROW9  PL1 PH2 ENX CLAMP WL9  VDDP VSS lvr_decoder_row
XROW10 PL2 PH2 ENX CLAMP WL10 VDDP VSS lvr_decoder_row
XROW11 PL3 PH2 ENX CLAMP WL11 VDDP VSS lvr_decoder_row
XROW12 PL0 PH3 ENX CLAMP WL12 VDDP VSS lvr_decoder_row
XROW13 PL1 PH3 ENX CLAMP WL13 VDDP VSS lvr_decoder_row
XROW14 PL2 PH3 ENX CLAMP WL14 VDDP VSS lvr_decoder_row
XROW15 PL3 PH3 ENX CLAMP WL15 VDDP VSS lvr_decoder_row

.ends lvr_decoder
