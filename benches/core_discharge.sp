* core_discharge: row 15 read bitline discharge of lvr_core through the precharge row
* ----------------------------------------------------------------------------
* core_discharge.sp    Far-row read-bitline discharge of the core
* ----------------------------------------------------------------------------
* Typed out by benches/core_bench.py, not to be edited by hand.
*
* Row 15 holds Q = 1 in every column and rows 0 to 14 hold Q = 0, so
* every RBL discharges and no unselected read stack helps RBL15.  The replica
* cells need no preload, since their wiring writes Q = 0.  PRE_N rises
* at tpre and RWL15 at tread.  t_discharge_ns runs from RWL15 at the core's
* pin crossing VDD/2 to SO15 crossing VDD/2.

.param tedge = 50p
.param tpre  = 0.5n
.param tread = 0.7n

* ============================================================================
* Supplies and sources
* ============================================================================
VVDD   VDD    0 {vdd}
VVDDP  VDDP   0 {vdd}
VVDRV  VDRV   0 {vdd}
VLOW   s_low  0 0
VHIGH  s_high 0 {vdd}
VPRE   s_pre  0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd})
VREAD  s_read 0 pwl(0 0 {tread} 0 {tread+tedge} {vdd})

* ============================================================================
* Core
* ============================================================================
XCORE VDD VDDP 0 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14
+ RBL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14
+ WBLB15 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 RWL0 RWL1 RWL2
+ RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3
+ WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RRWL_SHORT RRWL_LONG RRBL
+ PRE_N lvr_core

* ============================================================================
* Input drivers
* ============================================================================
XBPRE_N        PRE_N        s_pre  VDRV 0 sg13g2_buf_2
XBRWL15        RWL15        s_read VDRV 0 sg13g2_buf_2
XBWBL0         WBL0         s_low  VDRV 0 sg13g2_buf_2
XBWBL1         WBL1         s_low  VDRV 0 sg13g2_buf_2
XBWBL2         WBL2         s_low  VDRV 0 sg13g2_buf_2
XBWBL3         WBL3         s_low  VDRV 0 sg13g2_buf_2
XBWBL4         WBL4         s_low  VDRV 0 sg13g2_buf_2
XBWBL5         WBL5         s_low  VDRV 0 sg13g2_buf_2
XBWBL6         WBL6         s_low  VDRV 0 sg13g2_buf_2
XBWBL7         WBL7         s_low  VDRV 0 sg13g2_buf_2
XBWBL8         WBL8         s_low  VDRV 0 sg13g2_buf_2
XBWBL9         WBL9         s_low  VDRV 0 sg13g2_buf_2
XBWBL10        WBL10        s_low  VDRV 0 sg13g2_buf_2
XBWBL11        WBL11        s_low  VDRV 0 sg13g2_buf_2
XBWBL12        WBL12        s_low  VDRV 0 sg13g2_buf_2
XBWBL13        WBL13        s_low  VDRV 0 sg13g2_buf_2
XBWBL14        WBL14        s_low  VDRV 0 sg13g2_buf_2
XBWBL15        WBL15        s_low  VDRV 0 sg13g2_buf_2
XBRWL0         RWL0         s_low  VDRV 0 sg13g2_buf_2
XBRWL1         RWL1         s_low  VDRV 0 sg13g2_buf_2
XBRWL2         RWL2         s_low  VDRV 0 sg13g2_buf_2
XBRWL3         RWL3         s_low  VDRV 0 sg13g2_buf_2
XBRWL4         RWL4         s_low  VDRV 0 sg13g2_buf_2
XBRWL5         RWL5         s_low  VDRV 0 sg13g2_buf_2
XBRWL6         RWL6         s_low  VDRV 0 sg13g2_buf_2
XBRWL7         RWL7         s_low  VDRV 0 sg13g2_buf_2
XBRWL8         RWL8         s_low  VDRV 0 sg13g2_buf_2
XBRWL9         RWL9         s_low  VDRV 0 sg13g2_buf_2
XBRWL10        RWL10        s_low  VDRV 0 sg13g2_buf_2
XBRWL11        RWL11        s_low  VDRV 0 sg13g2_buf_2
XBRWL12        RWL12        s_low  VDRV 0 sg13g2_buf_2
XBRWL13        RWL13        s_low  VDRV 0 sg13g2_buf_2
XBRWL14        RWL14        s_low  VDRV 0 sg13g2_buf_2
XBWWL0         WWL0         s_low  VDRV 0 sg13g2_buf_2
XBWWL1         WWL1         s_low  VDRV 0 sg13g2_buf_2
XBWWL2         WWL2         s_low  VDRV 0 sg13g2_buf_2
XBWWL3         WWL3         s_low  VDRV 0 sg13g2_buf_2
XBWWL4         WWL4         s_low  VDRV 0 sg13g2_buf_2
XBWWL5         WWL5         s_low  VDRV 0 sg13g2_buf_2
XBWWL6         WWL6         s_low  VDRV 0 sg13g2_buf_2
XBWWL7         WWL7         s_low  VDRV 0 sg13g2_buf_2
XBWWL8         WWL8         s_low  VDRV 0 sg13g2_buf_2
XBWWL9         WWL9         s_low  VDRV 0 sg13g2_buf_2
XBWWL10        WWL10        s_low  VDRV 0 sg13g2_buf_2
XBWWL11        WWL11        s_low  VDRV 0 sg13g2_buf_2
XBWWL12        WWL12        s_low  VDRV 0 sg13g2_buf_2
XBWWL13        WWL13        s_low  VDRV 0 sg13g2_buf_2
XBWWL14        WWL14        s_low  VDRV 0 sg13g2_buf_2
XBWWL15        WWL15        s_low  VDRV 0 sg13g2_buf_2
XBRRWL_SHORT   RRWL_SHORT   s_low  VDRV 0 sg13g2_buf_2
XBRRWL_LONG    RRWL_LONG    s_low  VDRV 0 sg13g2_buf_2
XBWBLB0        WBLB0        s_high VDRV 0 sg13g2_buf_2
XBWBLB1        WBLB1        s_high VDRV 0 sg13g2_buf_2
XBWBLB2        WBLB2        s_high VDRV 0 sg13g2_buf_2
XBWBLB3        WBLB3        s_high VDRV 0 sg13g2_buf_2
XBWBLB4        WBLB4        s_high VDRV 0 sg13g2_buf_2
XBWBLB5        WBLB5        s_high VDRV 0 sg13g2_buf_2
XBWBLB6        WBLB6        s_high VDRV 0 sg13g2_buf_2
XBWBLB7        WBLB7        s_high VDRV 0 sg13g2_buf_2
XBWBLB8        WBLB8        s_high VDRV 0 sg13g2_buf_2
XBWBLB9        WBLB9        s_high VDRV 0 sg13g2_buf_2
XBWBLB10       WBLB10       s_high VDRV 0 sg13g2_buf_2
XBWBLB11       WBLB11       s_high VDRV 0 sg13g2_buf_2
XBWBLB12       WBLB12       s_high VDRV 0 sg13g2_buf_2
XBWBLB13       WBLB13       s_high VDRV 0 sg13g2_buf_2
XBWBLB14       WBLB14       s_high VDRV 0 sg13g2_buf_2
XBWBLB15       WBLB15       s_high VDRV 0 sg13g2_buf_2

* ============================================================================
* Output loads
* ============================================================================
XLSO0          l_SO0        SO0          VDRV 0 sg13g2_buf_2
CLSO0          l_SO0        0 10f
XLSO1          l_SO1        SO1          VDRV 0 sg13g2_buf_2
CLSO1          l_SO1        0 10f
XLSO2          l_SO2        SO2          VDRV 0 sg13g2_buf_2
CLSO2          l_SO2        0 10f
XLSO3          l_SO3        SO3          VDRV 0 sg13g2_buf_2
CLSO3          l_SO3        0 10f
XLSO4          l_SO4        SO4          VDRV 0 sg13g2_buf_2
CLSO4          l_SO4        0 10f
XLSO5          l_SO5        SO5          VDRV 0 sg13g2_buf_2
CLSO5          l_SO5        0 10f
XLSO6          l_SO6        SO6          VDRV 0 sg13g2_buf_2
CLSO6          l_SO6        0 10f
XLSO7          l_SO7        SO7          VDRV 0 sg13g2_buf_2
CLSO7          l_SO7        0 10f
XLSO8          l_SO8        SO8          VDRV 0 sg13g2_buf_2
CLSO8          l_SO8        0 10f
XLSO9          l_SO9        SO9          VDRV 0 sg13g2_buf_2
CLSO9          l_SO9        0 10f
XLSO10         l_SO10       SO10         VDRV 0 sg13g2_buf_2
CLSO10         l_SO10       0 10f
XLSO11         l_SO11       SO11         VDRV 0 sg13g2_buf_2
CLSO11         l_SO11       0 10f
XLSO12         l_SO12       SO12         VDRV 0 sg13g2_buf_2
CLSO12         l_SO12       0 10f
XLSO13         l_SO13       SO13         VDRV 0 sg13g2_buf_2
CLSO13         l_SO13       0 10f
XLSO14         l_SO14       SO14         VDRV 0 sg13g2_buf_2
CLSO14         l_SO14       0 10f
XLSO15         l_SO15       SO15         VDRV 0 sg13g2_buf_2
CLSO15         l_SO15       0 10f
XLRRBL         l_RRBL       RRBL         VDRV 0 sg13g2_buf_2
CLRRBL         l_RRBL       0 10f

* ============================================================================
* Stored data
* ============================================================================
.ic v(xcore.xcell_r0_c0.q)=0 v(xcore.xcell_r0_c0.qb)={vdd}
.ic v(xcore.xcell_r0_c1.q)=0 v(xcore.xcell_r0_c1.qb)={vdd}
.ic v(xcore.xcell_r0_c2.q)=0 v(xcore.xcell_r0_c2.qb)={vdd}
.ic v(xcore.xcell_r0_c3.q)=0 v(xcore.xcell_r0_c3.qb)={vdd}
.ic v(xcore.xcell_r0_c4.q)=0 v(xcore.xcell_r0_c4.qb)={vdd}
.ic v(xcore.xcell_r0_c5.q)=0 v(xcore.xcell_r0_c5.qb)={vdd}
.ic v(xcore.xcell_r0_c6.q)=0 v(xcore.xcell_r0_c6.qb)={vdd}
.ic v(xcore.xcell_r0_c7.q)=0 v(xcore.xcell_r0_c7.qb)={vdd}
.ic v(xcore.xcell_r0_c8.q)=0 v(xcore.xcell_r0_c8.qb)={vdd}
.ic v(xcore.xcell_r0_c9.q)=0 v(xcore.xcell_r0_c9.qb)={vdd}
.ic v(xcore.xcell_r0_c10.q)=0 v(xcore.xcell_r0_c10.qb)={vdd}
.ic v(xcore.xcell_r0_c11.q)=0 v(xcore.xcell_r0_c11.qb)={vdd}
.ic v(xcore.xcell_r0_c12.q)=0 v(xcore.xcell_r0_c12.qb)={vdd}
.ic v(xcore.xcell_r0_c13.q)=0 v(xcore.xcell_r0_c13.qb)={vdd}
.ic v(xcore.xcell_r0_c14.q)=0 v(xcore.xcell_r0_c14.qb)={vdd}
.ic v(xcore.xcell_r0_c15.q)=0 v(xcore.xcell_r0_c15.qb)={vdd}
.ic v(xcore.xcell_r1_c0.q)=0 v(xcore.xcell_r1_c0.qb)={vdd}
.ic v(xcore.xcell_r1_c1.q)=0 v(xcore.xcell_r1_c1.qb)={vdd}
.ic v(xcore.xcell_r1_c2.q)=0 v(xcore.xcell_r1_c2.qb)={vdd}
.ic v(xcore.xcell_r1_c3.q)=0 v(xcore.xcell_r1_c3.qb)={vdd}
.ic v(xcore.xcell_r1_c4.q)=0 v(xcore.xcell_r1_c4.qb)={vdd}
.ic v(xcore.xcell_r1_c5.q)=0 v(xcore.xcell_r1_c5.qb)={vdd}
.ic v(xcore.xcell_r1_c6.q)=0 v(xcore.xcell_r1_c6.qb)={vdd}
.ic v(xcore.xcell_r1_c7.q)=0 v(xcore.xcell_r1_c7.qb)={vdd}
.ic v(xcore.xcell_r1_c8.q)=0 v(xcore.xcell_r1_c8.qb)={vdd}
.ic v(xcore.xcell_r1_c9.q)=0 v(xcore.xcell_r1_c9.qb)={vdd}
.ic v(xcore.xcell_r1_c10.q)=0 v(xcore.xcell_r1_c10.qb)={vdd}
.ic v(xcore.xcell_r1_c11.q)=0 v(xcore.xcell_r1_c11.qb)={vdd}
.ic v(xcore.xcell_r1_c12.q)=0 v(xcore.xcell_r1_c12.qb)={vdd}
.ic v(xcore.xcell_r1_c13.q)=0 v(xcore.xcell_r1_c13.qb)={vdd}
.ic v(xcore.xcell_r1_c14.q)=0 v(xcore.xcell_r1_c14.qb)={vdd}
.ic v(xcore.xcell_r1_c15.q)=0 v(xcore.xcell_r1_c15.qb)={vdd}
.ic v(xcore.xcell_r2_c0.q)=0 v(xcore.xcell_r2_c0.qb)={vdd}
.ic v(xcore.xcell_r2_c1.q)=0 v(xcore.xcell_r2_c1.qb)={vdd}
.ic v(xcore.xcell_r2_c2.q)=0 v(xcore.xcell_r2_c2.qb)={vdd}
.ic v(xcore.xcell_r2_c3.q)=0 v(xcore.xcell_r2_c3.qb)={vdd}
.ic v(xcore.xcell_r2_c4.q)=0 v(xcore.xcell_r2_c4.qb)={vdd}
.ic v(xcore.xcell_r2_c5.q)=0 v(xcore.xcell_r2_c5.qb)={vdd}
.ic v(xcore.xcell_r2_c6.q)=0 v(xcore.xcell_r2_c6.qb)={vdd}
.ic v(xcore.xcell_r2_c7.q)=0 v(xcore.xcell_r2_c7.qb)={vdd}
.ic v(xcore.xcell_r2_c8.q)=0 v(xcore.xcell_r2_c8.qb)={vdd}
.ic v(xcore.xcell_r2_c9.q)=0 v(xcore.xcell_r2_c9.qb)={vdd}
.ic v(xcore.xcell_r2_c10.q)=0 v(xcore.xcell_r2_c10.qb)={vdd}
.ic v(xcore.xcell_r2_c11.q)=0 v(xcore.xcell_r2_c11.qb)={vdd}
.ic v(xcore.xcell_r2_c12.q)=0 v(xcore.xcell_r2_c12.qb)={vdd}
.ic v(xcore.xcell_r2_c13.q)=0 v(xcore.xcell_r2_c13.qb)={vdd}
.ic v(xcore.xcell_r2_c14.q)=0 v(xcore.xcell_r2_c14.qb)={vdd}
.ic v(xcore.xcell_r2_c15.q)=0 v(xcore.xcell_r2_c15.qb)={vdd}
.ic v(xcore.xcell_r3_c0.q)=0 v(xcore.xcell_r3_c0.qb)={vdd}
.ic v(xcore.xcell_r3_c1.q)=0 v(xcore.xcell_r3_c1.qb)={vdd}
.ic v(xcore.xcell_r3_c2.q)=0 v(xcore.xcell_r3_c2.qb)={vdd}
.ic v(xcore.xcell_r3_c3.q)=0 v(xcore.xcell_r3_c3.qb)={vdd}
.ic v(xcore.xcell_r3_c4.q)=0 v(xcore.xcell_r3_c4.qb)={vdd}
.ic v(xcore.xcell_r3_c5.q)=0 v(xcore.xcell_r3_c5.qb)={vdd}
.ic v(xcore.xcell_r3_c6.q)=0 v(xcore.xcell_r3_c6.qb)={vdd}
.ic v(xcore.xcell_r3_c7.q)=0 v(xcore.xcell_r3_c7.qb)={vdd}
.ic v(xcore.xcell_r3_c8.q)=0 v(xcore.xcell_r3_c8.qb)={vdd}
.ic v(xcore.xcell_r3_c9.q)=0 v(xcore.xcell_r3_c9.qb)={vdd}
.ic v(xcore.xcell_r3_c10.q)=0 v(xcore.xcell_r3_c10.qb)={vdd}
.ic v(xcore.xcell_r3_c11.q)=0 v(xcore.xcell_r3_c11.qb)={vdd}
.ic v(xcore.xcell_r3_c12.q)=0 v(xcore.xcell_r3_c12.qb)={vdd}
.ic v(xcore.xcell_r3_c13.q)=0 v(xcore.xcell_r3_c13.qb)={vdd}
.ic v(xcore.xcell_r3_c14.q)=0 v(xcore.xcell_r3_c14.qb)={vdd}
.ic v(xcore.xcell_r3_c15.q)=0 v(xcore.xcell_r3_c15.qb)={vdd}
.ic v(xcore.xcell_r4_c0.q)=0 v(xcore.xcell_r4_c0.qb)={vdd}
.ic v(xcore.xcell_r4_c1.q)=0 v(xcore.xcell_r4_c1.qb)={vdd}
.ic v(xcore.xcell_r4_c2.q)=0 v(xcore.xcell_r4_c2.qb)={vdd}
.ic v(xcore.xcell_r4_c3.q)=0 v(xcore.xcell_r4_c3.qb)={vdd}
.ic v(xcore.xcell_r4_c4.q)=0 v(xcore.xcell_r4_c4.qb)={vdd}
.ic v(xcore.xcell_r4_c5.q)=0 v(xcore.xcell_r4_c5.qb)={vdd}
.ic v(xcore.xcell_r4_c6.q)=0 v(xcore.xcell_r4_c6.qb)={vdd}
.ic v(xcore.xcell_r4_c7.q)=0 v(xcore.xcell_r4_c7.qb)={vdd}
.ic v(xcore.xcell_r4_c8.q)=0 v(xcore.xcell_r4_c8.qb)={vdd}
.ic v(xcore.xcell_r4_c9.q)=0 v(xcore.xcell_r4_c9.qb)={vdd}
.ic v(xcore.xcell_r4_c10.q)=0 v(xcore.xcell_r4_c10.qb)={vdd}
.ic v(xcore.xcell_r4_c11.q)=0 v(xcore.xcell_r4_c11.qb)={vdd}
.ic v(xcore.xcell_r4_c12.q)=0 v(xcore.xcell_r4_c12.qb)={vdd}
.ic v(xcore.xcell_r4_c13.q)=0 v(xcore.xcell_r4_c13.qb)={vdd}
.ic v(xcore.xcell_r4_c14.q)=0 v(xcore.xcell_r4_c14.qb)={vdd}
.ic v(xcore.xcell_r4_c15.q)=0 v(xcore.xcell_r4_c15.qb)={vdd}
.ic v(xcore.xcell_r5_c0.q)=0 v(xcore.xcell_r5_c0.qb)={vdd}
.ic v(xcore.xcell_r5_c1.q)=0 v(xcore.xcell_r5_c1.qb)={vdd}
.ic v(xcore.xcell_r5_c2.q)=0 v(xcore.xcell_r5_c2.qb)={vdd}
.ic v(xcore.xcell_r5_c3.q)=0 v(xcore.xcell_r5_c3.qb)={vdd}
.ic v(xcore.xcell_r5_c4.q)=0 v(xcore.xcell_r5_c4.qb)={vdd}
.ic v(xcore.xcell_r5_c5.q)=0 v(xcore.xcell_r5_c5.qb)={vdd}
.ic v(xcore.xcell_r5_c6.q)=0 v(xcore.xcell_r5_c6.qb)={vdd}
.ic v(xcore.xcell_r5_c7.q)=0 v(xcore.xcell_r5_c7.qb)={vdd}
.ic v(xcore.xcell_r5_c8.q)=0 v(xcore.xcell_r5_c8.qb)={vdd}
.ic v(xcore.xcell_r5_c9.q)=0 v(xcore.xcell_r5_c9.qb)={vdd}
.ic v(xcore.xcell_r5_c10.q)=0 v(xcore.xcell_r5_c10.qb)={vdd}
.ic v(xcore.xcell_r5_c11.q)=0 v(xcore.xcell_r5_c11.qb)={vdd}
.ic v(xcore.xcell_r5_c12.q)=0 v(xcore.xcell_r5_c12.qb)={vdd}
.ic v(xcore.xcell_r5_c13.q)=0 v(xcore.xcell_r5_c13.qb)={vdd}
.ic v(xcore.xcell_r5_c14.q)=0 v(xcore.xcell_r5_c14.qb)={vdd}
.ic v(xcore.xcell_r5_c15.q)=0 v(xcore.xcell_r5_c15.qb)={vdd}
.ic v(xcore.xcell_r6_c0.q)=0 v(xcore.xcell_r6_c0.qb)={vdd}
.ic v(xcore.xcell_r6_c1.q)=0 v(xcore.xcell_r6_c1.qb)={vdd}
.ic v(xcore.xcell_r6_c2.q)=0 v(xcore.xcell_r6_c2.qb)={vdd}
.ic v(xcore.xcell_r6_c3.q)=0 v(xcore.xcell_r6_c3.qb)={vdd}
.ic v(xcore.xcell_r6_c4.q)=0 v(xcore.xcell_r6_c4.qb)={vdd}
.ic v(xcore.xcell_r6_c5.q)=0 v(xcore.xcell_r6_c5.qb)={vdd}
.ic v(xcore.xcell_r6_c6.q)=0 v(xcore.xcell_r6_c6.qb)={vdd}
.ic v(xcore.xcell_r6_c7.q)=0 v(xcore.xcell_r6_c7.qb)={vdd}
.ic v(xcore.xcell_r6_c8.q)=0 v(xcore.xcell_r6_c8.qb)={vdd}
.ic v(xcore.xcell_r6_c9.q)=0 v(xcore.xcell_r6_c9.qb)={vdd}
.ic v(xcore.xcell_r6_c10.q)=0 v(xcore.xcell_r6_c10.qb)={vdd}
.ic v(xcore.xcell_r6_c11.q)=0 v(xcore.xcell_r6_c11.qb)={vdd}
.ic v(xcore.xcell_r6_c12.q)=0 v(xcore.xcell_r6_c12.qb)={vdd}
.ic v(xcore.xcell_r6_c13.q)=0 v(xcore.xcell_r6_c13.qb)={vdd}
.ic v(xcore.xcell_r6_c14.q)=0 v(xcore.xcell_r6_c14.qb)={vdd}
.ic v(xcore.xcell_r6_c15.q)=0 v(xcore.xcell_r6_c15.qb)={vdd}
.ic v(xcore.xcell_r7_c0.q)=0 v(xcore.xcell_r7_c0.qb)={vdd}
.ic v(xcore.xcell_r7_c1.q)=0 v(xcore.xcell_r7_c1.qb)={vdd}
.ic v(xcore.xcell_r7_c2.q)=0 v(xcore.xcell_r7_c2.qb)={vdd}
.ic v(xcore.xcell_r7_c3.q)=0 v(xcore.xcell_r7_c3.qb)={vdd}
.ic v(xcore.xcell_r7_c4.q)=0 v(xcore.xcell_r7_c4.qb)={vdd}
.ic v(xcore.xcell_r7_c5.q)=0 v(xcore.xcell_r7_c5.qb)={vdd}
.ic v(xcore.xcell_r7_c6.q)=0 v(xcore.xcell_r7_c6.qb)={vdd}
.ic v(xcore.xcell_r7_c7.q)=0 v(xcore.xcell_r7_c7.qb)={vdd}
.ic v(xcore.xcell_r7_c8.q)=0 v(xcore.xcell_r7_c8.qb)={vdd}
.ic v(xcore.xcell_r7_c9.q)=0 v(xcore.xcell_r7_c9.qb)={vdd}
.ic v(xcore.xcell_r7_c10.q)=0 v(xcore.xcell_r7_c10.qb)={vdd}
.ic v(xcore.xcell_r7_c11.q)=0 v(xcore.xcell_r7_c11.qb)={vdd}
.ic v(xcore.xcell_r7_c12.q)=0 v(xcore.xcell_r7_c12.qb)={vdd}
.ic v(xcore.xcell_r7_c13.q)=0 v(xcore.xcell_r7_c13.qb)={vdd}
.ic v(xcore.xcell_r7_c14.q)=0 v(xcore.xcell_r7_c14.qb)={vdd}
.ic v(xcore.xcell_r7_c15.q)=0 v(xcore.xcell_r7_c15.qb)={vdd}
.ic v(xcore.xcell_r8_c0.q)=0 v(xcore.xcell_r8_c0.qb)={vdd}
.ic v(xcore.xcell_r8_c1.q)=0 v(xcore.xcell_r8_c1.qb)={vdd}
.ic v(xcore.xcell_r8_c2.q)=0 v(xcore.xcell_r8_c2.qb)={vdd}
.ic v(xcore.xcell_r8_c3.q)=0 v(xcore.xcell_r8_c3.qb)={vdd}
.ic v(xcore.xcell_r8_c4.q)=0 v(xcore.xcell_r8_c4.qb)={vdd}
.ic v(xcore.xcell_r8_c5.q)=0 v(xcore.xcell_r8_c5.qb)={vdd}
.ic v(xcore.xcell_r8_c6.q)=0 v(xcore.xcell_r8_c6.qb)={vdd}
.ic v(xcore.xcell_r8_c7.q)=0 v(xcore.xcell_r8_c7.qb)={vdd}
.ic v(xcore.xcell_r8_c8.q)=0 v(xcore.xcell_r8_c8.qb)={vdd}
.ic v(xcore.xcell_r8_c9.q)=0 v(xcore.xcell_r8_c9.qb)={vdd}
.ic v(xcore.xcell_r8_c10.q)=0 v(xcore.xcell_r8_c10.qb)={vdd}
.ic v(xcore.xcell_r8_c11.q)=0 v(xcore.xcell_r8_c11.qb)={vdd}
.ic v(xcore.xcell_r8_c12.q)=0 v(xcore.xcell_r8_c12.qb)={vdd}
.ic v(xcore.xcell_r8_c13.q)=0 v(xcore.xcell_r8_c13.qb)={vdd}
.ic v(xcore.xcell_r8_c14.q)=0 v(xcore.xcell_r8_c14.qb)={vdd}
.ic v(xcore.xcell_r8_c15.q)=0 v(xcore.xcell_r8_c15.qb)={vdd}
.ic v(xcore.xcell_r9_c0.q)=0 v(xcore.xcell_r9_c0.qb)={vdd}
.ic v(xcore.xcell_r9_c1.q)=0 v(xcore.xcell_r9_c1.qb)={vdd}
.ic v(xcore.xcell_r9_c2.q)=0 v(xcore.xcell_r9_c2.qb)={vdd}
.ic v(xcore.xcell_r9_c3.q)=0 v(xcore.xcell_r9_c3.qb)={vdd}
.ic v(xcore.xcell_r9_c4.q)=0 v(xcore.xcell_r9_c4.qb)={vdd}
.ic v(xcore.xcell_r9_c5.q)=0 v(xcore.xcell_r9_c5.qb)={vdd}
.ic v(xcore.xcell_r9_c6.q)=0 v(xcore.xcell_r9_c6.qb)={vdd}
.ic v(xcore.xcell_r9_c7.q)=0 v(xcore.xcell_r9_c7.qb)={vdd}
.ic v(xcore.xcell_r9_c8.q)=0 v(xcore.xcell_r9_c8.qb)={vdd}
.ic v(xcore.xcell_r9_c9.q)=0 v(xcore.xcell_r9_c9.qb)={vdd}
.ic v(xcore.xcell_r9_c10.q)=0 v(xcore.xcell_r9_c10.qb)={vdd}
.ic v(xcore.xcell_r9_c11.q)=0 v(xcore.xcell_r9_c11.qb)={vdd}
.ic v(xcore.xcell_r9_c12.q)=0 v(xcore.xcell_r9_c12.qb)={vdd}
.ic v(xcore.xcell_r9_c13.q)=0 v(xcore.xcell_r9_c13.qb)={vdd}
.ic v(xcore.xcell_r9_c14.q)=0 v(xcore.xcell_r9_c14.qb)={vdd}
.ic v(xcore.xcell_r9_c15.q)=0 v(xcore.xcell_r9_c15.qb)={vdd}
.ic v(xcore.xcell_r10_c0.q)=0 v(xcore.xcell_r10_c0.qb)={vdd}
.ic v(xcore.xcell_r10_c1.q)=0 v(xcore.xcell_r10_c1.qb)={vdd}
.ic v(xcore.xcell_r10_c2.q)=0 v(xcore.xcell_r10_c2.qb)={vdd}
.ic v(xcore.xcell_r10_c3.q)=0 v(xcore.xcell_r10_c3.qb)={vdd}
.ic v(xcore.xcell_r10_c4.q)=0 v(xcore.xcell_r10_c4.qb)={vdd}
.ic v(xcore.xcell_r10_c5.q)=0 v(xcore.xcell_r10_c5.qb)={vdd}
.ic v(xcore.xcell_r10_c6.q)=0 v(xcore.xcell_r10_c6.qb)={vdd}
.ic v(xcore.xcell_r10_c7.q)=0 v(xcore.xcell_r10_c7.qb)={vdd}
.ic v(xcore.xcell_r10_c8.q)=0 v(xcore.xcell_r10_c8.qb)={vdd}
.ic v(xcore.xcell_r10_c9.q)=0 v(xcore.xcell_r10_c9.qb)={vdd}
.ic v(xcore.xcell_r10_c10.q)=0 v(xcore.xcell_r10_c10.qb)={vdd}
.ic v(xcore.xcell_r10_c11.q)=0 v(xcore.xcell_r10_c11.qb)={vdd}
.ic v(xcore.xcell_r10_c12.q)=0 v(xcore.xcell_r10_c12.qb)={vdd}
.ic v(xcore.xcell_r10_c13.q)=0 v(xcore.xcell_r10_c13.qb)={vdd}
.ic v(xcore.xcell_r10_c14.q)=0 v(xcore.xcell_r10_c14.qb)={vdd}
.ic v(xcore.xcell_r10_c15.q)=0 v(xcore.xcell_r10_c15.qb)={vdd}
.ic v(xcore.xcell_r11_c0.q)=0 v(xcore.xcell_r11_c0.qb)={vdd}
.ic v(xcore.xcell_r11_c1.q)=0 v(xcore.xcell_r11_c1.qb)={vdd}
.ic v(xcore.xcell_r11_c2.q)=0 v(xcore.xcell_r11_c2.qb)={vdd}
.ic v(xcore.xcell_r11_c3.q)=0 v(xcore.xcell_r11_c3.qb)={vdd}
.ic v(xcore.xcell_r11_c4.q)=0 v(xcore.xcell_r11_c4.qb)={vdd}
.ic v(xcore.xcell_r11_c5.q)=0 v(xcore.xcell_r11_c5.qb)={vdd}
.ic v(xcore.xcell_r11_c6.q)=0 v(xcore.xcell_r11_c6.qb)={vdd}
.ic v(xcore.xcell_r11_c7.q)=0 v(xcore.xcell_r11_c7.qb)={vdd}
.ic v(xcore.xcell_r11_c8.q)=0 v(xcore.xcell_r11_c8.qb)={vdd}
.ic v(xcore.xcell_r11_c9.q)=0 v(xcore.xcell_r11_c9.qb)={vdd}
.ic v(xcore.xcell_r11_c10.q)=0 v(xcore.xcell_r11_c10.qb)={vdd}
.ic v(xcore.xcell_r11_c11.q)=0 v(xcore.xcell_r11_c11.qb)={vdd}
.ic v(xcore.xcell_r11_c12.q)=0 v(xcore.xcell_r11_c12.qb)={vdd}
.ic v(xcore.xcell_r11_c13.q)=0 v(xcore.xcell_r11_c13.qb)={vdd}
.ic v(xcore.xcell_r11_c14.q)=0 v(xcore.xcell_r11_c14.qb)={vdd}
.ic v(xcore.xcell_r11_c15.q)=0 v(xcore.xcell_r11_c15.qb)={vdd}
.ic v(xcore.xcell_r12_c0.q)=0 v(xcore.xcell_r12_c0.qb)={vdd}
.ic v(xcore.xcell_r12_c1.q)=0 v(xcore.xcell_r12_c1.qb)={vdd}
.ic v(xcore.xcell_r12_c2.q)=0 v(xcore.xcell_r12_c2.qb)={vdd}
.ic v(xcore.xcell_r12_c3.q)=0 v(xcore.xcell_r12_c3.qb)={vdd}
.ic v(xcore.xcell_r12_c4.q)=0 v(xcore.xcell_r12_c4.qb)={vdd}
.ic v(xcore.xcell_r12_c5.q)=0 v(xcore.xcell_r12_c5.qb)={vdd}
.ic v(xcore.xcell_r12_c6.q)=0 v(xcore.xcell_r12_c6.qb)={vdd}
.ic v(xcore.xcell_r12_c7.q)=0 v(xcore.xcell_r12_c7.qb)={vdd}
.ic v(xcore.xcell_r12_c8.q)=0 v(xcore.xcell_r12_c8.qb)={vdd}
.ic v(xcore.xcell_r12_c9.q)=0 v(xcore.xcell_r12_c9.qb)={vdd}
.ic v(xcore.xcell_r12_c10.q)=0 v(xcore.xcell_r12_c10.qb)={vdd}
.ic v(xcore.xcell_r12_c11.q)=0 v(xcore.xcell_r12_c11.qb)={vdd}
.ic v(xcore.xcell_r12_c12.q)=0 v(xcore.xcell_r12_c12.qb)={vdd}
.ic v(xcore.xcell_r12_c13.q)=0 v(xcore.xcell_r12_c13.qb)={vdd}
.ic v(xcore.xcell_r12_c14.q)=0 v(xcore.xcell_r12_c14.qb)={vdd}
.ic v(xcore.xcell_r12_c15.q)=0 v(xcore.xcell_r12_c15.qb)={vdd}
.ic v(xcore.xcell_r13_c0.q)=0 v(xcore.xcell_r13_c0.qb)={vdd}
.ic v(xcore.xcell_r13_c1.q)=0 v(xcore.xcell_r13_c1.qb)={vdd}
.ic v(xcore.xcell_r13_c2.q)=0 v(xcore.xcell_r13_c2.qb)={vdd}
.ic v(xcore.xcell_r13_c3.q)=0 v(xcore.xcell_r13_c3.qb)={vdd}
.ic v(xcore.xcell_r13_c4.q)=0 v(xcore.xcell_r13_c4.qb)={vdd}
.ic v(xcore.xcell_r13_c5.q)=0 v(xcore.xcell_r13_c5.qb)={vdd}
.ic v(xcore.xcell_r13_c6.q)=0 v(xcore.xcell_r13_c6.qb)={vdd}
.ic v(xcore.xcell_r13_c7.q)=0 v(xcore.xcell_r13_c7.qb)={vdd}
.ic v(xcore.xcell_r13_c8.q)=0 v(xcore.xcell_r13_c8.qb)={vdd}
.ic v(xcore.xcell_r13_c9.q)=0 v(xcore.xcell_r13_c9.qb)={vdd}
.ic v(xcore.xcell_r13_c10.q)=0 v(xcore.xcell_r13_c10.qb)={vdd}
.ic v(xcore.xcell_r13_c11.q)=0 v(xcore.xcell_r13_c11.qb)={vdd}
.ic v(xcore.xcell_r13_c12.q)=0 v(xcore.xcell_r13_c12.qb)={vdd}
.ic v(xcore.xcell_r13_c13.q)=0 v(xcore.xcell_r13_c13.qb)={vdd}
.ic v(xcore.xcell_r13_c14.q)=0 v(xcore.xcell_r13_c14.qb)={vdd}
.ic v(xcore.xcell_r13_c15.q)=0 v(xcore.xcell_r13_c15.qb)={vdd}
.ic v(xcore.xcell_r14_c0.q)=0 v(xcore.xcell_r14_c0.qb)={vdd}
.ic v(xcore.xcell_r14_c1.q)=0 v(xcore.xcell_r14_c1.qb)={vdd}
.ic v(xcore.xcell_r14_c2.q)=0 v(xcore.xcell_r14_c2.qb)={vdd}
.ic v(xcore.xcell_r14_c3.q)=0 v(xcore.xcell_r14_c3.qb)={vdd}
.ic v(xcore.xcell_r14_c4.q)=0 v(xcore.xcell_r14_c4.qb)={vdd}
.ic v(xcore.xcell_r14_c5.q)=0 v(xcore.xcell_r14_c5.qb)={vdd}
.ic v(xcore.xcell_r14_c6.q)=0 v(xcore.xcell_r14_c6.qb)={vdd}
.ic v(xcore.xcell_r14_c7.q)=0 v(xcore.xcell_r14_c7.qb)={vdd}
.ic v(xcore.xcell_r14_c8.q)=0 v(xcore.xcell_r14_c8.qb)={vdd}
.ic v(xcore.xcell_r14_c9.q)=0 v(xcore.xcell_r14_c9.qb)={vdd}
.ic v(xcore.xcell_r14_c10.q)=0 v(xcore.xcell_r14_c10.qb)={vdd}
.ic v(xcore.xcell_r14_c11.q)=0 v(xcore.xcell_r14_c11.qb)={vdd}
.ic v(xcore.xcell_r14_c12.q)=0 v(xcore.xcell_r14_c12.qb)={vdd}
.ic v(xcore.xcell_r14_c13.q)=0 v(xcore.xcell_r14_c13.qb)={vdd}
.ic v(xcore.xcell_r14_c14.q)=0 v(xcore.xcell_r14_c14.qb)={vdd}
.ic v(xcore.xcell_r14_c15.q)=0 v(xcore.xcell_r14_c15.qb)={vdd}
.ic v(xcore.xcell_r15_c0.q)={vdd} v(xcore.xcell_r15_c0.qb)=0
.ic v(xcore.xcell_r15_c1.q)={vdd} v(xcore.xcell_r15_c1.qb)=0
.ic v(xcore.xcell_r15_c2.q)={vdd} v(xcore.xcell_r15_c2.qb)=0
.ic v(xcore.xcell_r15_c3.q)={vdd} v(xcore.xcell_r15_c3.qb)=0
.ic v(xcore.xcell_r15_c4.q)={vdd} v(xcore.xcell_r15_c4.qb)=0
.ic v(xcore.xcell_r15_c5.q)={vdd} v(xcore.xcell_r15_c5.qb)=0
.ic v(xcore.xcell_r15_c6.q)={vdd} v(xcore.xcell_r15_c6.qb)=0
.ic v(xcore.xcell_r15_c7.q)={vdd} v(xcore.xcell_r15_c7.qb)=0
.ic v(xcore.xcell_r15_c8.q)={vdd} v(xcore.xcell_r15_c8.qb)=0
.ic v(xcore.xcell_r15_c9.q)={vdd} v(xcore.xcell_r15_c9.qb)=0
.ic v(xcore.xcell_r15_c10.q)={vdd} v(xcore.xcell_r15_c10.qb)=0
.ic v(xcore.xcell_r15_c11.q)={vdd} v(xcore.xcell_r15_c11.qb)=0
.ic v(xcore.xcell_r15_c12.q)={vdd} v(xcore.xcell_r15_c12.qb)=0
.ic v(xcore.xcell_r15_c13.q)={vdd} v(xcore.xcell_r15_c13.qb)=0
.ic v(xcore.xcell_r15_c14.q)={vdd} v(xcore.xcell_r15_c14.qb)=0
.ic v(xcore.xcell_r15_c15.q)={vdd} v(xcore.xcell_r15_c15.qb)=0

* ============================================================================
* Run and figure
* ============================================================================
.tran 5p {tread+2.5n}
.save v(RWL15) v(SO15) v(RBL15) v(RRBL) v(PRE_N)
.csparam half = {vdd/2}
.control
run
meas tran t_rwl when v(RWL15)=$&half rise=1
meas tran t_so when v(SO15)=$&half rise=1
meas tran rbl_at_so_v find v(RBL15) at=$&t_so
let t_discharge_ns = (t_so - t_rwl)*1e9
print t_discharge_ns rbl_at_so_v
.endc
.end
