latchrow: input latch row and its clock driver, timing and power
* ----------------------------------------------------------------------------
* latchrow.sp    Input latch row and clock driver, timing and power
* ----------------------------------------------------------------------------
* The pins form four groups that start at opposite levels, so that every
* change moves D both ways, each group on its own source.
*
*   group   pins               first change
*   hr      RA[3:0] WD[7:0]    rises
*   hf      WA[3:0] WD[15:8]   falls
*   kr      RE                 rises
*   kf      WE SPEED           falls

.include benches/contract.inc
.param period = 10n
.param tedge  = 50p
.param t0     = 1n
.param t_a    = {t0 + period + thold - tedge/2}
.param t_b    = {t_a + period}
.param t_c    = {t0 + 3.6*period - tedge/2}
.param t_d    = {t_c + 2n}
.param tstop  = {t_d + tedge/2 + 1.5n}

.include spice/lvr_clock.spice
.include spice/lvr_latch.spice
.include spice/lvr_wrdrv.spice

* ============================================================================
* Supplies and stimulus
* ============================================================================
* VDDP feeds lvr_clock and the 24 latches, VCTRL the three kit latches of
* lvr_ctrl, and VKIT a lone sg13g2_dllrq_1 clocked from the pin source, so
* that its GATE_N charge is left out as in the kit-notes figure.  The loads
* behind Q and the pin buffers have supplies of their own.
*
* One period with every D still, two in which every D changes t_H after
* the rising edge, then one change each way while the latches are open.
VDDP    vddp     0 {vdd}
VCTRL   vctrl    0 {vdd}
VKIT    vkit     0 {vdd}
VDRV    vdrv     0 {vdd}
VLOAD   vload    0 {vdd}

VCLK    s_clk    0 pulse(0 {vdd} {t0-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
VHR     s_hr     0 pwl(0 0 {t_a} 0 {t_a+tedge} {vdd} {t_b} {vdd} {t_b+tedge} 0
+                      {t_c} 0 {t_c+tedge} {vdd} {t_d} {vdd} {t_d+tedge} 0)
VHF     s_hf     0 pwl(0 {vdd} {t_a} {vdd} {t_a+tedge} 0 {t_b} 0 {t_b+tedge} {vdd}
+                      {t_c} {vdd} {t_c+tedge} 0 {t_d} 0 {t_d+tedge} {vdd})
VKR     s_kr     0 pwl(0 0 {t_a} 0 {t_a+tedge} {vdd} {t_b} {vdd} {t_b+tedge} 0
+                      {t_c} 0 {t_c+tedge} {vdd} {t_d} {vdd} {t_d+tedge} 0)
VKF     s_kf     0 pwl(0 {vdd} {t_a} {vdd} {t_a+tedge} 0 {t_b} 0 {t_b+tedge} {vdd}
+                      {t_c} {vdd} {t_c+tedge} 0 {t_d} 0 {t_d+tedge} {vdd})
VHIGH   s_high   0 {vdd}

* pins
XBCLK   clk      s_clk   vdrv 0 sg13g2_buf_2
XBRA0   ra0      s_hr    vdrv 0 sg13g2_buf_2
XBRA1   ra1      s_hr    vdrv 0 sg13g2_buf_2
XBRA2   ra2      s_hr    vdrv 0 sg13g2_buf_2
XBRA3   ra3      s_hr    vdrv 0 sg13g2_buf_2
XBWA0   wa0      s_hf    vdrv 0 sg13g2_buf_2
XBWA1   wa1      s_hf    vdrv 0 sg13g2_buf_2
XBWA2   wa2      s_hf    vdrv 0 sg13g2_buf_2
XBWA3   wa3      s_hf    vdrv 0 sg13g2_buf_2
XBWD0   wd0      s_hr    vdrv 0 sg13g2_buf_2
XBWD1   wd1      s_hr    vdrv 0 sg13g2_buf_2
XBWD2   wd2      s_hr    vdrv 0 sg13g2_buf_2
XBWD3   wd3      s_hr    vdrv 0 sg13g2_buf_2
XBWD4   wd4      s_hr    vdrv 0 sg13g2_buf_2
XBWD5   wd5      s_hr    vdrv 0 sg13g2_buf_2
XBWD6   wd6      s_hr    vdrv 0 sg13g2_buf_2
XBWD7   wd7      s_hr    vdrv 0 sg13g2_buf_2
XBWD8   wd8      s_hf    vdrv 0 sg13g2_buf_2
XBWD9   wd9      s_hf    vdrv 0 sg13g2_buf_2
XBWD10  wd10     s_hf    vdrv 0 sg13g2_buf_2
XBWD11  wd11     s_hf    vdrv 0 sg13g2_buf_2
XBWD12  wd12     s_hf    vdrv 0 sg13g2_buf_2
XBWD13  wd13     s_hf    vdrv 0 sg13g2_buf_2
XBWD14  wd14     s_hf    vdrv 0 sg13g2_buf_2
XBWD15  wd15     s_hf    vdrv 0 sg13g2_buf_2
XBRE    re       s_kr    vdrv 0 sg13g2_buf_2
XBWE    we       s_kf    vdrv 0 sg13g2_buf_2
XBSPEED speed    s_kf    vdrv 0 sg13g2_buf_2
XBRESET pwrok    s_high  vdrv 0 sg13g2_buf_2
XBGATE  gate_n   s_clk   vdrv 0 sg13g2_buf_2
XBKIT   kit      s_hr    vdrv 0 sg13g2_buf_2

* ============================================================================
* Clock driver and latch row
* ============================================================================
XCLOCK  clk ckl cklb cke vddp 0 lvr_clock

XLRA0   ra0  ckl cklb q_ra0  vddp 0 lvr_latch
XLRA1   ra1  ckl cklb q_ra1  vddp 0 lvr_latch
XLRA2   ra2  ckl cklb q_ra2  vddp 0 lvr_latch
XLRA3   ra3  ckl cklb q_ra3  vddp 0 lvr_latch
XLWA0   wa0  ckl cklb q_wa0  vddp 0 lvr_latch
XLWA1   wa1  ckl cklb q_wa1  vddp 0 lvr_latch
XLWA2   wa2  ckl cklb q_wa2  vddp 0 lvr_latch
XLWA3   wa3  ckl cklb q_wa3  vddp 0 lvr_latch
XLWD0   wd0  ckl cklb q_wd0  vddp 0 lvr_latch
XLWD1   wd1  ckl cklb q_wd1  vddp 0 lvr_latch
XLWD2   wd2  ckl cklb q_wd2  vddp 0 lvr_latch
XLWD3   wd3  ckl cklb q_wd3  vddp 0 lvr_latch
XLWD4   wd4  ckl cklb q_wd4  vddp 0 lvr_latch
XLWD5   wd5  ckl cklb q_wd5  vddp 0 lvr_latch
XLWD6   wd6  ckl cklb q_wd6  vddp 0 lvr_latch
XLWD7   wd7  ckl cklb q_wd7  vddp 0 lvr_latch
XLWD8   wd8  ckl cklb q_wd8  vddp 0 lvr_latch
XLWD9   wd9  ckl cklb q_wd9  vddp 0 lvr_latch
XLWD10  wd10 ckl cklb q_wd10 vddp 0 lvr_latch
XLWD11  wd11 ckl cklb q_wd11 vddp 0 lvr_latch
XLWD12  wd12 ckl cklb q_wd12 vddp 0 lvr_latch
XLWD13  wd13 ckl cklb q_wd13 vddp 0 lvr_latch
XLWD14  wd14 ckl cklb q_wd14 vddp 0 lvr_latch
XLWD15  wd15 ckl cklb q_wd15 vddp 0 lvr_latch

* kit latches of lvr_ctrl
XKRE    q_re    re    ckl pwrok vctrl 0 sg13g2_dllrq_1
XKWE    q_we    we    ckl pwrok vctrl 0 sg13g2_dllrq_1
XKSPEED q_speed speed ckl pwrok vctrl 0 sg13g2_dllrq_1

* lone kit latch for comparison
XKIT    q_kit   kit   gate_n pwrok vkit 0 sg13g2_dllrq_1

* ============================================================================
* Loads
* ============================================================================
* window edge: two small gate inputs in lvr_timing
XCKE1   cke_y1   cke      vload 0 sg13g2_inv_1
XCKE2   cke_y2   cke      vload 0 sg13g2_inv_1

* address: the decoder's inverter, two predecoder AND2 inputs, 10 um of wire
XRA0I   y_ra0    q_ra0    vload 0 sg13g2_inv_1
XRA0A   u_ra0    q_ra0    vload vload 0 sg13g2_and2_1
XRA0B   v_ra0    q_ra0    vload vload 0 sg13g2_and2_1
XRA0W   q_ra0    0        cparasitic c=2f
XRA1I   y_ra1    q_ra1    vload 0 sg13g2_inv_1
XRA1A   u_ra1    q_ra1    vload vload 0 sg13g2_and2_1
XRA1B   v_ra1    q_ra1    vload vload 0 sg13g2_and2_1
XRA1W   q_ra1    0        cparasitic c=2f
XRA2I   y_ra2    q_ra2    vload 0 sg13g2_inv_1
XRA2A   u_ra2    q_ra2    vload vload 0 sg13g2_and2_1
XRA2B   v_ra2    q_ra2    vload vload 0 sg13g2_and2_1
XRA2W   q_ra2    0        cparasitic c=2f
XRA3I   y_ra3    q_ra3    vload 0 sg13g2_inv_1
XRA3A   u_ra3    q_ra3    vload vload 0 sg13g2_and2_1
XRA3B   v_ra3    q_ra3    vload vload 0 sg13g2_and2_1
XRA3W   q_ra3    0        cparasitic c=2f
XWA0I   y_wa0    q_wa0    vload 0 sg13g2_inv_1
XWA0A   u_wa0    q_wa0    vload vload 0 sg13g2_and2_1
XWA0B   v_wa0    q_wa0    vload vload 0 sg13g2_and2_1
XWA0W   q_wa0    0        cparasitic c=2f
XWA1I   y_wa1    q_wa1    vload 0 sg13g2_inv_1
XWA1A   u_wa1    q_wa1    vload vload 0 sg13g2_and2_1
XWA1B   v_wa1    q_wa1    vload vload 0 sg13g2_and2_1
XWA1W   q_wa1    0        cparasitic c=2f
XWA2I   y_wa2    q_wa2    vload 0 sg13g2_inv_1
XWA2A   u_wa2    q_wa2    vload vload 0 sg13g2_and2_1
XWA2B   v_wa2    q_wa2    vload vload 0 sg13g2_and2_1
XWA2W   q_wa2    0        cparasitic c=2f
XWA3I   y_wa3    q_wa3    vload 0 sg13g2_inv_1
XWA3A   u_wa3    q_wa3    vload vload 0 sg13g2_and2_1
XWA3B   v_wa3    q_wa3    vload vload 0 sg13g2_and2_1
XWA3W   q_wa3    0        cparasitic c=2f

* data: the write driver, bitlines unloaded
XWD0D   q_wd0    wbl0     wblb0    vload 0 lvr_wrdrv
XWD1D   q_wd1    wbl1     wblb1    vload 0 lvr_wrdrv
XWD2D   q_wd2    wbl2     wblb2    vload 0 lvr_wrdrv
XWD3D   q_wd3    wbl3     wblb3    vload 0 lvr_wrdrv
XWD4D   q_wd4    wbl4     wblb4    vload 0 lvr_wrdrv
XWD5D   q_wd5    wbl5     wblb5    vload 0 lvr_wrdrv
XWD6D   q_wd6    wbl6     wblb6    vload 0 lvr_wrdrv
XWD7D   q_wd7    wbl7     wblb7    vload 0 lvr_wrdrv
XWD8D   q_wd8    wbl8     wblb8    vload 0 lvr_wrdrv
XWD9D   q_wd9    wbl9     wblb9    vload 0 lvr_wrdrv
XWD10D  q_wd10   wbl10    wblb10   vload 0 lvr_wrdrv
XWD11D  q_wd11   wbl11    wblb11   vload 0 lvr_wrdrv
XWD12D  q_wd12   wbl12    wblb12   vload 0 lvr_wrdrv
XWD13D  q_wd13   wbl13    wblb13   vload 0 lvr_wrdrv
XWD14D  q_wd14   wbl14    wblb14   vload 0 lvr_wrdrv
XWD15D  q_wd15   wbl15    wblb15   vload 0 lvr_wrdrv

* enables and SPEED: one gate input and 3 fF of wire each
XREI    y_re     q_re     vload 0 sg13g2_inv_1
XREW    q_re     0        cparasitic c=3f
XWEI    y_we     q_we     vload 0 sg13g2_inv_1
XWEW    q_we     0        cparasitic c=3f
XSPEEDI y_speed  q_speed  vload 0 sg13g2_inv_1
XSPEEDW q_speed  0        cparasitic c=3f

* lone kit latch: an address load
XKITI   y_kit    q_kit    vload 0 sg13g2_inv_1
XKITA   u_kit    q_kit    vload vload 0 sg13g2_and2_1
XKITB   v_kit    q_kit    vload vload 0 sg13g2_and2_1
XKITW   q_kit    0        cparasitic c=2f

* ============================================================================
* Run
* ============================================================================
.tran 5p {tstop} 0 50p
.save v(clk) v(ckl) v(cklb) v(cke) v(xkre.gnb) v(xkre.gnbb)
+ v(ra0) v(ra1) v(ra2) v(ra3) v(wa0) v(wa1) v(wa2) v(wa3)
+ v(wd0) v(wd1) v(wd2) v(wd3) v(wd4) v(wd5) v(wd6) v(wd7)
+ v(wd8) v(wd9) v(wd10) v(wd11) v(wd12) v(wd13) v(wd14) v(wd15)
+ v(re) v(we) v(speed) v(kit)
+ v(q_ra0) v(q_ra1) v(q_ra2) v(q_ra3) v(q_wa0) v(q_wa1) v(q_wa2) v(q_wa3)
+ v(q_wd0) v(q_wd1) v(q_wd2) v(q_wd3) v(q_wd4) v(q_wd5) v(q_wd6) v(q_wd7)
+ v(q_wd8) v(q_wd9) v(q_wd10) v(q_wd11) v(q_wd12) v(q_wd13) v(q_wd14) v(q_wd15)
+ v(q_re) v(q_we) v(q_speed) v(q_kit) v(vddp)
+ i(vddp) i(vctrl) i(vkit) i(vload)

.csparam t_hold_s = {thold}
.csparam t_first  = {t0}
.csparam period_s = {period}
.csparam tedge_s  = {tedge}
.csparam t_c_s    = {t_c + tedge/2}
.csparam t_d_s    = {t_d + tedge/2}
.control
run
let vsupply = v(vddp)[0]
let half = vsupply/2
set half_volts = "$&half"
set supply_volts = "$&vsupply"

* ============================================================================
* Clock pair and window edge
* ============================================================================
* Taken at the second edge, one whole period after the operating point.
* The kit latch closes its pull-down at its first GATE_N inverter's fall
* and its pull-up at the second one's rise.
let t_rise_from = t_first + 0.75*period_s
let t_fall_from = t_first + 1.25*period_s
meas tran t_clk_r  when v(clk)=$&half  rise=1 from=$&t_rise_from
meas tran t_ckl_r  when v(ckl)=$&half  rise=1 from=$&t_rise_from
meas tran t_cklb_f when v(cklb)=$&half fall=1 from=$&t_rise_from
meas tran t_cke_r  when v(cke)=$&half  rise=1 from=$&t_rise_from
meas tran t_gnb_f  when v(xkre.gnb)=$&half  fall=1 from=$&t_rise_from
meas tran t_gnbb_r when v(xkre.gnbb)=$&half rise=1 from=$&t_rise_from
meas tran t_clk_f  when v(clk)=$&half  fall=1 from=$&t_fall_from
meas tran t_ckl_f  when v(ckl)=$&half  fall=1 from=$&t_fall_from
meas tran t_cklb_r when v(cklb)=$&half rise=1 from=$&t_fall_from
meas tran t_cke_f  when v(cke)=$&half  fall=1 from=$&t_fall_from
let ckl_rise_ps  = (t_ckl_r - t_clk_r)*1e12
let cklb_fall_ps = (t_cklb_f - t_clk_r)*1e12
let cke_rise_ps  = (t_cke_r - t_clk_r)*1e12
let ckl_fall_ps  = (t_ckl_f - t_clk_f)*1e12
let cklb_rise_ps = (t_cklb_r - t_clk_f)*1e12
let cke_fall_ps  = (t_cke_f - t_clk_f)*1e12
let kit_gnb_fall_ps  = (t_gnb_f - t_clk_r)*1e12
let kit_gnbb_rise_ps = (t_gnbb_r - t_clk_r)*1e12
let cke_after_kit_close_ps = (t_cke_r - t_gnbb_r)*1e12
echo "ckl_rise_ps = $&ckl_rise_ps"
echo "cklb_fall_ps = $&cklb_fall_ps"
echo "cke_rise_ps = $&cke_rise_ps"
echo "ckl_fall_ps = $&ckl_fall_ps"
echo "cklb_rise_ps = $&cklb_rise_ps"
echo "cke_fall_ps = $&cke_fall_ps"
echo "kit_gnb_fall_ps = $&kit_gnb_fall_ps"
echo "kit_gnbb_rise_ps = $&kit_gnbb_rise_ps"
echo "cke_after_kit_close_ps = $&cke_after_kit_close_ps"

* ============================================================================
* Hold and capture at t_H
* ============================================================================
* Each Q is read just before each falling edge (held) and just before each
* rising edge (taken when the latch opened), around the two edges at which
* D changes t_H after the rise.  A fail is a bit on the wrong side of
* half supply.  The bump is the largest move of a held Q off its rail.
let t_shut1  = t_first + period_s
let t_held1  = t_first + 1.5*period_s - 0.1n
let t_taken1 = t_first + 2*period_s - 0.1n
let t_shut2  = t_first + 2*period_s
let t_held2  = t_first + 2.5*period_s - 0.1n
let t_taken2 = t_first + 3*period_s - 0.1n
let hold_fails = 0
let capture_fails = 0
let hold_bump_mv = 0
foreach pin ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 re
  meas tran q_held1  find v(q_$pin) at=$&t_held1
  meas tran q_taken1 find v(q_$pin) at=$&t_taken1
  meas tran q_held2  find v(q_$pin) at=$&t_held2
  meas tran q_taken2 find v(q_$pin) at=$&t_taken2
  meas tran q_top    max v(q_$pin) from=$&t_shut1 to=$&t_held1
  meas tran q_bottom min v(q_$pin) from=$&t_shut2 to=$&t_held2
  let hold_fails = hold_fails + (q_held1 gt half) + (q_held2 lt half)
  let capture_fails = capture_fails + (q_taken1 lt half) + (q_taken2 gt half)
  let hold_bump_mv = max(hold_bump_mv, 1000*max(q_top, vsupply - q_bottom))
end
foreach pin wa0 wa1 wa2 wa3 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 we speed
  meas tran q_held1  find v(q_$pin) at=$&t_held1
  meas tran q_taken1 find v(q_$pin) at=$&t_taken1
  meas tran q_held2  find v(q_$pin) at=$&t_held2
  meas tran q_taken2 find v(q_$pin) at=$&t_taken2
  meas tran q_bottom min v(q_$pin) from=$&t_shut1 to=$&t_held1
  meas tran q_top    max v(q_$pin) from=$&t_shut2 to=$&t_held2
  let hold_fails = hold_fails + (q_held1 lt half) + (q_held2 gt half)
  let capture_fails = capture_fails + (q_taken1 gt half) + (q_taken2 lt half)
  let hold_bump_mv = max(hold_bump_mv, 1000*max(q_top, vsupply - q_bottom))
end
let t_hold_ns = t_hold_s*1e9
echo "t_hold_ns = $&t_hold_ns"
echo "hold_fails = $&hold_fails"
echo "capture_fails = $&capture_fails"
echo "hold_bump_mv = $&hold_bump_mv"

* ============================================================================
* D to Q while transparent, and setup
* ============================================================================
* Worst over the bits, pin to Q at half supply, for D rising and falling.
* Setup is how long before the CLK pin edge D must change for Q to have
* crossed half supply when the path it takes closes.  In the row a rising D
* pulls X down through the stack that CKLB's fall closes, and a falling D
* pulls it up through the one that CKL's rise closes; in the kit latch the
* second GATE_N inverter closes the rising path and the first the falling.
let t_c_from = t_c_s - 0.2n
let t_d_from = t_d_s - 0.2n
let dq_rise_hand_ps = 0
let dq_fall_hand_ps = 0
foreach pin ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
  meas tran t_pin_c when v($pin)=$&half   cross=1 from=$&t_c_from
  meas tran t_q_c   when v(q_$pin)=$&half cross=1 from=$&t_c_from
  meas tran t_pin_d when v($pin)=$&half   cross=1 from=$&t_d_from
  meas tran t_q_d   when v(q_$pin)=$&half cross=1 from=$&t_d_from
  let dq_rise_hand_ps = max(dq_rise_hand_ps, 1e12*(t_q_c - t_pin_c))
  let dq_fall_hand_ps = max(dq_fall_hand_ps, 1e12*(t_q_d - t_pin_d))
end
foreach pin wa0 wa1 wa2 wa3 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
  meas tran t_pin_c when v($pin)=$&half   cross=1 from=$&t_c_from
  meas tran t_q_c   when v(q_$pin)=$&half cross=1 from=$&t_c_from
  meas tran t_pin_d when v($pin)=$&half   cross=1 from=$&t_d_from
  meas tran t_q_d   when v(q_$pin)=$&half cross=1 from=$&t_d_from
  let dq_fall_hand_ps = max(dq_fall_hand_ps, 1e12*(t_q_c - t_pin_c))
  let dq_rise_hand_ps = max(dq_rise_hand_ps, 1e12*(t_q_d - t_pin_d))
end
meas tran t_pin_c when v(re)=$&half   cross=1 from=$&t_c_from
meas tran t_q_c   when v(q_re)=$&half cross=1 from=$&t_c_from
meas tran t_pin_d when v(re)=$&half   cross=1 from=$&t_d_from
meas tran t_q_d   when v(q_re)=$&half cross=1 from=$&t_d_from
let dq_rise_kit_ps = 1e12*(t_q_c - t_pin_c)
let dq_fall_kit_ps = 1e12*(t_q_d - t_pin_d)
foreach pin we speed
  meas tran t_pin_c when v($pin)=$&half   cross=1 from=$&t_c_from
  meas tran t_q_c   when v(q_$pin)=$&half cross=1 from=$&t_c_from
  meas tran t_pin_d when v($pin)=$&half   cross=1 from=$&t_d_from
  meas tran t_q_d   when v(q_$pin)=$&half cross=1 from=$&t_d_from
  let dq_fall_kit_ps = max(dq_fall_kit_ps, 1e12*(t_q_c - t_pin_c))
  let dq_rise_kit_ps = max(dq_rise_kit_ps, 1e12*(t_q_d - t_pin_d))
end
let setup_hand_ns = max(dq_rise_hand_ps - cklb_fall_ps, dq_fall_hand_ps - ckl_rise_ps)/1000
let setup_kit_ns  = max(dq_rise_kit_ps - kit_gnbb_rise_ps, dq_fall_kit_ps - kit_gnb_fall_ps)/1000
echo "dq_rise_hand_ps = $&dq_rise_hand_ps"
echo "dq_fall_hand_ps = $&dq_fall_hand_ps"
echo "dq_rise_kit_ps = $&dq_rise_kit_ps"
echo "dq_fall_kit_ps = $&dq_fall_kit_ps"
echo "setup_hand_ns = $&setup_hand_ns"
echo "setup_kit_ns = $&setup_kit_ns"

* ============================================================================
* Power at 100 MHz
* ============================================================================
* One period with every D still, then two in which every D changes once.
* The loads' own draw is printed beside, since a slow Q edge moves power
* into the decoders.
let w_still = t_first - 0.5n
let w_data  = w_still + period_s
let w_end   = w_still + 3*period_s
meas tran q_row_still  integ i(vddp)  from=$&w_still to=$&w_data
meas tran q_row_data   integ i(vddp)  from=$&w_data  to=$&w_end
meas tran q_ctrl_still integ i(vctrl) from=$&w_still to=$&w_data
meas tran q_ctrl_data  integ i(vctrl) from=$&w_data  to=$&w_end
meas tran q_kit_still  integ i(vkit)  from=$&w_still to=$&w_data
meas tran q_kit_data   integ i(vkit)  from=$&w_data  to=$&w_end
meas tran q_load_data  integ i(vload) from=$&w_data  to=$&w_end
let to_uw = -vsupply/period_s*1e6
let p_row_still_uw   = q_row_still*to_uw
let p_row_toggle_uw  = q_row_data*to_uw/2
let p_ctrl_still_uw  = q_ctrl_still*to_uw
let p_ctrl_toggle_uw = q_ctrl_data*to_uw/2
let p_clock_uw = p_row_still_uw + p_ctrl_still_uw
let p_stage_uw = p_row_toggle_uw + p_ctrl_toggle_uw
let p_data_uw  = p_stage_uw - p_clock_uw
let p_row_bit_uw = p_row_toggle_uw/24
let p_kit_still_uw  = q_kit_still*to_uw
let p_kit_toggle_uw = q_kit_data*to_uw/2
let p_load_uw = q_load_data*to_uw/2
echo "p_clock_uw = $&p_clock_uw"
echo "p_data_uw = $&p_data_uw"
echo "p_stage_uw = $&p_stage_uw"
echo "p_row_still_uw = $&p_row_still_uw"
echo "p_row_toggle_uw = $&p_row_toggle_uw"
echo "p_row_bit_uw = $&p_row_bit_uw"
echo "p_ctrl_still_uw = $&p_ctrl_still_uw"
echo "p_ctrl_toggle_uw = $&p_ctrl_toggle_uw"
echo "p_kit_still_uw = $&p_kit_still_uw"
echo "p_kit_toggle_uw = $&p_kit_toggle_uw"
echo "p_load_uw = $&p_load_uw"

* ============================================================================
* Hold search
* ============================================================================
* The first change of each group is bisected between 0.2 ns before the CLK
* pin edge (taken) and 0.6 ns after it (held), the four groups side by side
* in each run, with the sources rewritten to that one change.  Both ends are
* run first, so a group whose bracket does not hold the boundary prints no
* figure.  A need is the pin-to-pin offset of the earliest change that left
* every Q of its group as it was.  State is kept in shell variables, since
* each run starts a new plot.
set cke_ps = "$&cke_rise_ps"
let search_stop = t_first + 1.6n
set search_stop = "$&search_stop"
set lo_hr = -2e-10
set lo_hf = -2e-10
set lo_kr = -2e-10
set lo_kf = -2e-10
set hi_hr = 6e-10
set hi_hf = 6e-10
set hi_kr = 6e-10
set hi_kf = 6e-10
set need_hr = 0
set need_hf = 0
set need_kr = 0
set need_kf = 0
set bad_hr = 0
set bad_hf = 0
set bad_kr = 0
set bad_kf = 0
set trial = 0
repeat 11
  let first  = $trial eq 0
  let second = $trial eq 1
  let middle = 1 - first - second
  let x_hr = first*$lo_hr + second*$hi_hr + middle*($lo_hr + $hi_hr)/2
  let x_hf = first*$lo_hf + second*$hi_hf + middle*($lo_hf + $hi_hf)/2
  let x_kr = first*$lo_kr + second*$hi_kr + middle*($lo_kr + $hi_kr)/2
  let x_kf = first*$lo_kf + second*$hi_kf + middle*($lo_kf + $hi_kf)/2
  set x_hr = "$&x_hr"
  set x_hf = "$&x_hf"
  set x_kr = "$&x_kr"
  set x_kf = "$&x_kf"
  let a_hr = t_first + x_hr - tedge_s/2
  let a_hf = t_first + x_hf - tedge_s/2
  let a_kr = t_first + x_kr - tedge_s/2
  let a_kf = t_first + x_kf - tedge_s/2
  let b_hr = a_hr + tedge_s
  let b_hf = a_hf + tedge_s
  let b_kr = a_kr + tedge_s
  let b_kf = a_kf + tedge_s
  alter @vhr[pwl] = [ 0 0 $&a_hr 0 $&b_hr $supply_volts ]
  alter @vhf[pwl] = [ 0 $supply_volts $&a_hf $supply_volts $&b_hf 0 ]
  alter @vkr[pwl] = [ 0 0 $&a_kr 0 $&b_kr $supply_volts ]
  alter @vkf[pwl] = [ 0 $supply_volts $&a_kf $supply_volts $&b_kf 0 ]
  tran 5p $search_stop 0 50p

  let last = length(time) - 1
  meas tran t_edge when v(clk)=$half_volts rise=1
  meas tran t_hr   when v(ra0)=$half_volts cross=1
  meas tran t_hf   when v(wa0)=$half_volts cross=1
  meas tran t_kr   when v(re)=$half_volts  cross=1
  meas tran t_kf   when v(we)=$half_volts  cross=1
  let top = 0
  foreach pin ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
    let top = max(top, v(q_$pin)[last])
  end
  let bottom = 2*$half_volts
  foreach pin wa0 wa1 wa2 wa3 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
    let bottom = min(bottom, v(q_$pin)[last])
  end
  let held_hr = top lt $half_volts
  let held_hf = bottom gt $half_volts
  let held_kr = v(q_re)[last] lt $half_volts
  let held_kf = min(v(q_we)[last], v(q_speed)[last]) gt $half_volts

  * bracket update, group by group
  let first  = $trial eq 0
  let second = $trial eq 1
  let lo   = held_hr*$lo_hr + (1 - held_hr)*$x_hr
  let hi   = held_hr*$x_hr + (1 - held_hr)*$hi_hr
  let need = held_hr*(t_hr - t_edge) + (1 - held_hr)*$need_hr
  let bad  = $bad_hr + first*held_hr + second*(1 - held_hr)
  set lo_hr = "$&lo"
  set hi_hr = "$&hi"
  set need_hr = "$&need"
  set bad_hr = "$&bad"
  let lo   = held_hf*$lo_hf + (1 - held_hf)*$x_hf
  let hi   = held_hf*$x_hf + (1 - held_hf)*$hi_hf
  let need = held_hf*(t_hf - t_edge) + (1 - held_hf)*$need_hf
  let bad  = $bad_hf + first*held_hf + second*(1 - held_hf)
  set lo_hf = "$&lo"
  set hi_hf = "$&hi"
  set need_hf = "$&need"
  set bad_hf = "$&bad"
  let lo   = held_kr*$lo_kr + (1 - held_kr)*$x_kr
  let hi   = held_kr*$x_kr + (1 - held_kr)*$hi_kr
  let need = held_kr*(t_kr - t_edge) + (1 - held_kr)*$need_kr
  let bad  = $bad_kr + first*held_kr + second*(1 - held_kr)
  set lo_kr = "$&lo"
  set hi_kr = "$&hi"
  set need_kr = "$&need"
  set bad_kr = "$&bad"
  let lo   = held_kf*$lo_kf + (1 - held_kf)*$x_kf
  let hi   = held_kf*$x_kf + (1 - held_kf)*$hi_kf
  let need = held_kf*(t_kf - t_edge) + (1 - held_kf)*$need_kf
  let bad  = $bad_kf + first*held_kf + second*(1 - held_kf)
  set lo_kf = "$&lo"
  set hi_kf = "$&hi"
  set need_kf = "$&need"
  set bad_kf = "$&bad"
  let next = $trial + 1
  set trial = "$&next"
end

let hold_rise_hand_ns = $need_hr*1e9
let hold_fall_hand_ns = $need_hf*1e9
let hold_rise_kit_ns  = $need_kr*1e9
let hold_fall_kit_ns  = $need_kf*1e9
let hold_need_hand_ns = max(hold_rise_hand_ns, hold_fall_hand_ns)
let hold_need_kit_ns  = max(hold_rise_kit_ns, hold_fall_kit_ns)
let hold_margin_hand_ns = t_hold_s*1e9 - hold_need_hand_ns
let hold_margin_kit_ns  = t_hold_s*1e9 - hold_need_kit_ns
let cke_after_hold_ps = $cke_ps - 1000*max(hold_need_hand_ns, hold_need_kit_ns)
let hand_ok = ($bad_hr + $bad_hf) eq 0
let kit_ok  = ($bad_kr + $bad_kf) eq 0
if hand_ok
  echo "hold_rise_hand_ns = $&hold_rise_hand_ns"
  echo "hold_fall_hand_ns = $&hold_fall_hand_ns"
  echo "hold_margin_hand_ns = $&hold_margin_hand_ns"
end
if kit_ok
  echo "hold_rise_kit_ns = $&hold_rise_kit_ns"
  echo "hold_fall_kit_ns = $&hold_fall_kit_ns"
  echo "hold_margin_kit_ns = $&hold_margin_kit_ns"
end
if hand_ok and kit_ok
  echo "cke_after_hold_ps = $&cke_after_hold_ps"
end
.endc
.end
