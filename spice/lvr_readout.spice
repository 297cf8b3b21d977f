* ----------------------------------------------------------------------------
* lvr_readout.spice    Output register, isolation and driver
* ----------------------------------------------------------------------------
.subckt lvr_readout SO LCLK ISO RD VDDP VDD VSS

* local clock complement
XCKP   LCLKB LCLK  VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XCKN   LCLKB LCLK  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

* master, open while LCLK is low
* LCLK's rising edge samples SO.  It turns the PMOS half off directly, and
* the NMOS half one local inversion later, so RD changes once, at that edge.
XMTP   SO    LCLK  M    VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ small, so SO carries little more than before
XMTN   SO    LCLKB M    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMFP   MB    M     VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XMFN   MB    M     VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMKP1  MK1   MB    VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 $ weak, so SO overwrites it
XMKP2  M     LCLKB MK1  VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1
XMKN2  M     LCLK  MK2  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMKN1  MK2   MB    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* slave, open while LCLK is high
XSTN   MB    LCLK  S    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ MB drives it, LCLK is long enough at every corner
XSTP   MB    LCLKB S    VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1
XSFP   SB    S     VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XSFN   SB    S     VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XSKP1  SK1   SB    VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 $ weak, so MB overwrites it
XSKP2  S     LCLK  SK1  VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1
XSKN2  S     LCLKB SK2  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XSKN1  SK2   SB    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* isolation NOR on the always-on supply
* S floats while VDDP is off.  ISO high opens the series PMOS and holds
* the output low, so a mid-level S draws no current.
XIP1   I1    ISO   VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u ng=1
XIP2   RDI   S     I1   VDD  sg13_lv_pmos w=0.80u l=0.13u ng=1
XIN1   RDI   ISO   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XIN2   RDI   S     VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

* output driver
XO1P   RDB   RDI   VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1
XO1N   RDB   RDI   VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1
XO2P   RD    RDB   VDD  VDD  sg13_lv_pmos w=1.60u l=0.13u ng=1 $ 10 fF and a buffer input in 40 ps
XO2N   RD    RDB   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1

.ends lvr_readout
