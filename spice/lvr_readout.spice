* ----------------------------------------------------------------------------
* lvr_readout.spice    Output latch, isolation and driver
* ----------------------------------------------------------------------------
.subckt lvr_readout SO LCLK ISO RD VDDP VDD VSS

* local clock complement
XCKP   LCLKB LCLK  VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XCKN   LCLKB LCLK  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

* transmission gate, open while LCLK is high
XTGN   SO    LCLK  LAT  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XTGP   SO    LCLKB LAT  VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1

* forward inverter
XFP    LATB  LAT   VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1
XFN    LATB  LAT   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

* clocked feedback, holds while LCLK is low
XKP1   K1    LATB  VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 $ weak, so SO overwrites it
XKP2   LAT   LCLK  K1   VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1
XKN2   LAT   LCLKB K2   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XKN1   K2    LATB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* isolation NOR on the always-on supply
* LATB floats while VDDP is off.  ISO high opens the series PMOS and holds
* the output low, so a mid-level LATB draws no current.
XIP1   I1    ISO   VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u ng=1
XIP2   RDI   LATB  I1   VDD  sg13_lv_pmos w=0.80u l=0.13u ng=1
XIN1   RDI   ISO   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XIN2   RDI   LATB  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

* output driver
XO1P   RDB   RDI   VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1
XO1N   RDB   RDI   VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1
XO2P   RD    RDB   VDD  VDD  sg13_lv_pmos w=1.60u l=0.13u ng=1 $ 10 fF and a buffer input in 40 ps
XO2N   RD    RDB   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1

.ends lvr_readout
