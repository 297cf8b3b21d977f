* ----------------------------------------------------------------------------
* lvr_timing.spice    Read and write windows from the clock edge
* ----------------------------------------------------------------------------
.subckt lvr_timing CKE re_l we_l TAP PWROK RDEN WPULSE PRE_N LCLK VDDP VSS

* power-good complement
XPGP   PWROKB PWROK  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ static, smallest
XPGN   PWROKB PWROK  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ============================================================================
* Edge pulse
* ============================================================================
* SETB and WSETB fall one gate after CKE rises and return once the edge has
* passed two long inverters and the NOR, so each window is set once per
* rising edge and never by the clock level.  CKE rises after the enable
* latches have closed, so re_l and we_l hold still across the pulse.  SETB
* is back high 0.31 ns after CKE at ff_hot, where TAP comes 0.47 ns after it.
XED1P  CKED1  CKE    VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 $ long, for the pulse width at less charge than a chain of short ones
XED1N  CKED1  CKE    VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1
XED2P  CKED2  CKED1  VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1
XED2N  CKED2  CKED1  VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1
XARMED ARMED  CKED2  PWROKB VDDP VSS sg13g2_nor2_1

* set pulse of the read window
XSNA   SETB   CKE    SN1  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 $ CKE nearest the output, as it comes last
XSNB   SN1    ARMED  SN2  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 $ three in series, fast fall into the RDEN gate
XSNC   SN2    re_l   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XSPA   SETB   CKE    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ the rise only ends the pulse
XSPB   SETB   ARMED  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1
XSPC   SETB   re_l   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1

* set pulse of the write pulse
XWSNA  WSETB  CKE    WSN1 VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1 $ as the read set, into a lighter load
XWSNB  WSN1   ARMED  WSN2 VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1
XWSNC  WSN2   we_l   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1
XWSPA  WSETB  CKE    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1
XWSPB  WSETB  ARMED  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1
XWSPC  WSETB  we_l   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1

* ============================================================================
* Read window
* ============================================================================
* Set by the edge pulse, reset by the tap.  RDEN is the latch node itself, so
* the enable path starts two gates after CKE.
XTBP   TAPB   TAP    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ light, so TAP carries about the load of SO
XTBN   TAPB   TAP    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XRWPA  RDEN   SETB   VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=2 $ both enable inverters and their wire, about 20 fF
XRWPB  RDEN   RWINB  VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1 $ holds only
XRWNA  RDEN   SETB   RWN1 VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 $ the fall closes the wordline, which is not timed
XRWNB  RWN1   RWINB  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XRWQB  RWINB  RDEN   TAPB PWROK VDDP VSS sg13g2_nand3_1

* ============================================================================
* Latch clock
* ============================================================================
* LCLK rises two gates after the detector trips, and its rising edge is the
* sampling edge of the output registers.  ARM ends the pulse three gates
* after the tap, and holds LCLK low while PWROK is low.
* The model adds the delay from TAP to LCLK, both at half supply, to the
* replica's time to its detector.  The readpath bench (schematic, nominal,
* LCLK at the far register) measures it as follows, longer at SPEED=0 for
* the slower replica edge.
*
*   corner     SPEED=1   SPEED=0
*   tt         135 ps    150 ps
*   ss_cold    217 ps    250 ps
*   ff_hot      96 ps    103 ps
*   sf_hot     171 ps    192 ps
*   fs_hot     175 ps    193 ps
XLNA   LCLKI  TAP    LN1  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 $ TAP nearest the output
XLNB   LN1    ARM    VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 $ two in series at twice the PMOS, for the falling edge
XLPA   LCLKI  TAP    VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1 $ the rise only ends LCLK
XLPB   LCLKI  ARM    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 $ ends the pulse with TAP still high
XLDP   LCLK   LCLKI  VDDP VDDP sg13_lv_pmos w=3.60u l=0.13u ng=3 $ 16 registers and their wire, about 50 fF
XLDN   LCLK   LCLKI  VSS  VSS  sg13_lv_nmos w=1.60u l=0.13u ng=2 $ the fall reopens the masters and starts the precharge

XAD1P  TAPD1  TAPB   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ LCLK at least 0.15 ns wide at ff_hot
XAD1N  TAPD1  TAPB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XARM   ARM    TAPD1  PWROKB VDDP VSS sg13g2_nor2_1

* ============================================================================
* Precharge
* ============================================================================
* Precharge goes off with the read window and returns only once LCLK and ARM
* are both low, that is after LCLK has fallen.  ARM is low while PWROK is
* low, so the precharge is then on.
XPRQ   PREOFF  SETB   PREOFFB VDDP VSS sg13g2_nand2_1
XPRQB  PREOFFB LCLK   ARM  PREOFF VDDP VSS sg13g2_o21ai_1
XPRENP PRE_N   PREOFFB VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=2 $ 17 precharge gates and the row's wire, about 35 fF
XPRENN PRE_N   PREOFFB VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 $ the return is not timed

* ============================================================================
* Write pulse
* ============================================================================
* Set by the edge pulse and cleared by its own long-channel delay, so the
* write wordline closes long before the latches open at CLK's fall.  The
* writepulse bench gives the width, the wordline's fall and the far cell's
* margin at each corner.
XWQPA  WPULSE WSETB  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 $ the enable inverter, its wire and the delay, about 15 fF
XWQPB  WPULSE WINB   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ holds only
XWQNA  WPULSE WSETB  WQN1 VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 $ the fall ends the pulse, about 20 ps of the width
XWQNB  WQN1   WINB   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XWQB   WINB    WPULSE WDONEB PWROK VDDP VSS sg13g2_nand3_1

XWD1P  WD1    WPULSE VDDP VDDP sg13_lv_pmos w=0.30u l=0.60u ng=1 $ about 0.45 ns of the pulse at ss_cold
XWD1N  WD1    WPULSE VSS  VSS  sg13_lv_nmos w=0.15u l=0.60u ng=1
XWD2P  WD2    WD1    VDDP VDDP sg13_lv_pmos w=0.30u l=0.60u ng=1
XWD2N  WD2    WD1    VSS  VSS  sg13_lv_nmos w=0.15u l=0.60u ng=1
XWD3P  WDONEB WD2    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ short, so the NAND3 sees a sharp edge
XWD3N  WDONEB WD2    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

.ends lvr_timing
