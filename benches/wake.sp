* wake: header release to the first correct read of retained data
* ----------------------------------------------------------------------------
* wake.sp    Two wakes, each reading first the row it must keep
* ----------------------------------------------------------------------------
* Starts asleep with every row preloaded (row 15 holds W = 0xA5C3, rows 0
* to 14 hold 0x00FF), VDDP collapsed and every input pin high, as a
* sequencer may leave them while the macro sleeps.  SLEEP falls t_WU before
* edge 1, CLK falls and the write row and data pins take row 14 and ~W with
* it, and RE and WE stay high, as the use contract allows, so edge 1 reads
* row 15 without waiting for READY and writes ~W to row 14 in the last
* access before sleep.  Edge 2 is idle, SLEEP rises 0.3 ns after it, and
* the clock stops.  After tsleep the clock restarts with an idle edge,
* SLEEP falls t_WU before the next edge, and that edge reads row 14.
* measure.py checks READY against each read edge, the wordlines while READY
* is low, RD low from each SLEEP fall to its read edge, and every cell
* against its expected data at the end (cells_end.inc).
*
* The 1 us sleep lets VDDP fall to 1.10 V at ff_hot (83 % of VDD), below
* the VDDP detector's trip, so that the second wake restarts a discharged
* periphery through the detector.  At the other corners VDDP hardly falls in
* any affordable run; there the first wake, from a collapsed VDDP, is the
* hard one.
*
* SLEEP leaves its source twu before the read edge's source plus tskew,
* since the CLK pin's buffer drives the whole clock load and lags the SLEEP
* pin's.  tskew keeps t_WU at the pins (t_wu_ns) at or below 8 ns.

.include benches/contract.inc
.param speed  = 1
.param tper   = {10n*(2-speed)}
.param tedge  = 50p
.param twu    = 8n
.param tskew  = 0.2n
.param tsleep = 1u
.param t0     = 1n

* edges 1 and 2 of the first clock, SLEEP's rise, second read edge
.param te1    = {t0+tper}
.param te2    = {t0+2*tper}
.param tup    = {te2+0.3n}
.param ter    = {tup+tsleep+twu}
.param tw1    = {te1-twu+tskew}
.param tw2    = {ter-twu+tskew}

.include spice/lavregbank.spice
.include benches/macro_pins.inc
.include benches/macro_options.inc
.include benches/supplies.inc
.include benches/preload_wake.inc
.ic v(xdut.vddp)=0

* ============================================================================
* Stimulus
* ============================================================================
* Two bursts of clock in series after CLK's fall from its held level:
* edges 1 and 2, then an idle edge and the second read edge.  The clock is
* stopped while the macro sleeps.
VCLK   s_clk   clk_b 0 pulse(0 {vdd} {te1} {tedge} {tedge} {tper/2-tedge} {tper} 2)
VCLKB  clk_b   clk_h 0 pulse(0 {vdd} {ter-tper} {tedge} {tedge} {tper/2-tedge} {tper} 2)
VCLKH  clk_h   0     0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} 0)

VSLEEP s_sleep 0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} 0
+                    {tup} 0 {tup+tedge} {vdd}
+                    {tw2} {vdd} {tw2+tedge} 0)
VSPEED s_speed 0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} {speed*vdd})

VRE    s_re    0 pwl(0 {vdd} {te1+thold} {vdd} {te1+thold+tedge} 0
+                    {tw2} 0 {tw2+tedge} {vdd} {ter+thold} {vdd} {ter+thold+tedge} 0)
VWE    s_we    0 pwl(0 {vdd} {te1+thold} {vdd} {te1+thold+tedge} 0)

* read row 15, then row 14; write row 14
VRA3   s_ra3   0 {vdd}
VRA2   s_ra2   0 {vdd}
VRA1   s_ra1   0 {vdd}
VRA0   s_ra0   0 pwl(0 {vdd} {te1+thold} {vdd} {te1+thold+tedge} 0)
VWA3   s_wa3   0 {vdd}
VWA2   s_wa2   0 {vdd}
VWA1   s_wa1   0 {vdd}
VWA0   s_wa0   0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} 0)

* ~W = 0x5A3C from SLEEP's fall
VWD15   s_wd15   0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} 0)
VWD14   s_wd14   0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} {vdd})
VWD13   s_wd13   0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} 0)
VWD12   s_wd12   0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} {vdd})
VWD11   s_wd11   0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} {vdd})
VWD10   s_wd10   0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} 0)
VWD9    s_wd9    0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} {vdd})
VWD8    s_wd8    0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} 0)
VWD7    s_wd7    0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} 0)
VWD6    s_wd6    0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} 0)
VWD5    s_wd5    0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} {vdd})
VWD4    s_wd4    0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} {vdd})
VWD3    s_wd3    0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} {vdd})
VWD2    s_wd2    0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} {vdd})
VWD1    s_wd1    0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} 0)
VWD0    s_wd0    0 pwl(0 {vdd} {tw1} {vdd} {tw1+tedge} 0)

* ============================================================================
* Run
* ============================================================================
* The step is left to the truncation error, up to 20 ns, so that the sleep
* costs few points.  Clock and pin edges are breakpoints of their sources.
* With a 5 ns limit a 3 us sleep took almost half of the run's points.

* The operating point with VDDP collapsed found no solution at ss_cold
* (singular matrix at a bitcell pull-up) without a shunt on every node.
* 1 Tohm draws about 1 pA a node, far below the header's off current.
.options rshunt=1e12
.tran 10p {ter+tper} 0 20n

* pins, wordlines at their drivers, VDDP
.save v(clk) v(re) v(we) v(sleep) v(ready) v(xdut.lclk) v(xdut.vddp)
+ v(ra3) v(ra2) v(ra1) v(ra0) v(wa3) v(wa2) v(wa1) v(wa0)
+ v(wd15) v(wd14) v(wd13) v(wd12) v(wd11) v(wd10) v(wd9) v(wd8)
+ v(wd7) v(wd6) v(wd5) v(wd4) v(wd3) v(wd2) v(wd1) v(wd0)
+ v(rd15) v(rd14) v(rd13) v(rd12) v(rd11) v(rd10) v(rd9) v(rd8)
+ v(rd7) v(rd6) v(rd5) v(rd4) v(rd3) v(rd2) v(rd1) v(rd0)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)

* The waveforms are written at the simulator's own points: a 10 ps grid
* over the sleep would be far larger than the run needs.
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(clk) v(re) v(we) v(sleep) v(ready) v(xdut.lclk) v(xdut.vddp)
+ v(ra3) v(ra2) v(ra1) v(ra0) v(wa3) v(wa2) v(wa1) v(wa0)
+ v(wd15) v(wd14) v(wd13) v(wd12) v(wd11) v(wd10) v(wd9) v(wd8)
+ v(wd7) v(wd6) v(wd5) v(wd4) v(wd3) v(wd2) v(wd1) v(wd0)
+ v(rd15) v(rd14) v(rd13) v(rd12) v(rd11) v(rd10) v(rd9) v(rd8)
+ v(rd7) v(rd6) v(rd5) v(rd4) v(rd3) v(rd2) v(rd1) v(rd0)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
.endc

.include benches/cells_end.inc
.end
