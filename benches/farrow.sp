* farrow: far-row write and read through both ports
* ----------------------------------------------------------------------------
* farrow.sp    Far-row write and read, access time
* ----------------------------------------------------------------------------
* Starts awake.  Edge 0 writes the word W to row 15 while reading row 0,
* edge 1 reads row 15 while writing W to row 0, edge 2 writes ~W to row 15
* while reading row 0, edge 3 reads row 15, and edge 4 is idle with RD held.
* Rows 0 and 15 start at ~W, so both reads of row 15 move every RD bit.
* Rows 1 to 14 hold 0x00FF, so columns 0 to 7 have every unselected read
* stack leaking into the bitline and columns 8 to 15 none.  W = 0xA5C3.
* The inputs for the next edge change t_H after each edge, as from a
* registered sequencer, and the run ends one period after edge 4, past
* where measure.py samples RD.

.include benches/contract.inc
.param speed = 1
.param tper  = {10n*(2-speed)}
.param tedge = 50p
.param t0    = 1n
.param tc    = {t0+thold}

.include spice/lavregbank.spice
.include benches/macro_pins.inc
.include benches/macro_options.inc
.include benches/supplies.inc
.include benches/awake.inc
.include benches/preload_farrow.inc

* ============================================================================
* Stimulus
* ============================================================================
VCLK   s_clk   0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
VSLEEP s_sleep 0 0
VSPEED s_speed 0 {speed*vdd}

* reads row 0, 15, 0, 15; writes row 15, 0, 15
VRE    s_re    0 pwl(0 {vdd} {tc+3*tper} {vdd} {tc+3*tper+tedge} 0)
VWE    s_we    0 pwl(0 {vdd} {tc+2*tper} {vdd} {tc+2*tper+tedge} 0)
VRA3   s_ra3   0 pwl(0 0 {tc+0*tper} 0 {tc+0*tper+tedge} {vdd} {tc+1*tper} {vdd} {tc+1*tper+tedge} 0 {tc+2*tper} 0 {tc+2*tper+tedge} {vdd})
VRA2   s_ra2   0 pwl(0 0 {tc+0*tper} 0 {tc+0*tper+tedge} {vdd} {tc+1*tper} {vdd} {tc+1*tper+tedge} 0 {tc+2*tper} 0 {tc+2*tper+tedge} {vdd})
VRA1   s_ra1   0 pwl(0 0 {tc+0*tper} 0 {tc+0*tper+tedge} {vdd} {tc+1*tper} {vdd} {tc+1*tper+tedge} 0 {tc+2*tper} 0 {tc+2*tper+tedge} {vdd})
VRA0   s_ra0   0 pwl(0 0 {tc+0*tper} 0 {tc+0*tper+tedge} {vdd} {tc+1*tper} {vdd} {tc+1*tper+tedge} 0 {tc+2*tper} 0 {tc+2*tper+tedge} {vdd})
VWA3   s_wa3   0 pwl(0 {vdd} {tc+0*tper} {vdd} {tc+0*tper+tedge} 0 {tc+1*tper} 0 {tc+1*tper+tedge} {vdd})
VWA2   s_wa2   0 pwl(0 {vdd} {tc+0*tper} {vdd} {tc+0*tper+tedge} 0 {tc+1*tper} 0 {tc+1*tper+tedge} {vdd})
VWA1   s_wa1   0 pwl(0 {vdd} {tc+0*tper} {vdd} {tc+0*tper+tedge} 0 {tc+1*tper} 0 {tc+1*tper+tedge} {vdd})
VWA0   s_wa0   0 pwl(0 {vdd} {tc+0*tper} {vdd} {tc+0*tper+tedge} 0 {tc+1*tper} 0 {tc+1*tper+tedge} {vdd})

* W for two writes, then ~W
VWD15  s_wd15  0 pwl(0 {vdd} {tc+1*tper} {vdd} {tc+1*tper+tedge} 0)
VWD14  s_wd14  0 pwl(0 0 {tc+1*tper} 0 {tc+1*tper+tedge} {vdd})
VWD13  s_wd13  0 pwl(0 {vdd} {tc+1*tper} {vdd} {tc+1*tper+tedge} 0)
VWD12  s_wd12  0 pwl(0 0 {tc+1*tper} 0 {tc+1*tper+tedge} {vdd})
VWD11  s_wd11  0 pwl(0 0 {tc+1*tper} 0 {tc+1*tper+tedge} {vdd})
VWD10  s_wd10  0 pwl(0 {vdd} {tc+1*tper} {vdd} {tc+1*tper+tedge} 0)
VWD9   s_wd9   0 pwl(0 0 {tc+1*tper} 0 {tc+1*tper+tedge} {vdd})
VWD8   s_wd8   0 pwl(0 {vdd} {tc+1*tper} {vdd} {tc+1*tper+tedge} 0)
VWD7   s_wd7   0 pwl(0 {vdd} {tc+1*tper} {vdd} {tc+1*tper+tedge} 0)
VWD6   s_wd6   0 pwl(0 {vdd} {tc+1*tper} {vdd} {tc+1*tper+tedge} 0)
VWD5   s_wd5   0 pwl(0 0 {tc+1*tper} 0 {tc+1*tper+tedge} {vdd})
VWD4   s_wd4   0 pwl(0 0 {tc+1*tper} 0 {tc+1*tper+tedge} {vdd})
VWD3   s_wd3   0 pwl(0 0 {tc+1*tper} 0 {tc+1*tper+tedge} {vdd})
VWD2   s_wd2   0 pwl(0 0 {tc+1*tper} 0 {tc+1*tper+tedge} {vdd})
VWD1   s_wd1   0 pwl(0 {vdd} {tc+1*tper} {vdd} {tc+1*tper+tedge} 0)
VWD0   s_wd0   0 pwl(0 {vdd} {tc+1*tper} {vdd} {tc+1*tper+tedge} 0)

* ============================================================================
* Run
* ============================================================================
* The step is left to the truncation error, up to 1 ns between edges.
.tran 10p {t0+5*tper} 0 1n
.include benches/save_pins.inc
.end
