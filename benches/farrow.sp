* farrow: far-row write and read through both ports
* ----------------------------------------------------------------------------
* farrow.sp    Far-row write and read, access time
* ----------------------------------------------------------------------------
* Wakes at 0.1 ns, then writes the word W to row 15 while reading row 0,
* reads row 15 while writing W to row 0, writes ~W to row 15 while reading
* row 0, and reads row 15.  Rows 0 and 15 start at ~W, so both reads of
* row 15 move every RD bit.  W = 0xA5C3.

.param speed = 1
.param tper  = {10n*(2-speed)}
.param tedge = 50p

.include benches/macro_pins.inc
.include benches/preload_farrow.inc

* ============================================================================
* Stimulus
* ============================================================================
VCLK   s_clk   0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
VSLEEP s_sleep 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+tedge} 0)
VSPEED s_speed 0 {speed*vdd}

VRE    s_re    0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {4.5*tper} {vdd} {4.5*tper+tedge} 0)
VWE    s_we    0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {3.5*tper} {vdd} {3.5*tper+tedge} 0)

* row 0, 15, 0, 15 on the read port
VRA3   s_ra3   0 pwl(0 0 {1.5*tper} 0 {1.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0 {3.5*tper} 0 {3.5*tper+tedge} {vdd})
VRA2   s_ra2   0 pwl(0 0 {1.5*tper} 0 {1.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0 {3.5*tper} 0 {3.5*tper+tedge} {vdd})
VRA1   s_ra1   0 pwl(0 0 {1.5*tper} 0 {1.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0 {3.5*tper} 0 {3.5*tper+tedge} {vdd})
VRA0   s_ra0   0 pwl(0 0 {1.5*tper} 0 {1.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0 {3.5*tper} 0 {3.5*tper+tedge} {vdd})

* row 15, 0, 15 on the write port
VWA3   s_wa3   0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {1.5*tper} {vdd} {1.5*tper+tedge} 0 {2.5*tper} 0 {2.5*tper+tedge} {vdd})
VWA2   s_wa2   0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {1.5*tper} {vdd} {1.5*tper+tedge} 0 {2.5*tper} 0 {2.5*tper+tedge} {vdd})
VWA1   s_wa1   0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {1.5*tper} {vdd} {1.5*tper+tedge} 0 {2.5*tper} 0 {2.5*tper+tedge} {vdd})
VWA0   s_wa0   0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {1.5*tper} {vdd} {1.5*tper+tedge} 0 {2.5*tper} 0 {2.5*tper+tedge} {vdd})

* W for two writes, then ~W
VWD15  s_wd15  0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0)
VWD14  s_wd14  0 pwl(0 0 {2.5*tper} 0 {2.5*tper+tedge} {vdd})
VWD13  s_wd13  0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0)
VWD12  s_wd12  0 pwl(0 0 {2.5*tper} 0 {2.5*tper+tedge} {vdd})
VWD11  s_wd11  0 pwl(0 0 {2.5*tper} 0 {2.5*tper+tedge} {vdd})
VWD10  s_wd10  0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0)
VWD9   s_wd9   0 pwl(0 0 {2.5*tper} 0 {2.5*tper+tedge} {vdd})
VWD8   s_wd8   0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0)
VWD7   s_wd7   0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0)
VWD6   s_wd6   0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0)
VWD5   s_wd5   0 pwl(0 0 {2.5*tper} 0 {2.5*tper+tedge} {vdd})
VWD4   s_wd4   0 pwl(0 0 {2.5*tper} 0 {2.5*tper+tedge} {vdd})
VWD3   s_wd3   0 pwl(0 0 {2.5*tper} 0 {2.5*tper+tedge} {vdd})
VWD2   s_wd2   0 pwl(0 0 {2.5*tper} 0 {2.5*tper+tedge} {vdd})
VWD1   s_wd1   0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0)
VWD0   s_wd0   0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tedge} {vdd} {2.5*tper} {vdd} {2.5*tper+tedge} 0)

* ============================================================================
* Run
* ============================================================================
.options method=gear reltol=1e-4
.tran 10p {5*tper}
.include benches/save_pins.inc
.end
