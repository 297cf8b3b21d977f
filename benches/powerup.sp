* powerup: first power-up with SLEEP high, then wake, write and read
* ----------------------------------------------------------------------------
* powerup.sp    Supply ramp from 0 V, wake, write and read back
* ----------------------------------------------------------------------------
* VDD and the driver supply ramp from 0 V to the corner's supply in 20 ns
* while SLEEP is high, as the use contract asks, and CLK runs from the
* start.  SLEEP falls 0.3 ns after edge 2, once VDD is in range, and WE
* rises with it (0.3 ns for the sequencer's clock-to-output delay, as in
* wake.sp).  Edge 3 writes W to row 15, edge 4 reads row 15 while
* writing ~W to row 0, and edge 5 reads row 0.  No row is known before the
* writes, so both reads check what was written after power-up.  measure.py
* prints the bits read back, READY rises before the wake (there must be
* none, since SLEEP holds the PWROK latch clear) and READY falls after it.
* W = 0xA5C3.  The ramp is far faster than a board supply's; it is the
* harder case for the latch, whose nodes follow VDD by coupling alone.

.include benches/contract.inc
.param speed = 1
.param tper  = {10n*(2-speed)}
.param tedge = 50p
.param tramp = 20n
.param tw    = {2*tper+0.3n}

.include spice/lavregbank.spice
.include benches/macro_pins.inc
.include benches/macro_options.inc

* ============================================================================
* Supplies, ramped from 0 V
* ============================================================================
VVDD   VDD   0 pwl(0 0 {tramp} {vdd})
VVDRV  VDRV  0 pwl(0 0 {tramp} {vdd})

* ============================================================================
* Stimulus
* ============================================================================
VCLK   s_clk   0 pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
VSLEEP s_sleep 0 pwl(0 {vdd} {tw} {vdd} {tw+tedge} 0)
VSPEED s_speed 0 {speed*vdd}

* writes at edges 3 and 4, reads at edges 4 and 5
VWE    s_we    0 pwl(0 0 {tw} 0 {tw+tedge} {vdd} {4*tper+thold} {vdd} {4*tper+thold+tedge} 0)
VRE    s_re    0 pwl(0 0 {3*tper+thold} 0 {3*tper+thold+tedge} {vdd} {5*tper+thold} {vdd} {5*tper+thold+tedge} 0)

* read row 15, then row 0
VRA3   s_ra3   0 pwl(0 {vdd} {4*tper+thold} {vdd} {4*tper+thold+tedge} 0)
VRA2   s_ra2   0 pwl(0 {vdd} {4*tper+thold} {vdd} {4*tper+thold+tedge} 0)
VRA1   s_ra1   0 pwl(0 {vdd} {4*tper+thold} {vdd} {4*tper+thold+tedge} 0)
VRA0   s_ra0   0 pwl(0 {vdd} {4*tper+thold} {vdd} {4*tper+thold+tedge} 0)

* write row 15, then row 0
VWA3   s_wa3   0 pwl(0 {vdd} {3*tper+thold} {vdd} {3*tper+thold+tedge} 0)
VWA2   s_wa2   0 pwl(0 {vdd} {3*tper+thold} {vdd} {3*tper+thold+tedge} 0)
VWA1   s_wa1   0 pwl(0 {vdd} {3*tper+thold} {vdd} {3*tper+thold+tedge} 0)
VWA0   s_wa0   0 pwl(0 {vdd} {3*tper+thold} {vdd} {3*tper+thold+tedge} 0)

* W, then ~W
VWD15  s_wd15  0 pwl(0 {vdd} {3*tper+thold} {vdd} {3*tper+thold+tedge} 0)
VWD14  s_wd14  0 pwl(0 0 {3*tper+thold} 0 {3*tper+thold+tedge} {vdd})
VWD13  s_wd13  0 pwl(0 {vdd} {3*tper+thold} {vdd} {3*tper+thold+tedge} 0)
VWD12  s_wd12  0 pwl(0 0 {3*tper+thold} 0 {3*tper+thold+tedge} {vdd})
VWD11  s_wd11  0 pwl(0 0 {3*tper+thold} 0 {3*tper+thold+tedge} {vdd})
VWD10  s_wd10  0 pwl(0 {vdd} {3*tper+thold} {vdd} {3*tper+thold+tedge} 0)
VWD9   s_wd9   0 pwl(0 0 {3*tper+thold} 0 {3*tper+thold+tedge} {vdd})
VWD8   s_wd8   0 pwl(0 {vdd} {3*tper+thold} {vdd} {3*tper+thold+tedge} 0)
VWD7   s_wd7   0 pwl(0 {vdd} {3*tper+thold} {vdd} {3*tper+thold+tedge} 0)
VWD6   s_wd6   0 pwl(0 {vdd} {3*tper+thold} {vdd} {3*tper+thold+tedge} 0)
VWD5   s_wd5   0 pwl(0 0 {3*tper+thold} 0 {3*tper+thold+tedge} {vdd})
VWD4   s_wd4   0 pwl(0 0 {3*tper+thold} 0 {3*tper+thold+tedge} {vdd})
VWD3   s_wd3   0 pwl(0 0 {3*tper+thold} 0 {3*tper+thold+tedge} {vdd})
VWD2   s_wd2   0 pwl(0 0 {3*tper+thold} 0 {3*tper+thold+tedge} {vdd})
VWD1   s_wd1   0 pwl(0 {vdd} {3*tper+thold} {vdd} {3*tper+thold+tedge} 0)
VWD0   s_wd0   0 pwl(0 {vdd} {3*tper+thold} {vdd} {3*tper+thold+tedge} 0)

* ============================================================================
* Run
* ============================================================================
* The operating point is the unpowered macro.  The step is left to the
* truncation error, up to 1 ns between edges.
.tran 10p {6*tper} 0 1n
.include benches/save_pins.inc
.end
