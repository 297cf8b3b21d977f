* ----------------------------------------------------------------------------
* lavregbank.spice    16x16 register file macro, top level
* ----------------------------------------------------------------------------
.subckt lavregbank CLK RE RA3 RA2 RA1 RA0 WE WA3 WA2 WA1 WA0
+ WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0
+ SPEED SLEEP
+ RD15 RD14 RD13 RD12 RD11 RD10 RD9 RD8 RD7 RD6 RD5 RD4 RD3 RD2 RD1 RD0
+ READY VDD VSS

* ============================================================================
* Always-on control and header
* ============================================================================
XHEADER SLEEP RRBL VDDP VDD VSS CLAMP ISO PWROK READY lvr_header

* ============================================================================
* Input latches
* ============================================================================
* Every latch is transparent while CLK is low, on the one clock pair from
* lvr_clock, so the next row is decoded before the rising edge.
XCLOCK CLK CKL CKLB CKE VDDP VSS lvr_clock
XCTRL  CKL PWROK RE WE SPEED re_l we_l speed_l VDDP VSS lvr_ctrl

XLRA3  RA3  CKL CKLB ra_l3  VDDP VSS lvr_latch
XLRA2  RA2  CKL CKLB ra_l2  VDDP VSS lvr_latch
XLRA1  RA1  CKL CKLB ra_l1  VDDP VSS lvr_latch
XLRA0  RA0  CKL CKLB ra_l0  VDDP VSS lvr_latch
XLWA3  WA3  CKL CKLB wa_l3  VDDP VSS lvr_latch
XLWA2  WA2  CKL CKLB wa_l2  VDDP VSS lvr_latch
XLWA1  WA1  CKL CKLB wa_l1  VDDP VSS lvr_latch
XLWA0  WA0  CKL CKLB wa_l0  VDDP VSS lvr_latch
XLWD0  WD0  CKL CKLB wd_l0  VDDP VSS lvr_latch
XLWD1  WD1  CKL CKLB wd_l1  VDDP VSS lvr_latch
XLWD2  WD2  CKL CKLB wd_l2  VDDP VSS lvr_latch
XLWD3  WD3  CKL CKLB wd_l3  VDDP VSS lvr_latch
XLWD4  WD4  CKL CKLB wd_l4  VDDP VSS lvr_latch
XLWD5  WD5  CKL CKLB wd_l5  VDDP VSS lvr_latch
XLWD6  WD6  CKL CKLB wd_l6  VDDP VSS lvr_latch
XLWD7  WD7  CKL CKLB wd_l7  VDDP VSS lvr_latch
XLWD8  WD8  CKL CKLB wd_l8  VDDP VSS lvr_latch
XLWD9  WD9  CKL CKLB wd_l9  VDDP VSS lvr_latch
XLWD10 WD10 CKL CKLB wd_l10 VDDP VSS lvr_latch
XLWD11 WD11 CKL CKLB wd_l11 VDDP VSS lvr_latch
XLWD12 WD12 CKL CKLB wd_l12 VDDP VSS lvr_latch
XLWD13 WD13 CKL CKLB wd_l13 VDDP VSS lvr_latch
XLWD14 WD14 CKL CKLB wd_l14 VDDP VSS lvr_latch
XLWD15 WD15 CKL CKLB wd_l15 VDDP VSS lvr_latch

* ============================================================================
* Timing and replica
* ============================================================================
XTIMING  CKE re_l we_l TAP PWROK RDEN WPULSE PRE_N LCLK VDDP VSS lvr_timing
XREPLICA RDEN speed_l RRBL RRWL_SHORT RRWL_LONG TAP VDDP VSS lvr_replica

* ============================================================================
* Decoders
* ============================================================================
XRDEC ra_l3 ra_l2 ra_l1 ra_l0 RDEN CLAMP
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDDP VDD VSS lvr_decoder
XWDEC wa_l3 wa_l2 wa_l1 wa_l0 WPULSE CLAMP
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDDP VDD VSS lvr_decoder

* ============================================================================
* Write drivers
* ============================================================================
XWD0  wd_l0  WBL0  WBLB0  VDDP VSS lvr_wrdrv
XWD1  wd_l1  WBL1  WBLB1  VDDP VSS lvr_wrdrv
XWD2  wd_l2  WBL2  WBLB2  VDDP VSS lvr_wrdrv
XWD3  wd_l3  WBL3  WBLB3  VDDP VSS lvr_wrdrv
XWD4  wd_l4  WBL4  WBLB4  VDDP VSS lvr_wrdrv
XWD5  wd_l5  WBL5  WBLB5  VDDP VSS lvr_wrdrv
XWD6  wd_l6  WBL6  WBLB6  VDDP VSS lvr_wrdrv
XWD7  wd_l7  WBL7  WBLB7  VDDP VSS lvr_wrdrv
XWD8  wd_l8  WBL8  WBLB8  VDDP VSS lvr_wrdrv
XWD9  wd_l9  WBL9  WBLB9  VDDP VSS lvr_wrdrv
XWD10 wd_l10 WBL10 WBLB10 VDDP VSS lvr_wrdrv
XWD11 wd_l11 WBL11 WBLB11 VDDP VSS lvr_wrdrv
XWD12 wd_l12 WBL12 WBLB12 VDDP VSS lvr_wrdrv
XWD13 wd_l13 WBL13 WBLB13 VDDP VSS lvr_wrdrv
XWD14 wd_l14 WBL14 WBLB14 VDDP VSS lvr_wrdrv
XWD15 wd_l15 WBL15 WBLB15 VDDP VSS lvr_wrdrv

* ============================================================================
* Core: array, replica column, dummy rows, precharge row
* ============================================================================
XCORE VDD VDDP VSS
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RRWL_SHORT RRWL_LONG RRBL PRE_N lvr_core

* ============================================================================
* Output registers and isolation
* ============================================================================
XRO0  SO0  LCLK ISO PWROK RD0  VDDP VDD VSS lvr_readout
XRO1  SO1  LCLK ISO PWROK RD1  VDDP VDD VSS lvr_readout
XRO2  SO2  LCLK ISO PWROK RD2  VDDP VDD VSS lvr_readout
XRO3  SO3  LCLK ISO PWROK RD3  VDDP VDD VSS lvr_readout
XRO4  SO4  LCLK ISO PWROK RD4  VDDP VDD VSS lvr_readout
XRO5  SO5  LCLK ISO PWROK RD5  VDDP VDD VSS lvr_readout
XRO6  SO6  LCLK ISO PWROK RD6  VDDP VDD VSS lvr_readout
XRO7  SO7  LCLK ISO PWROK RD7  VDDP VDD VSS lvr_readout
XRO8  SO8  LCLK ISO PWROK RD8  VDDP VDD VSS lvr_readout
XRO9  SO9  LCLK ISO PWROK RD9  VDDP VDD VSS lvr_readout
XRO10 SO10 LCLK ISO PWROK RD10 VDDP VDD VSS lvr_readout
XRO11 SO11 LCLK ISO PWROK RD11 VDDP VDD VSS lvr_readout
XRO12 SO12 LCLK ISO PWROK RD12 VDDP VDD VSS lvr_readout
XRO13 SO13 LCLK ISO PWROK RD13 VDDP VDD VSS lvr_readout
XRO14 SO14 LCLK ISO PWROK RD14 VDDP VDD VSS lvr_readout
XRO15 SO15 LCLK ISO PWROK RD15 VDDP VDD VSS lvr_readout

.ends lavregbank
