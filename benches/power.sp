* power: simultaneous read and write at SPEED=1, 100 MHz
* ----------------------------------------------------------------------------
* power.sp    Supply power, worst data and random traffic
* ----------------------------------------------------------------------------
* Starts awake with every row preloaded.  Edges 0 to 7 read and write with
* every data bit toggling, and edges 8 to 11 with pseudo-random rows and
* data; stim_power.inc has both.  p_total_mw is the macro's VDD charge over
* edges 2 to 7, after two cycles that leave the awake start behind, and
* p_random_mw that over edges 8 to 11.  The pin drivers run from their own
* supply.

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
.include benches/preload_power.inc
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
* The step is left to the truncation error, up to 1 ns between edges.
.tran 10p {t0+12*tper} 0 1n
.save i(VVDD)
.include benches/save_pins.inc

* The charge is measured in a control section after the run of
* save_pins.inc: a .meas card beside a control section makes ngspice in
* batch mode run the whole transient a second time.
.csparam worst_from  = {t0+2*tper}
.csparam worst_to    = {t0+8*tper}
.csparam random_from = {t0+8*tper}
.csparam random_to   = {t0+12*tper}
.csparam p_scale     = {-vdd/(6*tper)*1e3}
.csparam random_scale = {-vdd/(4*tper)*1e3}
.control
meas tran q_worst integ i(VVDD) from=$&worst_from to=$&worst_to
meas tran q_random integ i(VVDD) from=$&random_from to=$&random_to
let p_total_mw = q_worst*p_scale
let p_random_mw = q_random*random_scale
print p_total_mw p_random_mw
.endc
.end
