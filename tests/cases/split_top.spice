* split_top.spice: a small top for the power split tests
.subckt lavregbank CLK D Q VDD VSS
XHEADER SLEEP RRBL VDDP VDD VSS CLAMP ISO PWROK READY lvr_header
XCLOCK CLK CKL CKLB CKE VDDP VSS lvr_clock
XLWD0 D CKL CKLB wd_l0 VDDP VSS lvr_latch
XLWD1 D CKL CKLB wd_l1
+ VDDP VSS lvr_latch
XRO0 SO0 LCLK ISO PWROK Q VDDP VDD VSS lvr_readout
.ends lavregbank
