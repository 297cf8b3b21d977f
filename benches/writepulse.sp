writepulse: self-timed write pulse onto a far row, and the far cell's flip
* ----------------------------------------------------------------------------
* writepulse.sp    Write pulse, far wordline and cell flip
* ----------------------------------------------------------------------------

.param tedge      = 50p
.param t0         = 0.5n
.param tstop      = {t0 + 4n}

.include spice/lvr_bitcell.spice
.include spice/lvr_decoder.spice
.include spice/lvr_wrdrv.spice
.include spice/lvr_timing.spice

* ============================================================================
* Supplies and stimulus
* ============================================================================
* VDDP comes straight from the bench, without the header.
VDD     vdd      0 {vdd}
VDDP    vddp     0 {vdd}
VDRV    vdrv     0 {vdd}

VCKE    s_cke    0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
VRE     s_re     0 0
VWE     s_we     0 {vdd}
VPWROK  s_pwrok  0 {vdd}
VTAP    s_tap    0 0
VADDR   s_addr   0 {vdd}
VDATA   s_data   0 {vdd}
VCLAMP  s_clamp  0 0

* window edge, latched enables, data and predecoded address of row 15
XBCKE   cke      s_cke    vdrv 0 sg13g2_buf_2
XBRE    re_l     s_re     vdrv 0 sg13g2_buf_2
XBWE    we_l     s_we     vdrv 0 sg13g2_buf_2
XBPWROK pwrok    s_pwrok  vdrv 0 sg13g2_buf_2
XBTAP   tap      s_tap    vdrv 0 sg13g2_buf_2
XBPL    pl       s_addr   vdrv 0 sg13g2_buf_2
XBPH    ph       s_addr   vdrv 0 sg13g2_buf_2
XBDATA  data     s_data   vdrv 0 sg13g2_buf_2
XBCLAMP clamp    s_clamp  vdrv 0 sg13g2_buf_2

* ============================================================================
* Timing and write decoder row
* ============================================================================
XTIMING cke re_l we_l tap pwrok rden wpulse_t pre_n lclk vddp 0 lvr_timing

* read side idle, with its loads
XRDEN1  renb1    rden     vddp 0 sg13g2_inv_2
XRDEN2  renb2    rden     vddp 0 sg13g2_inv_2
XPRE    vddp     pre_n    vddp vddp sg13_lv_pmos w=17.00u l=0.13u ng=17
XLCLKN  0        lclk     0    0    sg13_lv_nmos w=20.00u l=0.13u ng=16
XLCLKP  vddp     lclk     vddp vddp sg13_lv_pmos w=10.40u l=0.13u ng=16

* WPULSE runs about 30 um on Metal3 to the write decoder's enable inverter.
XRWP1   wpulse_t wpulse_1 Rparasitic R=6.6
XRWP2   wpulse_1 wpulse   Rparasitic R=6.6
XCWP0   wpulse_t 0        cparasitic c=1.5f
XCWP1   wpulse_1 0        cparasitic c=3.0f
XCWP2   wpulse   0        cparasitic c=1.5f

* enable path of the write decoder, with the enable inputs of the other 15 rows
XEN     enb      wpulse   vddp 0 sg13g2_inv_2
XENB    enx      enb      vddp 0 sg13g2_inv_4
XENLN   0        enx      0    0    sg13_lv_nmos w=9.00u l=0.13u ng=15
XENLP   vddp     enx      vddp vddp sg13_lv_pmos w=6.00u l=0.13u ng=15
XROW    pl ph enx clamp wwl vddp 0 lvr_decoder_row

* ============================================================================
* Write wordline of row 15
* ============================================================================
* Metal3 over 16 columns of 3.60 um, in 8 segments as the core generator
* writes it, with two cells at each segment's far node.
XRW1    wwl      wwl_1    Rparasitic R=3.168
XRW2    wwl_1    wwl_2    Rparasitic R=3.168
XRW3    wwl_2    wwl_3    Rparasitic R=3.168
XRW4    wwl_3    wwl_4    Rparasitic R=3.168
XRW5    wwl_4    wwl_5    Rparasitic R=3.168
XRW6    wwl_5    wwl_6    Rparasitic R=3.168
XRW7    wwl_6    wwl_7    Rparasitic R=3.168
XRW8    wwl_7    wwl_8    Rparasitic R=3.168
XCW0    wwl      0        cparasitic c=0.72f
XCW1    wwl_1    0        cparasitic c=1.44f
XCW2    wwl_2    0        cparasitic c=1.44f
XCW3    wwl_3    0        cparasitic c=1.44f
XCW4    wwl_4    0        cparasitic c=1.44f
XCW5    wwl_5    0        cparasitic c=1.44f
XCW6    wwl_6    0        cparasitic c=1.44f
XCW7    wwl_7    0        cparasitic c=1.44f
XCW8    wwl_8    0        cparasitic c=0.72f

* Columns 0 to 14 are written to 0 from bitlines held at the rails, so each
* of their cells flips under the wordline as the far one does.
XC0     0 vddp wwl_1 vddp 0 vdd 0 lvr_bitcell
XC1     0 vddp wwl_1 vddp 0 vdd 0 lvr_bitcell
XC2     0 vddp wwl_2 vddp 0 vdd 0 lvr_bitcell
XC3     0 vddp wwl_2 vddp 0 vdd 0 lvr_bitcell
XC4     0 vddp wwl_3 vddp 0 vdd 0 lvr_bitcell
XC5     0 vddp wwl_3 vddp 0 vdd 0 lvr_bitcell
XC6     0 vddp wwl_4 vddp 0 vdd 0 lvr_bitcell
XC7     0 vddp wwl_4 vddp 0 vdd 0 lvr_bitcell
XC8     0 vddp wwl_5 vddp 0 vdd 0 lvr_bitcell
XC9     0 vddp wwl_5 vddp 0 vdd 0 lvr_bitcell
XC10    0 vddp wwl_6 vddp 0 vdd 0 lvr_bitcell
XC11    0 vddp wwl_6 vddp 0 vdd 0 lvr_bitcell
XC12    0 vddp wwl_7 vddp 0 vdd 0 lvr_bitcell
XC13    0 vddp wwl_7 vddp 0 vdd 0 lvr_bitcell
XC14    0 vddp wwl_8 vddp 0 vdd 0 lvr_bitcell

* ============================================================================
* Far column: write driver, bitlines and cells
* ============================================================================
XDRV    data     wbl      wblb     vddp 0 lvr_wrdrv

* Metal2 over 16 rows of 2.60 um, in 8 segments, row 15 at the far end
XRT1    wbl      wbl_1    Rparasitic R=2.288
XRT2    wbl_1    wbl_2    Rparasitic R=2.288
XRT3    wbl_2    wbl_3    Rparasitic R=2.288
XRT4    wbl_3    wbl_4    Rparasitic R=2.288
XRT5    wbl_4    wbl_5    Rparasitic R=2.288
XRT6    wbl_5    wbl_6    Rparasitic R=2.288
XRT7    wbl_6    wbl_7    Rparasitic R=2.288
XRT8    wbl_7    wbl_8    Rparasitic R=2.288
XCT0    wbl      0        cparasitic c=0.52f
XCT1    wbl_1    0        cparasitic c=1.04f
XCT2    wbl_2    0        cparasitic c=1.04f
XCT3    wbl_3    0        cparasitic c=1.04f
XCT4    wbl_4    0        cparasitic c=1.04f
XCT5    wbl_5    0        cparasitic c=1.04f
XCT6    wbl_6    0        cparasitic c=1.04f
XCT7    wbl_7    0        cparasitic c=1.04f
XCT8    wbl_8    0        cparasitic c=0.52f
XRB1    wblb     wblb_1   Rparasitic R=2.288
XRB2    wblb_1   wblb_2   Rparasitic R=2.288
XRB3    wblb_2   wblb_3   Rparasitic R=2.288
XRB4    wblb_3   wblb_4   Rparasitic R=2.288
XRB5    wblb_4   wblb_5   Rparasitic R=2.288
XRB6    wblb_5   wblb_6   Rparasitic R=2.288
XRB7    wblb_6   wblb_7   Rparasitic R=2.288
XRB8    wblb_7   wblb_8   Rparasitic R=2.288
XCB0    wblb     0        cparasitic c=0.52f
XCB1    wblb_1   0        cparasitic c=1.04f
XCB2    wblb_2   0        cparasitic c=1.04f
XCB3    wblb_3   0        cparasitic c=1.04f
XCB4    wblb_4   0        cparasitic c=1.04f
XCB5    wblb_5   0        cparasitic c=1.04f
XCB6    wblb_6   0        cparasitic c=1.04f
XCB7    wblb_7   0        cparasitic c=1.04f
XCB8    wblb_8   0        cparasitic c=0.52f

* unselected rows 0 to 14
XR0     wbl_1 wblb_1 0 vddp 0 vdd 0 lvr_bitcell
XR1     wbl_1 wblb_1 0 vddp 0 vdd 0 lvr_bitcell
XR2     wbl_2 wblb_2 0 vddp 0 vdd 0 lvr_bitcell
XR3     wbl_2 wblb_2 0 vddp 0 vdd 0 lvr_bitcell
XR4     wbl_3 wblb_3 0 vddp 0 vdd 0 lvr_bitcell
XR5     wbl_3 wblb_3 0 vddp 0 vdd 0 lvr_bitcell
XR6     wbl_4 wblb_4 0 vddp 0 vdd 0 lvr_bitcell
XR7     wbl_4 wblb_4 0 vddp 0 vdd 0 lvr_bitcell
XR8     wbl_5 wblb_5 0 vddp 0 vdd 0 lvr_bitcell
XR9     wbl_5 wblb_5 0 vddp 0 vdd 0 lvr_bitcell
XR10    wbl_6 wblb_6 0 vddp 0 vdd 0 lvr_bitcell
XR11    wbl_6 wblb_6 0 vddp 0 vdd 0 lvr_bitcell
XR12    wbl_7 wblb_7 0 vddp 0 vdd 0 lvr_bitcell
XR13    wbl_7 wblb_7 0 vddp 0 vdd 0 lvr_bitcell
XR14    wbl_8 wblb_8 0 vddp 0 vdd 0 lvr_bitcell

* written cell, row 15 of column 15
XCELL   wbl_8 wblb_8 wwl_8 vddp 0 vdd 0 lvr_bitcell

* ============================================================================
* Initial state
* ============================================================================
* No window open.  The written cell and its row hold the opposite of the
* data, the unselected cells of the far column hold 0.
.ic v(rden)=0 v(wpulse_t)=0 v(xtiming.preoff)=0
.ic v(xcell.q)=0  v(xcell.qb)={vdd}
.ic v(xc0.q)={vdd}  v(xc0.qb)=0  v(xc1.q)={vdd}  v(xc1.qb)=0  v(xc2.q)={vdd}  v(xc2.qb)=0
.ic v(xc3.q)={vdd}  v(xc3.qb)=0  v(xc4.q)={vdd}  v(xc4.qb)=0  v(xc5.q)={vdd}  v(xc5.qb)=0
.ic v(xc6.q)={vdd}  v(xc6.qb)=0  v(xc7.q)={vdd}  v(xc7.qb)=0  v(xc8.q)={vdd}  v(xc8.qb)=0
.ic v(xc9.q)={vdd}  v(xc9.qb)=0  v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xr0.q)=0  v(xr0.qb)={vdd}  v(xr1.q)=0  v(xr1.qb)={vdd}  v(xr2.q)=0  v(xr2.qb)={vdd}
.ic v(xr3.q)=0  v(xr3.qb)={vdd}  v(xr4.q)=0  v(xr4.qb)={vdd}  v(xr5.q)=0  v(xr5.qb)={vdd}
.ic v(xr6.q)=0  v(xr6.qb)={vdd}  v(xr7.q)=0  v(xr7.qb)={vdd}  v(xr8.q)=0  v(xr8.qb)={vdd}
.ic v(xr9.q)=0  v(xr9.qb)={vdd}  v(xr10.q)=0 v(xr10.qb)={vdd} v(xr11.q)=0 v(xr11.qb)={vdd}
.ic v(xr12.q)=0 v(xr12.qb)={vdd} v(xr13.q)=0 v(xr13.qb)={vdd} v(xr14.q)=0 v(xr14.qb)={vdd}

* ============================================================================
* Run and figures
* ============================================================================
.tran 5p {tstop} 0 20p
.save v(cke) v(wpulse_t) v(wwl) v(wwl_8) v(xcell.q) v(xcell.qb) v(xc0.q) v(xc0.qb) v(vddp)

.control
run
let half = v(vddp)[0]/2
let split = v(xcell.q) - v(xcell.qb)
meas tran t_cke        when v(cke)=$&half rise=1
meas tran t_pulse_rise when v(wpulse_t)=$&half rise=1
meas tran t_pulse_fall when v(wpulse_t)=$&half fall=1
meas tran t_wwl_rise   when v(wwl_8)=$&half rise=1
meas tran t_wwl_fall   when v(wwl_8)=$&half fall=1
meas tran t_flip       when split=0 rise=1
let last = length(time) - 1
let pulse_width_ns  = (t_pulse_fall - t_pulse_rise)*1e9
let cke_to_wwl_ns   = (t_wwl_rise - t_cke)*1e9
let cke_to_wwl_fall_ns = (t_wwl_fall - t_cke)*1e9
let cke_to_flip_ns  = (t_flip - t_cke)*1e9
let flip_ps         = (t_flip - t_wwl_rise)*1e12
let flip_margin_ps  = (t_wwl_fall - t_flip)*1e12
let cell_split_v    = split[last]
let near_split_v    = v(xc0.qb)[last] - v(xc0.q)[last]
echo "pulse_width_ns = $&pulse_width_ns"
echo "cke_to_wwl_ns = $&cke_to_wwl_ns"
echo "cke_to_wwl_fall_ns = $&cke_to_wwl_fall_ns"
echo "cke_to_flip_ns = $&cke_to_flip_ns"
echo "flip_ps = $&flip_ps"
echo "flip_margin_ps = $&flip_margin_ps"
echo "cell_split_v = $&cell_split_v"
echo "near_split_v = $&near_split_v"
.endc

.end
