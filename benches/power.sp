* power: simultaneous read and write at SPEED=1, 100 MHz
* ----------------------------------------------------------------------------
* power.sp    Supply power over eight cycles of random traffic
* ----------------------------------------------------------------------------
* Ten cycles read and write different rows with pseudo-random rows and data.
* The macro's VDD charge over the last eight cycles gives the power; the
* pin drivers run from their own supply.

.param speed = 1
.param tper  = {10n*(2-speed)}
.param tedge = 50p

.include benches/macro_pins.inc
.include benches/preload_farrow.inc
.include benches/stim_power.inc

* ============================================================================
* Stimulus
* ============================================================================
VCLK   s_clk   0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
VSLEEP s_sleep 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+tedge} 0)
VSPEED s_speed 0 {speed*vdd}
VRE    s_re    0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd})
VWE    s_we    0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd})

* ============================================================================
* Run
* ============================================================================
.options method=gear reltol=1e-4
.tran 10p {11*tper}
.meas tran q_vdd integ i(VVDD) from={3*tper} to={11*tper}
.meas tran p_total_mw param='-q_vdd*vdd/(8*tper)*1e3'
.include benches/save_pins.inc
.end
