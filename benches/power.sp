* power: simultaneous read and write at SPEED=1, 100 MHz
* ----------------------------------------------------------------------------
* power.sp    Supply power over eight cycles of random traffic
* ----------------------------------------------------------------------------
* Starts awake.  Ten edges read and write different rows with pseudo-random
* rows and data.  The macro's VDD charge over the last eight cycles gives the
* power, and the pin drivers run from their own supply.

.param speed = 1
.param tper  = {10n*(2-speed)}
.param tedge = 50p
.param t0    = 1n
.param tc    = {t0+0.5n}

.include benches/macro_pins.inc
.include benches/supplies.inc
.include benches/awake.inc
.include benches/preload_farrow.inc
.include benches/stim_power.inc

* ============================================================================
* Stimulus
* ============================================================================
VCLK   s_clk   0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
VSLEEP s_sleep 0 0
VSPEED s_speed 0 {speed*vdd}
VRE    s_re    0 {vdd}
VWE    s_we    0 {vdd}

* ============================================================================
* Run
* ============================================================================
* The step is left to the truncation error, up to 200 ps between edges.
.tran 10p {t0+10*tper} 0 200p
.save i(VVDD)
.include benches/save_pins.inc

* The charge is measured in a control section after the run of
* save_pins.inc: a .meas card beside a control section makes ngspice in
* batch mode run the whole transient a second time.
.csparam q_from  = {t0+2*tper}
.csparam q_to    = {t0+10*tper}
.csparam p_scale = {-vdd/(8*tper)*1e3}
.control
meas tran q_vdd integ i(VVDD) from=$&q_from to=$&q_to
let p_total_mw = q_vdd*p_scale
print p_total_mw
.endc
.end
