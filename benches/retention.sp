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

.param tedge = 50p

.include benches/macro_pins.inc
.include benches/supplies.inc
.include benches/preload_retention.inc

* ============================================================================
* Stimulus
* ============================================================================
VCLK   s_clk   0 0
VSLEEP s_sleep 0 {vdd}
VSPEED s_speed 0 {vdd}
VRE    s_re    0 0
VWE    s_we    0 0
VRA3   s_ra3   0 0
VRA2   s_ra2   0 0
VRA1   s_ra1   0 0
VRA0   s_ra0   0 0
VWA3   s_wa3   0 0
VWA2   s_wa2   0 0
VWA1   s_wa1   0 0
VWA0   s_wa0   0 0
VWD15  s_wd15  0 0
VWD14  s_wd14  0 0
VWD13  s_wd13  0 0
VWD12  s_wd12  0 0
VWD11  s_wd11  0 0
VWD10  s_wd10  0 0
VWD9   s_wd9   0 0
VWD8   s_wd8   0 0
VWD7   s_wd7   0 0
VWD6   s_wd6   0 0
VWD5   s_wd5   0 0
VWD4   s_wd4   0 0
VWD3   s_wd3   0 0
VWD2   s_wd2   0 0
VWD1   s_wd1   0 0
VWD0   s_wd0   0 0

* ============================================================================
* Run
* ============================================================================
.save i(VVDD) v(xdut.vddp)
.tran 0.1n 20n
.meas tran i_vdd avg i(VVDD) from=10n to=20n
.meas tran i_retention_ua param='-i_vdd*1e6'
.meas tran vddp_sleep_v find v(xdut.vddp) at=20n

* The split of each probe cell at 20 ns is measured in preload_retention.inc,
* which names the cells' nodes.
.meas tran cells_held_v  param='min(min(split_r0_c0,split_r15_c15),split_r7_c8)'
.end
