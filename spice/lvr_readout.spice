* ----------------------------------------------------------------------------
* lvr_readout.spice    Output register, isolation and driver
* ----------------------------------------------------------------------------
.subckt lvr_readout SO LCLK ISO PWROK RD VDDP VDD VSS

* local clock complement
XCKP   LCLKB LCLK  VDDP VDDP sg13_lv_pmos w=0.20u l=0.13u ng=1 $ the rise is not timed
XCKN   LCLKB LCLK  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 $ the fall opens the slave's PMOS, which S needs to rise

* master, open while LCLK is low
XMTP   SO    LCLK  M    VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ small, so SO carries little more than before
XMTN   SO    LCLKB M    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMFP   MB    M     VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1 $ light on M, so a late SO still reaches MB before the edge
XMFN   MB    M     VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMKP1  MK1   MB    VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 $ weak, so SO overwrites it
XMKP2  M     LCLKB MK1  VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1
XMKN2  M     LCLK  MK2  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMKN1  MK2   MB    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* slave, open while LCLK is high
* LCLK's rising edge opens the NMOS half directly and the PMOS half one local
* inversion later, so S and RD change once, at that edge.
XSTN   MB    LCLK  S    VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 $ S carries the output gate
XSTP   MB    LCLKB S    VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
XSFP   SB    S     VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ keeper only, off the output path
XSFN   SB    S     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XSKP1  SK1   SB    VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 $ weak, so MB overwrites it
XSKP2  S     LCLK  SK1  VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1
XSKN2  S     LCLKB SK2  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XSKN1  SK2   SB    SK3  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XSKN3  SK3   PWROK VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ off while cleared, so the clear never fights the keeper

* clear
* S high reads 0.  PWROK low holds it there, so RD is 0 from wake until the
* first read.  lvr_timing holds LCLK low meanwhile, so the slave gate is off.
XCLR   S     PWROK VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1

* isolation NOR and output driver on the always-on supply
* S floats while VDDP is off.  ISO high turns the series PMOS off and holds
* RD low, so a mid-level S draws no current.  The NOR drives the output
* itself, so LCLK reaches RD through the slave gate and one stage.
XIP1   I1    ISO   VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2 $ two in series, as strong as one PMOS of 1.00 um
XIP2   RD    S     I1   VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2 $ 10 fF and a buffer input, 80 ps from 20 to 80 % at tt
XIN1   RD    ISO   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ only holds RD low while isolated
XIN2   RD    S     VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1

.ends lvr_readout
