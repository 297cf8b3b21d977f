* ----------------------------------------------------------------------------
* lvr_timing.spice    Read and write windows from the clock edge
* ----------------------------------------------------------------------------
.subckt lvr_timing CLK re_q we_q TAP PWROK RDEN WREN PRE_N LCLK VDDP VSS

* dummy decode delay
* Covers clock-to-Q of the address registers and the predecoder, so that
* no window opens on the previous cycle's row.  CLK must not reach this
* block before it reaches those registers, so it is the clock-tree leaf of
* re_q and we_q in the routed lvr_ctrl.
XDD1   CLKD1  CLK     VDDP VSS sg13g2_dlygate4sd1_1
XDD2   CLKD   CLKD1   VDDP VSS sg13g2_dlygate4sd2_1

* edge pulse
XPD1   CLKDB  CLKD    VDDP VSS sg13g2_inv_1
XPD2   CLKDD  CLKD    VDDP VSS sg13g2_dlygate4sd3_1
XPLS   PULSE  CLKDB   CLKDD VDDP VSS sg13g2_nor2_1
XSET   SETB   PULSE   re_q  VDDP VSS sg13g2_nand2_1

* read window latch, reset by the tap
XTBP   TAPB   TAP     VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ light, so TAP carries about the load of SO
XTBN   TAPB   TAP     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XRWQ   RWIN   SETB    RWINB VDDP VSS sg13g2_nand2_1
XRWQB  RWINB  RWIN    TAPB  PWROK VDDP VSS sg13g2_nand3_1
XRDEN  RDEN   RWIN    VDDP VSS sg13g2_buf_2

* latch clock
* LCLK rises two gates after the detector trips, and its rising edge is the
* sampling edge of the output registers.  ARM ends the pulse one delay later.
* The model adds the delay from TAP to LCLK, both at half supply, to the
* replica's time to its detector.  The readpath bench (schematic, nominal)
* measures it as follows, longer at SPEED=0 for the slower replica edge.
*
*   corner     SPEED=1   SPEED=0
*   tt         129 ps    142 ps
*   ss_cold    206 ps    238 ps
*   ff_hot      91 ps     98 ps
*   sf_hot     162 ps    182 ps
*   fs_hot     168 ps    184 ps
XLNA   LCLKI  TAP     LN1  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 $ TAP nearest the output
XLNB   LN1    ARM     VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 $ two in series at twice the PMOS, for the falling edge
XLPA   LCLKI  TAP     VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1 $ the rise only ends LCLK
XLPB   LCLKI  ARM     VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
XLDP   LCLK   LCLKI   VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2 $ 16 registers, about 30 fF
XLDN   LCLK   LCLKI   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1 $ the fall only ends LCLK
XTD1   ARM    TAPB    VDDP VSS sg13g2_dlygate4sd3_1
XTD2   TAPD2B ARM     VDDP VSS sg13g2_dlygate4sd1_1

* precharge-off latch, reset after LCLK has fallen
XPRQ   PREOFF  SETB    PREOFFB VDDP VSS sg13g2_nand2_1
XPRQB  PREOFFB PREOFF  TAPD2B  PWROK VDDP VSS sg13g2_nand3_1
XPREN  PRE_N   PREOFF  VDDP VSS sg13g2_buf_4

* write window, open until the clock falls
XWEN   WRI    CLKD    we_q  PWROK VDDP VSS sg13g2_and3_1
XWENB  WREN   WRI     VDDP VSS sg13g2_buf_2

.ends lvr_timing
