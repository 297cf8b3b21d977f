* ----------------------------------------------------------------------------
* lvr_header.spice    Periphery power-gating header with PWROK latch
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Main header stage
* ----------------------------------------------------------------------------
.subckt lvr_header_main VDDP GATE VDD
XMAIN   VDDP         GATE         VDD       VDD sg13_lv_pmos w=1100u l=0.25u ng=220 $ under 5 ohm at ss_cold and fs_hot; l=0.25u for ff_hot leakage
.ends lvr_header_main

* ----------------------------------------------------------------------------
* Header, sequencing and PWROK latch
* ----------------------------------------------------------------------------
.subckt lvr_header SLEEP RRBL VDDP VDD VSS CLAMP ISO PWROK READY

* sleep input buffer
XSB_P   sleep_b      SLEEP        VDD       VDD sg13_lv_pmos w=0.60u l=0.13u
XSB_N   sleep_b      SLEEP        VSS       VSS sg13_lv_nmos w=0.30u l=0.13u
XSI_P   sleep_int    sleep_b      VDD       VDD sg13_lv_pmos w=1.50u l=0.13u $ fans out to five gates
XSI_N   sleep_int    sleep_b      VSS       VSS sg13_lv_nmos w=0.75u l=0.13u

* main stage turn-on delay
XD1_P   delay_1      sleep_int    VDD       VDD sg13_lv_pmos w=0.30u l=1.00u $ long channels hold the main stage about 1.7 ns behind the trickle at tt
XD1_N   delay_1      sleep_int    VSS       VSS sg13_lv_nmos w=0.15u l=1.00u
XD2_P   sleep_late   delay_1      VDD       VDD sg13_lv_pmos w=0.30u l=1.00u
XD2_N   sleep_late   delay_1      VSS       VSS sg13_lv_nmos w=0.15u l=1.00u

* main gate, off = sleep_int.CLAMP + sleep_late
* The turn-off term is taken from the CLAMP pin, so the main stage closes only
* after the wordlines are clamped.
XMA_P1  main_p       sleep_int    VDD       VDD sg13_lv_pmos w=1.20u l=0.13u
XMA_P2  main_p       CLAMP        VDD       VDD sg13_lv_pmos w=1.20u l=0.13u
XMA_P3  gate_main_b  sleep_late   main_p    VDD sg13_lv_pmos w=1.20u l=0.13u
XMA_N1  gate_main_b  sleep_int    main_n    VSS sg13_lv_nmos w=0.60u l=0.13u
XMA_N2  main_n       CLAMP        VSS       VSS sg13_lv_nmos w=0.60u l=0.13u
XMA_N3  gate_main_b  sleep_late   VSS       VSS sg13_lv_nmos w=0.30u l=0.13u

* main gate driver
XMD1_P  main_1       gate_main_b  VDD       VDD sg13_lv_pmos w=2.00u l=0.13u
XMD1_N  main_1       gate_main_b  VSS       VSS sg13_lv_nmos w=1.00u l=0.13u
XMD2_P  main_2       main_1       VDD       VDD sg13_lv_pmos w=8.00u l=0.13u
XMD2_N  main_2       main_1       VSS       VSS sg13_lv_nmos w=4.00u l=0.13u
XMD3_P  gate_main    main_2       VDD       VDD sg13_lv_pmos w=32.0u l=0.13u ng=8 $ fast turn-off into about 4 pF of gate
XMD3_N  gate_main    main_2       VSS       VSS sg13_lv_nmos w=4.00u l=0.13u ng=2 $ weak, so a slow turn-on limits the inrush

* main stage sense
XMS_P   main_on      gate_main    VDD       VDD sg13_lv_pmos w=1.00u l=0.13u $ trips high, so main_on waits for a gate well below VDD
XMS_N   main_on      gate_main    VSS       VSS sg13_lv_nmos w=0.15u l=0.50u
XMF_P   main_off     main_on      VDD       VDD sg13_lv_pmos w=0.60u l=0.13u
XMF_N   main_off     main_on      VSS       VSS sg13_lv_nmos w=0.30u l=0.13u

* trickle gate, off = sleep_int and main stage off
XTG_P1  trickle_p    sleep_b      VDD       VDD sg13_lv_pmos w=1.20u l=0.13u
XTG_P2  trickle_n    main_on      trickle_p VDD sg13_lv_pmos w=1.20u l=0.13u
XTG_N1  trickle_n    sleep_b      VSS       VSS sg13_lv_nmos w=0.30u l=0.13u
XTG_N2  trickle_n    main_on      VSS       VSS sg13_lv_nmos w=0.30u l=0.13u
XTD1_P  trickle_1    trickle_n    VDD       VDD sg13_lv_pmos w=1.00u l=0.13u
XTD1_N  trickle_1    trickle_n    VSS       VSS sg13_lv_nmos w=0.50u l=0.13u
XTD2_P  gate_trickle trickle_1    VDD       VDD sg13_lv_pmos w=4.00u l=0.13u
XTD2_N  gate_trickle trickle_1    VSS       VSS sg13_lv_nmos w=2.00u l=0.13u

* header stages
XMAIN   VDDP         gate_main    VDD       lvr_header_main
XTRICK  VDDP         gate_trickle VDD       VDD sg13_lv_pmos w=60.0u l=0.25u ng=12 $ charges VDDP to about 80 % before the main stage opens

* VDDP decoupling
XDECAP  VSS          VDDP         VSS       VSS sg13_lv_nmos w=180u l=2.00u ng=18 $ 360 um2, 4.3 pF or more at every corner

* VDDP detect
* A mirror compares VDDP with VDD. P2 carries the diode current scaled by
* the VDDP overdrive and trips against a quarter of it near 0.88 VDD.
XDT_P1  bias         bias         VDD       VDD sg13_lv_pmos w=4.00u l=0.50u
XDT_N1  bias         enable       VSS       VSS sg13_lv_nmos w=0.60u l=2.00u $ about 30 uA, drawn only while waking
XDT_P2  detect       bias         VDDP      VDD sg13_lv_pmos w=4.00u l=0.50u $ body on VDD, so a low VDDP also raises its threshold
XDT_N2  detect       enable       VSS       VSS sg13_lv_nmos w=0.15u l=2.00u $ quarter of the diode current sets the trip
XDT_P3  bias         enable       VDD       VDD sg13_lv_pmos w=0.30u l=0.13u
XDT_N3  detect       enable_b     VSS       VSS sg13_lv_nmos w=0.30u l=0.13u

* set conditions, active low
XDB_P   detect_bad   detect       VDD       VDD sg13_lv_pmos w=0.60u l=0.13u
XDB_N   detect_bad   detect       VSS       VSS sg13_lv_nmos w=0.30u l=0.13u
XRB_P   rrbl_bad     RRBL         VDD       VDD sg13_lv_pmos w=0.60u l=0.13u
XRB_N   rrbl_bad     RRBL         rrbl_n    VSS sg13_lv_nmos w=0.30u l=0.13u
XRB_S   rrbl_n       sleep_b      VSS       VSS sg13_lv_nmos w=0.30u l=0.13u $ off while asleep, when RRBL floats with VDDP near the NMOS threshold

* set, NOR4
XSE_P1  set_1        sleep_int    VDD       VDD sg13_lv_pmos w=1.20u l=0.13u
XSE_P2  set_2        main_off     set_1     VDD sg13_lv_pmos w=1.20u l=0.13u
XSE_P3  set_3        rrbl_bad     set_2     VDD sg13_lv_pmos w=1.20u l=0.13u
XSE_P4  set          detect_bad   set_3     VDD sg13_lv_pmos w=1.20u l=0.13u
XSE_N1  set          sleep_int    VSS       VSS sg13_lv_nmos w=0.30u l=0.13u
XSE_N2  set          main_off     VSS       VSS sg13_lv_nmos w=0.30u l=0.13u
XSE_N3  set          rrbl_bad     VSS       VSS sg13_lv_nmos w=0.30u l=0.13u
XSE_N4  set          detect_bad   VSS       VSS sg13_lv_nmos w=0.30u l=0.13u

* PWROK latch, reset dominant
XLQ_P1  latch_q1     sleep_int    VDD       VDD sg13_lv_pmos w=1.20u l=0.13u
XLQ_P2  pwrok_q      pwrok_qb     latch_q1  VDD sg13_lv_pmos w=1.20u l=0.13u
XLQ_N1  pwrok_q      sleep_int    VSS       VSS sg13_lv_nmos w=0.60u l=0.13u $ fast clear on SLEEP rise
XLQ_N2  pwrok_q      pwrok_qb     VSS       VSS sg13_lv_nmos w=0.30u l=0.13u
XLB_P1  latch_b1     set          VDD       VDD sg13_lv_pmos w=0.60u l=0.13u
XLB_P2  pwrok_qb     pwrok_q      latch_b1  VDD sg13_lv_pmos w=0.60u l=0.13u
XLB_N1  pwrok_qb     set          VSS       VSS sg13_lv_nmos w=0.30u l=0.13u
XLB_N2  pwrok_qb     pwrok_q      VSS       VSS sg13_lv_nmos w=0.30u l=0.13u

* detector enable
XEN_P1  enable_1     sleep_int    VDD       VDD sg13_lv_pmos w=0.60u l=0.13u
XEN_P2  enable       pwrok_q      enable_1  VDD sg13_lv_pmos w=0.60u l=0.13u
XEN_N1  enable       sleep_int    VSS       VSS sg13_lv_nmos w=0.30u l=0.13u
XEN_N2  enable       pwrok_q      VSS       VSS sg13_lv_nmos w=0.30u l=0.13u
XENB_P  enable_b     enable       VDD       VDD sg13_lv_pmos w=0.60u l=0.13u
XENB_N  enable_b     enable       VSS       VSS sg13_lv_nmos w=0.30u l=0.13u

* PWROK driver
XPO1_P  pwrok_b      pwrok_q      VDD       VDD sg13_lv_pmos w=1.00u l=0.13u
XPO1_N  pwrok_b      pwrok_q      VSS       VSS sg13_lv_nmos w=0.50u l=0.13u
XPO2_P  PWROK        pwrok_b      VDD       VDD sg13_lv_pmos w=3.00u l=0.13u
XPO2_N  PWROK        pwrok_b      VSS       VSS sg13_lv_nmos w=1.50u l=0.13u

* reset release delay
XRD1_P  release_1    pwrok_q      VDD       VDD sg13_lv_pmos w=0.30u l=0.50u $ sized for 0.3 to 0.5 ns from PWROK to CLAMP fall
XRD1_N  release_1    pwrok_q      VSS       VSS sg13_lv_nmos w=0.15u l=0.50u
XRD2_P  pwrok_late   release_1    VDD       VDD sg13_lv_pmos w=0.30u l=0.50u
XRD2_N  pwrok_late   release_1    VSS       VSS sg13_lv_nmos w=0.15u l=0.50u

* clamp request, NAND2
XCR_P1  clamp_int    pwrok_q      VDD       VDD sg13_lv_pmos w=0.60u l=0.13u
XCR_P2  clamp_int    pwrok_late   VDD       VDD sg13_lv_pmos w=0.60u l=0.13u
XCR_N1  clamp_int    pwrok_q      clamp_n   VSS sg13_lv_nmos w=0.60u l=0.13u
XCR_N2  clamp_n      pwrok_late   VSS       VSS sg13_lv_nmos w=0.60u l=0.13u

* CLAMP, ISO and READY drivers
XCL1_P  clamp_b      clamp_int    VDD       VDD sg13_lv_pmos w=1.00u l=0.13u
XCL1_N  clamp_b      clamp_int    VSS       VSS sg13_lv_nmos w=0.50u l=0.13u
XCL2_P  CLAMP        clamp_b      VDD       VDD sg13_lv_pmos w=4.00u l=0.13u
XCL2_N  CLAMP        clamp_b      VSS       VSS sg13_lv_nmos w=2.00u l=0.13u
XIS1_P  iso_b        clamp_int    VDD       VDD sg13_lv_pmos w=1.00u l=0.13u
XIS1_N  iso_b        clamp_int    VSS       VSS sg13_lv_nmos w=0.50u l=0.13u
XIS2_P  ISO          iso_b        VDD       VDD sg13_lv_pmos w=3.00u l=0.13u
XIS2_N  ISO          iso_b        VSS       VSS sg13_lv_nmos w=1.50u l=0.13u
XRY_P   READY        clamp_int    VDD       VDD sg13_lv_pmos w=1.50u l=0.13u
XRY_N   READY        clamp_int    VSS       VSS sg13_lv_nmos w=0.75u l=0.13u

.ends lvr_header
