lvr_header block testbench
* ----------------------------------------------------------------------------
* header_block.sp    Wake, sleep and power-up of lvr_header
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Periphery model on VDDP and output loads
* ----------------------------------------------------------------------------
.subckt header_load VDDP RRBL PWROK CLAMP ISO READY BURST READ VDD VSS

* periphery rail capacitance and burst current
* The 2 pF is an estimate of the periphery's gate, junction and well load.
* A 0.5 ns burst every 10 ns draws about 0.3 mW at tt.
XPCAP   VSS   VDDP  VSS VSS sg13_lv_nmos w=80u l=2u ng=8
XSINK   VDDP  BURST VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4

* replica bitline precharge and discharge
XPREAND pre_n PWROK READ VDDP VSS sg13g2_and2_1
XPRE    RRBL  pre_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XDISCH  RRBL  READ  VSS  VSS  sg13_lv_nmos w=1u l=0.13u
CRRBL   RRBL  VSS   25f

* PWROK into periphery resets
XFF1    ff1_q ff1_qn VSS VSS PWROK VDDP VSS sg13g2_dfrbp_1
XFF2    ff2_q ff2_qn VSS VSS PWROK VDDP VSS sg13g2_dfrbp_1
CPWROK  PWROK VSS 10f

* 32 wordline clamp gates and wire
XCLAMPN VSS   CLAMP VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
CCLAMP  CLAMP VSS   24f

* 16 isolation NOR inputs
XISO0   iso_y0  ISO VSS VDD VSS sg13g2_nor2_1
XISO1   iso_y1  ISO VSS VDD VSS sg13g2_nor2_1
XISO2   iso_y2  ISO VSS VDD VSS sg13g2_nor2_1
XISO3   iso_y3  ISO VSS VDD VSS sg13g2_nor2_1
XISO4   iso_y4  ISO VSS VDD VSS sg13g2_nor2_1
XISO5   iso_y5  ISO VSS VDD VSS sg13g2_nor2_1
XISO6   iso_y6  ISO VSS VDD VSS sg13g2_nor2_1
XISO7   iso_y7  ISO VSS VDD VSS sg13g2_nor2_1
XISO8   iso_y8  ISO VSS VDD VSS sg13g2_nor2_1
XISO9   iso_y9  ISO VSS VDD VSS sg13g2_nor2_1
XISO10  iso_y10 ISO VSS VDD VSS sg13g2_nor2_1
XISO11  iso_y11 ISO VSS VDD VSS sg13g2_nor2_1
XISO12  iso_y12 ISO VSS VDD VSS sg13g2_nor2_1
XISO13  iso_y13 ISO VSS VDD VSS sg13g2_nor2_1
XISO14  iso_y14 ISO VSS VDD VSS sg13g2_nor2_1
XISO15  iso_y15 ISO VSS VDD VSS sg13g2_nor2_1

* READY into a kit buffer
XREADY  ready_x READY VDD VSS sg13g2_buf_2
CREADY  READY   VSS   10f

.ends header_load

* ----------------------------------------------------------------------------
* Wake and sleep
* ----------------------------------------------------------------------------
VSUP    vdd      0        {vdd}
VIHDR   vdd      vdd_hdr  0

VSLEEP  sleep_in 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 40n 0 40.05n {vdd})
XSBUF   sleep    sleep_in vdd 0 sg13g2_buf_2

* three read-and-write cycles
VBURST  burst 0 PWL(0 0 12n 0 12.05n {vdd} 12.5n {vdd} 12.55n 0
+                   22n 0 22.05n {vdd} 22.5n {vdd} 22.55n 0
+                   32n 0 32.05n {vdd} 32.5n {vdd} 32.55n 0)
VREAD   read  0 PWL(0 0 12n 0 12.05n {vdd} 13n {vdd} 13.05n 0
+                   22n 0 22.05n {vdd} 23n {vdd} 23.05n 0
+                   32n 0 32.05n {vdd} 33n {vdd} 33.05n 0)

XDUT    sleep rrbl vddp vdd_hdr 0 clamp iso pwrok ready lvr_header
XLOAD   vddp rrbl pwrok clamp iso ready burst read vdd 0 header_load

* asleep at the start with VDDP collapsed
.ic v(vddp)=0 v(rrbl)=0

* ----------------------------------------------------------------------------
* Power-up with SLEEP held high
* ----------------------------------------------------------------------------
VRAMP   vdd_ramp   0 PWL(0 0 20n {vdd})
VSLEEPR sleep_r_in 0 PWL(0 0 20n {vdd} 30n {vdd} 30.05n 0)
XSBUFR  sleep_r    sleep_r_in vdd_ramp 0 sg13g2_buf_2
VIDLE   idle 0 0

XRAMP   sleep_r rrbl_r vddp_r vdd_ramp 0 clamp_r iso_r pwrok_r ready_r lvr_header
XLOADR  vddp_r rrbl_r pwrok_r clamp_r iso_r ready_r idle idle vdd_ramp 0 header_load

* ----------------------------------------------------------------------------
* Main stage resistance and off leakage
* ----------------------------------------------------------------------------
XMAINR  vddp_main 0 vdd lvr_header_main
IMAIN   vddp_main 0 10m

VSLEEPO sleep_off_in 0 {vdd}
XSBUFO  sleep_off sleep_off_in vdd 0 sg13g2_buf_2
VIOFF   vdd vdd_off 0
VVDDPO  vddp_off 0 0
XOFF    sleep_off 0 vddp_off vdd_off 0 clamp_off iso_off pwrok_off ready_off lvr_header

* ----------------------------------------------------------------------------
* Analyses and figures
* ----------------------------------------------------------------------------
* Start the operating point with gmin stepping. At ss_cold the default
* direct start fails and so do the gmin and source stepping after it.
.option noopiter

.save v(vdd) v(sleep) v(vddp) v(rrbl) v(pwrok) v(clamp) v(iso) v(ready) i(vihdr)
+ v(xdut.gate_main) v(xdut.gate_trickle)
+ v(vdd_ramp) v(sleep_r) v(pwrok_r) v(ready_r) v(vddp_main) i(vvddpo) i(vioff)

.tran 20p 50n

* static instances, read at the end of the run
.meas tran r_main_ohm        find par('(v(vdd)-v(vddp_main))/10m') at=50n
.meas tran i_off_ua          find par('i(vvddpo)*1e6') at=50n
.meas tran i_off_vdd_ua      find par('i(vioff)*1e6') at=50n

* wake
.meas tran t_wake            when v(sleep)=par('vdd/2') fall=1
.meas tran t_trickle_on      when v(xdut.gate_trickle)=par('vdd/2') fall=1
.meas tran t_main_on         when v(xdut.gate_main)=par('vdd/2') fall=1
.meas tran t_vddp90          when v(vddp)=par('0.9*vdd') rise=1
.meas tran t_pwrok           when v(pwrok)=par('vdd/2') rise=1
.meas tran t_clamp_off       when v(clamp)=par('vdd/2') fall=1
.meas tran t_iso_off         when v(iso)=par('vdd/2') fall=1
.meas tran t_ready           when v(ready)=par('vdd/2') rise=1
.meas tran t_vddp90_ns       param='(t_vddp90-t_wake)*1e9'
.meas tran t_ready_ns        param='(t_ready-t_wake)*1e9'
.meas tran t_pwrok_ns        param='(t_pwrok-t_wake)*1e9'
.meas tran t_main_delay_ns   param='(t_main_on-t_trickle_on)*1e9'
.meas tran t_release_ns      param='(min(min(t_clamp_off,t_iso_off),t_ready)-t_pwrok)*1e9'
.meas tran i_inrush          max i(vihdr) from=1n to=12n
.meas tran i_inrush_ma       param='i_inrush*1e3'

* read-and-write cycles
.meas tran vddp_min          min v(vddp) from=12n to=39n
.meas tran vddp_avg          avg v(vddp) from=12n to=39n
.meas tran pwrok_min         min v(pwrok) from=12n to=39n
.meas tran ready_min         min v(ready) from=12n to=39n
.meas tran vddp_droop_mv     param='(vdd-vddp_min)*1e3'
.meas tran pwrok_drop_mv     param='(vdd-pwrok_min)*1e3'
.meas tran ready_drop_mv     param='(vdd-ready_min)*1e3'
.meas tran q_cycles          integ i(vihdr) from=12n to=42n
.meas tran p_cycles_mw       param='q_cycles*vdd/30n*1e3'

* sleep entry order
.meas tran t_sleep           when v(sleep)=par('vdd/2') rise=1
.meas tran t_pwrok_clr       when v(pwrok)=par('vdd/2') fall=1
.meas tran t_clamp_on        when v(clamp)=par('vdd/2') rise=1
.meas tran t_iso_on          when v(iso)=par('vdd/2') rise=1
.meas tran t_main_off        when v(xdut.gate_main)=par('0.8*vdd') rise=1
.meas tran t_trickle_off     when v(xdut.gate_trickle)=par('0.8*vdd') rise=1
.meas tran t_pwrok_clr_ns    param='(t_pwrok_clr-t_sleep)*1e9'
.meas tran t_clamp_on_ns     param='(max(t_clamp_on,t_iso_on)-t_sleep)*1e9'
.meas tran t_clamp_lead_ns   param='(t_main_off-max(t_clamp_on,t_iso_on))*1e9'
.meas tran t_trickle_lag_ns  param='(t_trickle_off-t_main_off)*1e9'

* power-up
.meas tran pwrok_ramp_max    max v(pwrok_r) from=0 to=30n
.meas tran pwrok_ramp_max_mv param='pwrok_ramp_max*1e3'
.meas tran t_wake_ramp       when v(sleep_r)=par('vdd/2') fall=1
.meas tran t_ready_ramp      when v(ready_r)=par('vdd/2') rise=1
.meas tran t_ready_ramp_ns   param='(t_ready_ramp-t_wake_ramp)*1e9'

.end
