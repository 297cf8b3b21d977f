* pattern: checkerboard write and read-back at SPEED=1
* ----------------------------------------------------------------------------
* pattern.sp    Checkerboard (inverse 0) or its inverse (inverse 1)
* ----------------------------------------------------------------------------
* The array starts with the opposite pattern.  Edge k writes row k-1 and
* reads row k-2, so every row is read one cycle after it was written, and
* edge 17 reads row 15.  Inputs change at mid-cycle.

.param speed   = 1
.param inverse = 0
.param tper    = {10n*(2-speed)}
.param tedge   = 50p

.include benches/macro_pins.inc
.include benches/preload_pattern.inc

* ============================================================================
* Stimulus
* ============================================================================
VCLK   s_clk   0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
VSLEEP s_sleep 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+tedge} 0)
VSPEED s_speed 0 {speed*vdd}

VWE    s_we    0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {16.5*tper} {vdd} {16.5*tper+tedge} 0)
VRE    s_re    0 pwl(0 0 {1.5*tper} 0 {1.5*tper+tedge} {vdd} {17.5*tper} {vdd} {17.5*tper+tedge} 0)

* write row k-1 at edge k
VWA0   s_wa0   0 pulse(0 {vdd} {1.5*tper} {tedge} {tedge} {tper-tedge}   {2*tper})
VWA1   s_wa1   0 pulse(0 {vdd} {2.5*tper} {tedge} {tedge} {2*tper-tedge} {4*tper})
VWA2   s_wa2   0 pulse(0 {vdd} {4.5*tper} {tedge} {tedge} {4*tper-tedge} {8*tper})
VWA3   s_wa3   0 pulse(0 {vdd} {8.5*tper} {tedge} {tedge} {8*tper-tedge} {16*tper})

* read row k-2 at edge k
VRA0   s_ra0   0 pulse(0 {vdd} {2.5*tper} {tedge} {tedge} {tper-tedge}   {2*tper})
VRA1   s_ra1   0 pulse(0 {vdd} {3.5*tper} {tedge} {tedge} {2*tper-tedge} {4*tper})
VRA2   s_ra2   0 pulse(0 {vdd} {5.5*tper} {tedge} {tedge} {4*tper-tedge} {8*tper})
VRA3   s_ra3   0 pulse(0 {vdd} {9.5*tper} {tedge} {tedge} {8*tper-tedge} {16*tper})

* checkerboard data, toggling every cycle
.param even_first = {0.5*tper + tper*(1-inverse)}
.param odd_first  = {0.5*tper + tper*inverse}
VWD0   s_wd0   0 pulse(0 {vdd} {even_first} {tedge} {tedge} {tper-tedge} {2*tper})
VWD1   s_wd1   0 pulse(0 {vdd} {odd_first}  {tedge} {tedge} {tper-tedge} {2*tper})
VWD2   s_wd2   0 pulse(0 {vdd} {even_first} {tedge} {tedge} {tper-tedge} {2*tper})
VWD3   s_wd3   0 pulse(0 {vdd} {odd_first}  {tedge} {tedge} {tper-tedge} {2*tper})
VWD4   s_wd4   0 pulse(0 {vdd} {even_first} {tedge} {tedge} {tper-tedge} {2*tper})
VWD5   s_wd5   0 pulse(0 {vdd} {odd_first}  {tedge} {tedge} {tper-tedge} {2*tper})
VWD6   s_wd6   0 pulse(0 {vdd} {even_first} {tedge} {tedge} {tper-tedge} {2*tper})
VWD7   s_wd7   0 pulse(0 {vdd} {odd_first}  {tedge} {tedge} {tper-tedge} {2*tper})
VWD8   s_wd8   0 pulse(0 {vdd} {even_first} {tedge} {tedge} {tper-tedge} {2*tper})
VWD9   s_wd9   0 pulse(0 {vdd} {odd_first}  {tedge} {tedge} {tper-tedge} {2*tper})
VWD10  s_wd10  0 pulse(0 {vdd} {even_first} {tedge} {tedge} {tper-tedge} {2*tper})
VWD11  s_wd11  0 pulse(0 {vdd} {odd_first}  {tedge} {tedge} {tper-tedge} {2*tper})
VWD12  s_wd12  0 pulse(0 {vdd} {even_first} {tedge} {tedge} {tper-tedge} {2*tper})
VWD13  s_wd13  0 pulse(0 {vdd} {odd_first}  {tedge} {tedge} {tper-tedge} {2*tper})
VWD14  s_wd14  0 pulse(0 {vdd} {even_first} {tedge} {tedge} {tper-tedge} {2*tper})
VWD15  s_wd15  0 pulse(0 {vdd} {odd_first}  {tedge} {tedge} {tper-tedge} {2*tper})

* ============================================================================
* Run
* ============================================================================
.options method=gear reltol=1e-4
.tran 10p {18*tper}
.include benches/save_pins.inc
.end
