* retention: supply current with the periphery gated
* ----------------------------------------------------------------------------
* retention.sp    Array and header leakage while asleep
* ----------------------------------------------------------------------------
* The operating point is solved with SLEEP high and the checkerboard held by
* .ic, so VDDP starts at its own leakage balance rather than draining
* through the header for microseconds, and the transient releases the
* cells.  oplog.py fails the run if ngspice fell back to a transient
* operating point.  cells_held_v is the smallest split of three cells at the
* end, so a current taken from cells stuck at their trip point, or from a
* lost checkerboard, does not pass.
*
* Every input pin is held high, as a sequencer may leave it while the macro
* sleeps, and the current into the pins counts with the supply's: a pin
* that reached a diffusion on the gated rail would feed VDDP through it.

.param tedge = 50p

.include spice/lavregbank.spice
.include benches/macro_pins.inc
.include benches/supplies.inc
.include benches/preload_retention.inc

* ============================================================================
* Stimulus
* ============================================================================
VCLK    s_clk    0 {vdd}
VRE     s_re     0 {vdd}
VRA3    s_ra3    0 {vdd}
VRA2    s_ra2    0 {vdd}
VRA1    s_ra1    0 {vdd}
VRA0    s_ra0    0 {vdd}
VWE     s_we     0 {vdd}
VWA3    s_wa3    0 {vdd}
VWA2    s_wa2    0 {vdd}
VWA1    s_wa1    0 {vdd}
VWA0    s_wa0    0 {vdd}
VWD15   s_wd15   0 {vdd}
VWD14   s_wd14   0 {vdd}
VWD13   s_wd13   0 {vdd}
VWD12   s_wd12   0 {vdd}
VWD11   s_wd11   0 {vdd}
VWD10   s_wd10   0 {vdd}
VWD9    s_wd9    0 {vdd}
VWD8    s_wd8    0 {vdd}
VWD7    s_wd7    0 {vdd}
VWD6    s_wd6    0 {vdd}
VWD5    s_wd5    0 {vdd}
VWD4    s_wd4    0 {vdd}
VWD3    s_wd3    0 {vdd}
VWD2    s_wd2    0 {vdd}
VWD1    s_wd1    0 {vdd}
VWD0    s_wd0    0 {vdd}
VSPEED  s_speed  0 {vdd}
VSLEEP  s_sleep  0 {vdd}

* ============================================================================
* Run
* ============================================================================
.save i(VVDD) v(xdut.vddp) i(VPCLK) i(VPRE) i(VPRA3) i(VPRA2) i(VPRA1) i(VPRA0)
+ i(VPWE) i(VPWA3) i(VPWA2) i(VPWA1) i(VPWA0) i(VPWD15) i(VPWD14) i(VPWD13) i(VPWD12) i(VPWD11) i(VPWD10)
+ i(VPWD9) i(VPWD8) i(VPWD7) i(VPWD6) i(VPWD5) i(VPWD4) i(VPWD3) i(VPWD2) i(VPWD1) i(VPWD0) i(VPSPEED) i(VPSLEEP)
.tran 0.1n 20n
.meas tran i_vdd avg i(VVDD) from=10n to=20n
.meas tran i_clk avg i(VPCLK) from=10n to=20n
.meas tran i_re avg i(VPRE) from=10n to=20n
.meas tran i_ra3 avg i(VPRA3) from=10n to=20n
.meas tran i_ra2 avg i(VPRA2) from=10n to=20n
.meas tran i_ra1 avg i(VPRA1) from=10n to=20n
.meas tran i_ra0 avg i(VPRA0) from=10n to=20n
.meas tran i_we avg i(VPWE) from=10n to=20n
.meas tran i_wa3 avg i(VPWA3) from=10n to=20n
.meas tran i_wa2 avg i(VPWA2) from=10n to=20n
.meas tran i_wa1 avg i(VPWA1) from=10n to=20n
.meas tran i_wa0 avg i(VPWA0) from=10n to=20n
.meas tran i_wd15 avg i(VPWD15) from=10n to=20n
.meas tran i_wd14 avg i(VPWD14) from=10n to=20n
.meas tran i_wd13 avg i(VPWD13) from=10n to=20n
.meas tran i_wd12 avg i(VPWD12) from=10n to=20n
.meas tran i_wd11 avg i(VPWD11) from=10n to=20n
.meas tran i_wd10 avg i(VPWD10) from=10n to=20n
.meas tran i_wd9 avg i(VPWD9) from=10n to=20n
.meas tran i_wd8 avg i(VPWD8) from=10n to=20n
.meas tran i_wd7 avg i(VPWD7) from=10n to=20n
.meas tran i_wd6 avg i(VPWD6) from=10n to=20n
.meas tran i_wd5 avg i(VPWD5) from=10n to=20n
.meas tran i_wd4 avg i(VPWD4) from=10n to=20n
.meas tran i_wd3 avg i(VPWD3) from=10n to=20n
.meas tran i_wd2 avg i(VPWD2) from=10n to=20n
.meas tran i_wd1 avg i(VPWD1) from=10n to=20n
.meas tran i_wd0 avg i(VPWD0) from=10n to=20n
.meas tran i_speed avg i(VPSPEED) from=10n to=20n
.meas tran i_sleep avg i(VPSLEEP) from=10n to=20n
.meas tran i_pins_ua param='(abs(i_clk)+abs(i_re)+abs(i_ra3)+abs(i_ra2)+abs(i_ra1)+abs(i_ra0)
+ +abs(i_we)+abs(i_wa3)+abs(i_wa2)+abs(i_wa1)+abs(i_wa0)+abs(i_wd15)
+ +abs(i_wd14)+abs(i_wd13)+abs(i_wd12)+abs(i_wd11)+abs(i_wd10)+abs(i_wd9)
+ +abs(i_wd8)+abs(i_wd7)+abs(i_wd6)+abs(i_wd5)+abs(i_wd4)+abs(i_wd3)
+ +abs(i_wd2)+abs(i_wd1)+abs(i_wd0)+abs(i_speed)+abs(i_sleep))*1e6'
.meas tran i_retention_ua param='-i_vdd*1e6+i_pins_ua'
.meas tran vddp_sleep_v find v(xdut.vddp) at=20n

* The split of each probe cell at 20 ns is measured in preload_retention.inc,
* which names the cells' nodes.
.meas tran cells_held_v  param='min(min(split_r0_c0,split_r15_c15),split_r7_c8)'
.end
