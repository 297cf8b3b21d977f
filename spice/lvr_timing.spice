* ----------------------------------------------------------------------------
* lvr_timing.spice    Read and write windows from the clock edge
* ----------------------------------------------------------------------------
.subckt lvr_timing CLK re_q we_q TAP PWROK RDEN WREN PRE_N LCLK VDDP VSS

* dummy decode delay
* Covers clock-to-Q of the address registers and the predecoder, so that
* no window opens on the previous cycle's row.  CLK must not reach this
* block before it reaches those registers, so once lvr_ctrl gets a clock
* tree, CLK here is taken from one of its leaves.
XDD1   CLKD1  CLK     VDDP VSS sg13g2_dlygate4sd1_1
XDD2   CLKD   CLKD1   VDDP VSS sg13g2_dlygate4sd2_1

* edge pulse
XPD1   CLKDB  CLKD    VDDP VSS sg13g2_inv_1
XPD2   CLKDD  CLKD    VDDP VSS sg13g2_dlygate4sd3_1
XPLS   PULSE  CLKDB   CLKDD VDDP VSS sg13g2_nor2_1
XSET   SETB   PULSE   re_q  VDDP VSS sg13g2_nand2_1

* read window latch, reset by the tap
XTB    TAPB   TAP     VDDP VSS sg13g2_inv_1
XRWQ   RWIN   SETB    RWINB VDDP VSS sg13g2_nand2_1
XRWQB  RWINB  RWIN    TAPB  PWROK VDDP VSS sg13g2_nand3_1
XRDEN  RDEN   RWIN    VDDP VSS sg13g2_buf_2

* latch clock pulse
* LCLK is the tap edge cut to one gate delay.  Precharge is released from a
* later copy of the tap, so no latch is transparent while a bitline is restored.
XTD1   TAPD1  TAP     VDDP VSS sg13g2_dlygate4sd3_1
XLCK   LCLKI  TAPB    TAPD1 VDDP VSS sg13g2_nor2_1
XLCKB  LCLK   LCLKI   VDDP VSS sg13g2_buf_4
XTD2   TAPD2  TAPD1   VDDP VSS sg13g2_dlygate4sd1_1
XTD2B  TAPD2B TAPD2   VDDP VSS sg13g2_inv_1

* precharge-off latch, reset after LCLK has fallen
XPRQ   PREOFF  SETB    PREOFFB VDDP VSS sg13g2_nand2_1
XPRQB  PREOFFB PREOFF  TAPD2B  PWROK VDDP VSS sg13g2_nand3_1
XPREN  PRE_N   PREOFF  VDDP VSS sg13g2_buf_4

* write window, open until the clock falls
XWEN   WRI    CLKD    we_q  PWROK VDDP VSS sg13g2_and3_1
XWENB  WREN   WRI     VDDP VSS sg13g2_buf_2

.ends lvr_timing
