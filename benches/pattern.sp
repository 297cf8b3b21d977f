* pattern: checkerboard write and read-back at SPEED=1
* ----------------------------------------------------------------------------
* pattern.sp    Checkerboard (inverse 0) or its inverse (inverse 1)
* ----------------------------------------------------------------------------
* Starts awake with the opposite pattern in the array.  Edge k writes row k
* and reads row k-1, so every row is read one cycle after it was written,
* and edge 16 reads row 15.  Inputs change t_H after each edge.

.include benches/contract.inc
.param speed   = 1
.param inverse = 0
.param tper    = {10n*(2-speed)}
.param tedge   = 50p
.param t0      = 1n
.param tc      = {t0+thold}

.include spice/lavregbank.spice
.include benches/macro_pins.inc
.include benches/macro_options.inc
.include benches/supplies.inc
.include benches/awake.inc
.include benches/preload_pattern.inc

* ============================================================================
* Stimulus
* ============================================================================
VCLK   s_clk   0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
VSLEEP s_sleep 0 0
VSPEED s_speed 0 {speed*vdd}

VWE    s_we    0 pwl(0 {vdd} {tc+15*tper} {vdd} {tc+15*tper+tedge} 0)
VRE    s_re    0 pwl(0 0 {tc} 0 {tc+tedge} {vdd} {tc+16*tper} {vdd} {tc+16*tper+tedge} 0)

* write row k at edge k
VWA0   s_wa0   0 pulse(0 {vdd} {tc}        {tedge} {tedge} {tper-tedge}   {2*tper})
VWA1   s_wa1   0 pulse(0 {vdd} {tc+tper}   {tedge} {tedge} {2*tper-tedge} {4*tper})
VWA2   s_wa2   0 pulse(0 {vdd} {tc+3*tper} {tedge} {tedge} {4*tper-tedge} {8*tper})
VWA3   s_wa3   0 pulse(0 {vdd} {tc+7*tper} {tedge} {tedge} {8*tper-tedge} {16*tper})

* read row k-1 at edge k
VRA0   s_ra0   0 pulse(0 {vdd} {tc+tper}   {tedge} {tedge} {tper-tedge}   {2*tper})
VRA1   s_ra1   0 pulse(0 {vdd} {tc+2*tper} {tedge} {tedge} {2*tper-tedge} {4*tper})
VRA2   s_ra2   0 pulse(0 {vdd} {tc+4*tper} {tedge} {tedge} {4*tper-tedge} {8*tper})
VRA3   s_ra3   0 pulse(0 {vdd} {tc+8*tper} {tedge} {tedge} {8*tper-tedge} {16*tper})

* checkerboard data, toggling every cycle
.param even_low  = {inverse*vdd}
.param even_high = {(1-inverse)*vdd}
VWD0   s_wd0   0 pulse({even_low}  {even_high} {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD1   s_wd1   0 pulse({even_high} {even_low}  {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD2   s_wd2   0 pulse({even_low}  {even_high} {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD3   s_wd3   0 pulse({even_high} {even_low}  {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD4   s_wd4   0 pulse({even_low}  {even_high} {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD5   s_wd5   0 pulse({even_high} {even_low}  {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD6   s_wd6   0 pulse({even_low}  {even_high} {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD7   s_wd7   0 pulse({even_high} {even_low}  {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD8   s_wd8   0 pulse({even_low}  {even_high} {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD9   s_wd9   0 pulse({even_high} {even_low}  {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD10  s_wd10  0 pulse({even_low}  {even_high} {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD11  s_wd11  0 pulse({even_high} {even_low}  {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD12  s_wd12  0 pulse({even_low}  {even_high} {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD13  s_wd13  0 pulse({even_high} {even_low}  {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD14  s_wd14  0 pulse({even_low}  {even_high} {tc} {tedge} {tedge} {tper-tedge} {2*tper})
VWD15  s_wd15  0 pulse({even_high} {even_low}  {tc} {tedge} {tedge} {tper-tedge} {2*tper})

* ============================================================================
* Run
* ============================================================================
* The step is left to the truncation error, up to 1 ns between edges.
.tran 10p {t0+17*tper} 0 1n
.include benches/save_pins.inc
.end
