* ----------------------------------------------------------------------------
* lvr_clock.spice    Input latch clock pair and window edge
* ----------------------------------------------------------------------------
.subckt lvr_clock CLK CKL CKLB CKE VDDP VSS

* clock drivers
* CKLB is one gate from the pin and CKL two.  CKLB's fall closes the
* latches' pull-down and CKL's rise their pull-up and the kit latches.
XBP    CKLB0 CLK   VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=2 $ the rise only opens the latches
XBN    CKLB0 CLK   VSS  VSS  sg13_lv_nmos w=3.00u l=0.13u ng=2 $ about 60 fF with CKL's driver
XTP    CKL0  CKLB0 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=4 $ about 55 fF, the closing edge of the kit latches
XTN    CKL0  CKLB0 VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=2 $ the fall only opens the latches

* wire along the row
* 150 um of Metal2 for each phase (0.44 ohm/um, 0.20 fF/um) in three pi
* sections.  The ports are the far end, so every latch is timed from there.
XRL1   CKL0  CKL1  Rparasitic R=22
XRL2   CKL1  CKL2  Rparasitic R=22
XRL3   CKL2  CKL   Rparasitic R=22
XCL0   CKL0  VSS   cparasitic c=5f
XCL1   CKL1  VSS   cparasitic c=10f
XCL2   CKL2  VSS   cparasitic c=10f
XCL3   CKL   VSS   cparasitic c=5f
XRB1   CKLB0 CKLB1 Rparasitic R=22
XRB2   CKLB1 CKLB2 Rparasitic R=22
XRB3   CKLB2 CKLB  Rparasitic R=22
XCB0   CKLB0 VSS   cparasitic c=5f
XCB1   CKLB1 VSS   cparasitic c=10f
XCB2   CKLB2 VSS   cparasitic c=10f
XCB3   CKLB  VSS   cparasitic c=5f

* window edge
* Taken from the far end of CKL through two inverters sized as the kit
* latch's own GATE_N pair, so that CKE rises once the slowest latch, a kit
* sg13g2_dllrq_1 on RE or WE, has closed.
XE1P   CKEB  CKL   VDDP VDDP sg13_lv_pmos w=0.84u l=0.13u ng=1 $ as the kit latch's first GATE_N inverter
XE1N   CKEB  CKL   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
XE2P   CKE   CKEB  VDDP VDDP sg13_lv_pmos w=0.84u l=0.13u ng=1 $ as its second, into about 6 fF
XE2N   CKE   CKEB  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1

.ends lvr_clock
