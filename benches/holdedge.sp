* holdedge: enables rising t_H after an idle edge
* ----------------------------------------------------------------------------
* holdedge.sp    Enables rising just after an idle edge
* ----------------------------------------------------------------------------
* Starts awake with farrow's preload.  Edge 0 reads row 15 (~W), edge 1 is
* idle, and t_H after edge 1 RE and WE rise for a read of row 0 and a write
* of W to row 15 at the next edge, with the addresses and data changing at
* the same moment.  The input latches must already be closed, so no
* wordline may rise and RD must hold ~W until the run ends, just before
* edge 2.  W = 0xA5C3.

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

* read at edge 0, nothing at edge 1, both rising t_H after edge 1
VRE    s_re    0 pwl(0 {vdd} {tc} {vdd} {tc+tedge} 0 {tc+tper} 0 {tc+tper+tedge} {vdd})
VWE    s_we    0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})

* row 15, then row 0 for the read and row 15 for the write
VRA3   s_ra3   0 pwl(0 {vdd} {tc+tper} {vdd} {tc+tper+tedge} 0)
VRA2   s_ra2   0 pwl(0 {vdd} {tc+tper} {vdd} {tc+tper+tedge} 0)
VRA1   s_ra1   0 pwl(0 {vdd} {tc+tper} {vdd} {tc+tper+tedge} 0)
VRA0   s_ra0   0 pwl(0 {vdd} {tc+tper} {vdd} {tc+tper+tedge} 0)
VWA3   s_wa3   0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})
VWA2   s_wa2   0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})
VWA1   s_wa1   0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})
VWA0   s_wa0   0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})

* ~W, then W
VWD15  s_wd15  0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})
VWD14  s_wd14  0 pwl(0 {vdd} {tc+tper} {vdd} {tc+tper+tedge} 0)
VWD13  s_wd13  0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})
VWD12  s_wd12  0 pwl(0 {vdd} {tc+tper} {vdd} {tc+tper+tedge} 0)
VWD11  s_wd11  0 pwl(0 {vdd} {tc+tper} {vdd} {tc+tper+tedge} 0)
VWD10  s_wd10  0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})
VWD9   s_wd9   0 pwl(0 {vdd} {tc+tper} {vdd} {tc+tper+tedge} 0)
VWD8   s_wd8   0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})
VWD7   s_wd7   0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})
VWD6   s_wd6   0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})
VWD5   s_wd5   0 pwl(0 {vdd} {tc+tper} {vdd} {tc+tper+tedge} 0)
VWD4   s_wd4   0 pwl(0 {vdd} {tc+tper} {vdd} {tc+tper+tedge} 0)
VWD3   s_wd3   0 pwl(0 {vdd} {tc+tper} {vdd} {tc+tper+tedge} 0)
VWD2   s_wd2   0 pwl(0 {vdd} {tc+tper} {vdd} {tc+tper+tedge} 0)
VWD1   s_wd1   0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})
VWD0   s_wd0   0 pwl(0 0 {tc+tper} 0 {tc+tper+tedge} {vdd})

* ============================================================================
* Run
* ============================================================================
* The run stops 0.97 period after edge 1, past where measure.py samples RD
* and before edge 2 would take the access.
.tran 10p {t0+1.97*tper} 0 1n

* pins and wordlines at their drivers
.save v(clk) v(re) v(we) v(sleep) v(ready) v(xdut.lclk)
+ v(ra3) v(ra2) v(ra1) v(ra0) v(wa3) v(wa2) v(wa1) v(wa0)
+ v(wd15) v(wd14) v(wd13) v(wd12) v(wd11) v(wd10) v(wd9) v(wd8)
+ v(wd7) v(wd6) v(wd5) v(wd4) v(wd3) v(wd2) v(wd1) v(wd0)
+ v(rd15) v(rd14) v(rd13) v(rd12) v(rd11) v(rd10) v(rd9) v(rd8)
+ v(rd7) v(rd6) v(rd5) v(rd4) v(rd3) v(rd2) v(rd1) v(rd0)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(clk) v(re) v(we) v(sleep) v(ready) v(xdut.lclk)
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
.end
