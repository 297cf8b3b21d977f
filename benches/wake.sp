* wake: header release to the first correct read of retained data
* ----------------------------------------------------------------------------
* wake.sp    Two wakes, each read of row 15 first
* ----------------------------------------------------------------------------
* Starts asleep with row 15 holding W (0xA5C3) and VDDP collapsed.  SLEEP
* falls 0.3 ns after edge 0 and RE rises with it, so edge 1 reads row 15.
* The 0.3 ns stands for the clock-to-output delay of the sequencer's
* register: at ss_cold the pin buffers put the macro's CLK 0.22 ns after
* its source, and a change at 0.1 ns reached the pins with edge 0.
* Edge 2 writes ~W to row 15, edge 3 is idle, SLEEP rises after it, and the
* macro sleeps about 50 ns, until 1 ns after edge 8.  RE rises with that
* release, so edge 9 reads row 15 again.  The sequencer does not wait for
* READY, and measure.py checks that READY rose 0.5 ns before each read.

.param speed = 1
.param tper  = {10n*(2-speed)}
.param tedge = 50p

.include benches/macro_pins.inc
.include benches/supplies.inc
.include benches/preload_wake.inc
.ic v(xdut.vddp)=0

* ============================================================================
* Stimulus
* ============================================================================
VCLK   s_clk   0 pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
VSLEEP s_sleep 0 pwl(0 {vdd} 0.3n {vdd} {0.3n+tedge} 0
+                    {3*tper+0.3n} 0 {3*tper+0.3n+tedge} {vdd}
+                    {8*tper+1n} {vdd} {8*tper+1n+tedge} 0)
VSPEED s_speed 0 {speed*vdd}

VRE    s_re    0 pwl(0 0 0.3n 0 {0.3n+tedge} {vdd} {1.5*tper} {vdd} {1.5*tper+tedge} 0
+                    {8*tper+1n} 0 {8*tper+1n+tedge} {vdd} {9.5*tper} {vdd} {9.5*tper+tedge} 0)
VWE    s_we    0 pwl(0 0 {1.5*tper} 0 {1.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0)

* row 15 on both ports
VRA3   s_ra3   0 {vdd}
VRA2   s_ra2   0 {vdd}
VRA1   s_ra1   0 {vdd}
VRA0   s_ra0   0 {vdd}
VWA3   s_wa3   0 {vdd}
VWA2   s_wa2   0 {vdd}
VWA1   s_wa1   0 {vdd}
VWA0   s_wa0   0 {vdd}

* ~W = 0x5A3C
VWD15  s_wd15  0 0
VWD14  s_wd14  0 {vdd}
VWD13  s_wd13  0 0
VWD12  s_wd12  0 {vdd}
VWD11  s_wd11  0 {vdd}
VWD10  s_wd10  0 0
VWD9   s_wd9   0 {vdd}
VWD8   s_wd8   0 0
VWD7   s_wd7   0 0
VWD6   s_wd6   0 0
VWD5   s_wd5   0 {vdd}
VWD4   s_wd4   0 {vdd}
VWD3   s_wd3   0 {vdd}
VWD2   s_wd2   0 {vdd}
VWD1   s_wd1   0 0
VWD0   s_wd0   0 0

* ============================================================================
* Run
* ============================================================================
* The step is left to the truncation error, up to 200 ps between edges.
.tran 10p {10*tper} 0 200p
.include benches/save_pins.inc
.end
