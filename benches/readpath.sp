readpath: far-column read and held margins at the output register's sampling edge
* ----------------------------------------------------------------------------
* readpath.sp    Far column, replica and timing, read margins
* ----------------------------------------------------------------------------

.param speed      = 1
.param search     = 0
.param read_offset = 0
.param tedge      = 50p
.param t0         = 0.5n
.param tstop      = {t0 + 4n}

.include spice/lvr_bitcell.spice
.include spice/lvr_precharge.spice
.include spice/lvr_decoder.spice
.include spice/lvr_replica.spice
.include spice/lvr_timing.spice
.include spice/lvr_readout.spice
.include benches/readpath_slice.inc

* ============================================================================
* Supplies and stimulus
* ============================================================================
* VDDP comes straight from the bench, without the header.
VDD     vdd      0 {vdd}
VDDP    vddp     0 {vdd}
VDRV    vdrv     0 {vdd}

VCKE    s_cke    0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
VRE     s_re     0 {vdd}
VWE     s_we     0 0
VPWROK  s_pwrok  0 {vdd}
VSPEED  s_speed  0 {speed*vdd}
VADDR   s_addr   0 {vdd}
VCLAMP  s_clamp  0 0
VISO    s_iso    0 0
VSEARCH search_flag 0 {search}

* window edge, latched enables and predecoded address of row 15, as the
* macro has them
XBCKE   cke      s_cke    vdrv 0 sg13g2_buf_2
XBRE    re_l     s_re     vdrv 0 sg13g2_buf_2
XBWE    we_l     s_we     vdrv 0 sg13g2_buf_2
XBPWROK pwrok    s_pwrok  vdrv 0 sg13g2_buf_2
XBSPEED speed_l  s_speed  vdrv 0 sg13g2_buf_2
XBPL    pl       s_addr   vdrv 0 sg13g2_buf_2
XBPH    ph       s_addr   vdrv 0 sg13g2_buf_2
XBCLAMP clamp    s_clamp  vdrv 0 sg13g2_buf_2
XBISO   iso      s_iso    vdrv 0 sg13g2_buf_2

* ============================================================================
* Timing, replica and far-row decoder
* ============================================================================
XTIMING cke re_l we_l tap pwrok rden_t wpulse pre_n_t lclk_t vddp 0 lvr_timing
XREPLICA rden speed_l rrbl rrwl_short rrwl_long tap vddp 0 lvr_replica

* RDEN runs about 30 um on Metal3 to the two enable inverters.
XRRDEN1 rden_t   rden_1   Rparasitic R=6.6
XRRDEN2 rden_1   rden     Rparasitic R=6.6
XCRDEN0 rden_t   0        cparasitic c=1.5f
XCRDEN1 rden_1   0        cparasitic c=3.0f
XCRDEN2 rden     0        cparasitic c=1.5f

* enable path of the read decoder, with the enable inputs of the other 15 rows
XEN     enb      rden     vddp 0 sg13g2_inv_2
XENB    enx      enb      vddp 0 sg13g2_inv_4
XENLN   0        enx      0    0    sg13_lv_nmos w=9.00u l=0.13u ng=15
XENLP   vddp     enx      vddp vddp sg13_lv_pmos w=6.00u l=0.13u ng=15
XROW    pl ph enx clamp rwl vddp 0 lvr_decoder_row

* write decoder's enable input on WPULSE, idle here
XWEN    wenb     wpulse   vddp 0 sg13g2_inv_2

* the header's input on the replica bitline
XRRBLN  0        rrbl     0    0    sg13_lv_nmos w=0.30u l=0.13u ng=1
XRRBLP  vddp     rrbl     vddp vddp sg13_lv_pmos w=0.60u l=0.13u ng=1

* PRE_N runs the 17 columns of the precharge row (61 um of Metal3), with the
* gates of the 14 precharge cells that the slice leaves out at its middle.
XRPRE1  pre_n_t  pre_n_1  Rparasitic R=13.4
XRPRE2  pre_n_1  pre_n    Rparasitic R=13.4
XCPRE0  pre_n_t  0        cparasitic c=3.0f
XCPRE1  pre_n_1  0        cparasitic c=6.1f
XCPRE2  pre_n    0        cparasitic c=3.0f
XPREP   vddp     pre_n_1  vddp vddp sg13_lv_pmos w=14.00u l=0.13u ng=14

* ============================================================================
* Slice of the core
* ============================================================================
XSLICE vdd vddp 0 rwl rrwl_short rrwl_long rrbl pre_n rbl_read rbl_held so_read so_held readpath_slice

* ============================================================================
* Output registers
* ============================================================================
* LCLK runs the 16 columns of the register row (58 um of Metal3).  The far
* column's two registers sit at its end and the other 14 registers' clock
* gates at its middle.
XRLCLK1 lclk_t   lclk_1   Rparasitic R=12.7
XRLCLK2 lclk_1   lclk     Rparasitic R=12.7
XCLCLK0 lclk_t   0        cparasitic c=2.9f
XCLCLK1 lclk_1   0        cparasitic c=5.8f
XCLCLK2 lclk     0        cparasitic c=2.9f
XLCLKN  0    lclk_1 0    0    sg13_lv_nmos w=17.50u l=0.13u ng=14
XLCLKP  vddp lclk_1 vddp vddp sg13_lv_pmos w=9.10u l=0.13u ng=14

XRDREAD so_read lclk iso pwrok rd_read vddp vdd 0 lvr_readout
XRDHELD so_held lclk iso pwrok rd_held vddp vdd 0 lvr_readout

XLREAD  ld_read  rd_read  vdd  0 sg13g2_buf_2
XLHELD  ld_held  rd_held  vdd  0 sg13g2_buf_2
CLREAD  rd_read  0 10f
CLHELD  rd_held  0 10f

* ============================================================================
* Sense trip and read current
* ============================================================================
* A copy of the precharge cell with its input tied to its output settles at
* the sense inverter's switching point in the operating point, with a draw
* of its own in a mismatch run.  Its half keeper, a diode here, raises that
* point by about 2 mV against a DC sweep of the same copy at every corner.
XTRIP   trip    vddp trip vddp 0 lvr_precharge

* read current of the selected cell's stack, and of a nominal one
VIWEAK  i_weak   vddp 0
VINOM   i_nom    vddp 0
XIWEAK  0 vddp 0 i_weak vddp vdd 0 readpath_cell read_offset={read_offset}
XINOM   0 vddp 0 i_nom  vddp vdd 0 readpath_cell read_offset=0

* ============================================================================
* Initial state
* ============================================================================
* Awake and precharged, with no window open.  The read column holds 1 in its
* selected row and 0 elsewhere, the held column the opposite (the slice
* wires the unselected rows), so 15 read stacks leak onto the held bitline.
* Each register holds the opposite of what it is about to read.
.ic v(rden_t)=0 v(xtiming.preoff)=0 v(wpulse)=0
.ic v(xslice.xread_r15.q)={vdd} v(xslice.xread_r15.qb)=0
.ic v(xslice.xheld_r15.q)=0     v(xslice.xheld_r15.qb)={vdd}
.ic v(xiweak.q)={vdd} v(xiweak.qb)=0 v(xinom.q)={vdd} v(xinom.qb)=0
.ic v(xrdread.s)={vdd} v(xrdread.sb)=0 v(xrdheld.s)=0 v(xrdheld.sb)={vdd}

* ============================================================================
* Run and figures
* ============================================================================
.tran 5p {tstop} 0 20p
.save v(cke) v(rden) v(rden_t) v(lclk) v(lclk_t) v(tap) v(pre_n) v(rbl_read) v(rbl_held) v(rrbl) v(speed_l)
+ v(xslice.rwl_8) v(xslice.rrwl_short_8) v(xslice.rrwl_long_8)
+ v(so_read) v(so_held) v(rd_read) v(rd_held) v(trip) v(vddp) v(search_flag) i(viweak) i(vinom)

.control
run
let half = v(vddp)[0]/2
meas tran t_close when v(lclk)=$&half rise=1
meas tran t_tap   when v(tap)=$&half rise=1
meas tran t_lclk_fall when v(lclk)=$&half fall=1
meas tran t_pre   when v(pre_n)=$&half fall=1
meas tran v_read  find v(rbl_read) at=$&t_close
meas tran t_row   when v(xslice.rwl_8)=$&half rise=1
let short_tap = v(speed_l)[0] gt half
if short_tap eq 1
  meas tran t_replica when v(xslice.rrwl_short_8)=$&half rise=1
else
  meas tran t_replica when v(xslice.rrwl_long_8)=$&half rise=1
end
meas tran v_held  find v(rbl_held) at=$&t_close
meas tran t_cke   when v(cke)=$&half rise=1
meas tran t_rden  when v(rden)=$&half rise=1
meas tran t_rd_read when v(rd_read)=$&half rise=1
meas tran t_rd_held when v(rd_held)=$&half fall=1
let trip = v(trip)[0]
let read_margin_mv    = (trip - v_read)*1000
let held_margin_mv    = (v_held - trip)*1000
let swing_mv          = (v(vddp)[0] - v_read)*1000
let trip_mv           = trip*1000
let close_ns          = (t_close - 0.5e-9)*1e9
let trip_to_close_ps  = (t_close - t_tap)*1e12
let pre_after_lclk_ps = (t_pre - t_lclk_fall)*1e12
let wordline_skew_ps  = (t_replica - t_row)*1e12
let cke_to_rden_ps    = (t_rden - t_cke)*1e12
let rden_to_rwl_ps    = (t_row - t_rden)*1e12
let lclk_to_rd_ps     = (max(t_rd_read, t_rd_held) - t_close)*1e12
let lclk_width_ps     = (t_lclk_fall - t_close)*1e12
let cke_to_rd_ns      = (max(t_rd_read, t_rd_held) - t_cke)*1e9
let last = length(time) - 1
let reads_ok = (v(rd_read)[last] gt half) + (v(rd_held)[last] lt half)
let read_high = v(rd_read) gt half
let held_high = v(rd_held) gt half
let rd_changes = last*(mean(abs(read_high[1,last] - read_high[0,last-1])) + mean(abs(held_high[1,last] - held_high[0,last-1])))
echo "read_margin_mv = $&read_margin_mv"
echo "held_margin_mv = $&held_margin_mv"
echo "trip_mv = $&trip_mv"
echo "swing_mv = $&swing_mv"
echo "close_ns = $&close_ns"
echo "trip_to_close_ps = $&trip_to_close_ps"
echo "pre_after_lclk_ps = $&pre_after_lclk_ps"
echo "wordline_skew_ps = $&wordline_skew_ps"
echo "cke_to_rden_ps = $&cke_to_rden_ps"
echo "rden_to_rwl_ps = $&rden_to_rwl_ps"
echo "lclk_to_rd_ps = $&lclk_to_rd_ps"
echo "lclk_width_ps = $&lclk_width_ps"
echo "cke_to_rd_ns = $&cke_to_rd_ns"
echo "reads_ok = $&reads_ok"
echo "rd_changes = $&rd_changes"

* weakest read stack that still reads
* The selected cell's read gates are lowered by a bisected offset, and the
* read is judged by the register output at the end of each run.  Both ends
* of the bracket are run first, so a bracket that does not hold the
* boundary prints no figure and the row fails.  State is kept in shell
* variables, since each run starts a new plot.
let nominal_amps = -i(vinom)[0]
set nominal = "$&nominal_amps"
set half_volts = "$&half"
set trip_volts = "$&trip"
set millivolts = "_mv"
let searching = v(search_flag)[0]
if searching gt 0.5
  foreach setting 1 0
    alterparam speed = $setting
    set reading = 0
    set failing = 0.5
    set good = 1
    set weakest = 0
    set trial = 0
    repeat 9
      if $trial eq 0
        set offset = $reading
      else
        if $trial eq 1
          set offset = $failing
        else
          let middle = ($reading + $failing)/2
          set offset = "$&middle"
        end
      end
      alterparam read_offset = $offset
      reset
      run
      let final = length(time) - 1
      let reads = v(rd_read)[final] gt $half_volts
      let weak_amps = -i(viweak)[0]
      meas tran t_sample when v(lclk)=$half_volts rise=1
      meas tran v_sample find v(rbl_read) at=$&t_sample
      let sample_margin = ($trip_volts - v_sample)*1000
      echo "readpath search: SPEED=$setting offset $offset V reads $&reads"
      if $trial eq 0
        if reads eq 0
          set good = 0
        end
        set weakest = "$&weak_amps"
        set weakest_margin = "$&sample_margin"
        let nominal_swing = v(vddp)[0] - v_sample
        set swing$setting = "$&nominal_swing"
      else
        if $trial eq 1
          if reads eq 1
            set good = 0
          end
        else
          if reads eq 1
            set reading = $offset
            set weakest = "$&weak_amps"
            set weakest_margin = "$&sample_margin"
          else
            set failing = $offset
          end
        end
      end
      let next = $trial + 1
      set trial = "$&next"
      destroy all
    end
    if $good eq 1
      let fraction = $weakest/$nominal
      echo "weakest_speed$setting = $&fraction"
      echo "weakest_margin_speed$setting$millivolts = $weakest_margin"
      if $setting eq 1
        set weakest_speed1 = "$&fraction"
      else
        let ratio = fraction/$weakest_speed1
        echo "weakest_ratio = $&ratio"
        let swing_ratio = $swing0/$swing1
        echo "swing_ratio = $&swing_ratio"
      end
    else
      echo "readpath: read gate offsets 0 to 0.5 V do not bracket the read boundary at SPEED=$setting"
    end
  end
end
.endc

.end
