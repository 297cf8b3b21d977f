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
* Input registers
* ============================================================================
XCTRL CLK PWROK RE WE RA3 RA2 RA1 RA0 WA3 WA2 WA1 WA0
+ WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0
+ SPEED re_q we_q ra_q3 ra_q2 ra_q1 ra_q0 wa_q3 wa_q2 wa_q1 wa_q0
+ wd_q15 wd_q14 wd_q13 wd_q12 wd_q11 wd_q10 wd_q9 wd_q8
+ wd_q7 wd_q6 wd_q5 wd_q4 wd_q3 wd_q2 wd_q1 wd_q0
+ speed_q CLK_LEAF VDDP VSS lvr_ctrl

* ============================================================================
* Timing and replica
* ============================================================================
* The windows start from the clock-tree leaf of re_q and we_q, so that they
* never open before those registers have been clocked.
XTIMING CLK_LEAF re_q we_q TAP PWROK RDEN WREN PRE_N LCLK VDDP VSS lvr_timing
XREPLICA RDEN speed_q RRBL RRWL_SHORT RRWL_LONG TAP VDDP VSS lvr_replica

* ============================================================================
* Decoders
* ============================================================================
XRDEC ra_q3 ra_q2 ra_q1 ra_q0 RDEN CLAMP
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDDP VDD VSS lvr_decoder
XWDEC wa_q3 wa_q2 wa_q1 wa_q0 WREN CLAMP
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDDP VDD VSS lvr_decoder

* ============================================================================
* Write drivers
* ============================================================================
XWD0  wd_q0  WBL0  WBLB0  VDDP VSS lvr_wrdrv
XWD1  wd_q1  WBL1  WBLB1  VDDP VSS lvr_wrdrv
XWD2  wd_q2  WBL2  WBLB2  VDDP VSS lvr_wrdrv
XWD3  wd_q3  WBL3  WBLB3  VDDP VSS lvr_wrdrv
XWD4  wd_q4  WBL4  WBLB4  VDDP VSS lvr_wrdrv
XWD5  wd_q5  WBL5  WBLB5  VDDP VSS lvr_wrdrv
XWD6  wd_q6  WBL6  WBLB6  VDDP VSS lvr_wrdrv
XWD7  wd_q7  WBL7  WBLB7  VDDP VSS lvr_wrdrv
XWD8  wd_q8  WBL8  WBLB8  VDDP VSS lvr_wrdrv
XWD9  wd_q9  WBL9  WBLB9  VDDP VSS lvr_wrdrv
XWD10 wd_q10 WBL10 WBLB10 VDDP VSS lvr_wrdrv
XWD11 wd_q11 WBL11 WBLB11 VDDP VSS lvr_wrdrv
XWD12 wd_q12 WBL12 WBLB12 VDDP VSS lvr_wrdrv
XWD13 wd_q13 WBL13 WBLB13 VDDP VSS lvr_wrdrv
XWD14 wd_q14 WBL14 WBLB14 VDDP VSS lvr_wrdrv
XWD15 wd_q15 WBL15 WBLB15 VDDP VSS lvr_wrdrv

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
* Output latches and isolation
* ============================================================================
XRO0  SO0  LCLK ISO RD0  VDDP VDD VSS lvr_readout
XRO1  SO1  LCLK ISO RD1  VDDP VDD VSS lvr_readout
XRO2  SO2  LCLK ISO RD2  VDDP VDD VSS lvr_readout
XRO3  SO3  LCLK ISO RD3  VDDP VDD VSS lvr_readout
XRO4  SO4  LCLK ISO RD4  VDDP VDD VSS lvr_readout
XRO5  SO5  LCLK ISO RD5  VDDP VDD VSS lvr_readout
XRO6  SO6  LCLK ISO RD6  VDDP VDD VSS lvr_readout
XRO7  SO7  LCLK ISO RD7  VDDP VDD VSS lvr_readout
XRO8  SO8  LCLK ISO RD8  VDDP VDD VSS lvr_readout
XRO9  SO9  LCLK ISO RD9  VDDP VDD VSS lvr_readout
XRO10 SO10 LCLK ISO RD10 VDDP VDD VSS lvr_readout
XRO11 SO11 LCLK ISO RD11 VDDP VDD VSS lvr_readout
XRO12 SO12 LCLK ISO RD12 VDDP VDD VSS lvr_readout
XRO13 SO13 LCLK ISO RD13 VDDP VDD VSS lvr_readout
XRO14 SO14 LCLK ISO RD14 VDDP VDD VSS lvr_readout
XRO15 SO15 LCLK ISO RD15 VDDP VDD VSS lvr_readout

.ends lavregbank
