writemargin: supply minus the write-wordline voltage at the flip point
* ----------------------------------------------------------------------------
* writemargin.sp    Write margin of one bitcell on its bitline
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
VDD    vdd    0    {vdd}
VSS    vss    0    0
VDATA  data   0    PWL(0 0 0.10n 0 0.15n {vdd})
VCLK   clk    0    PWL(0 0 0.50n 0 0.55n {vdd})

* The ramp is slow because the flip lags the wordline. At ss_cold this ramp
* reads 12 mV under a DC sweep of the same cell, and a 10 ns ramp 47 mV under.
.param tramp = 100n
VWWL   wwl    0    PWL(0 0 1n 0 {1n + tramp} {vdd})

* ----------------------------------------------------------------------------
* Data register and write driver
* ----------------------------------------------------------------------------
XREG   d      clk  data vdd vdd vss  sg13g2_dfrbpq_1
XDRV   d      wbl  wblb vdd vss      lvr_wrdrv

* ----------------------------------------------------------------------------
* Write bitlines, one segment per row
* ----------------------------------------------------------------------------
* Metal2 at 0.20 um over a 2.60 um row pitch gives 1.144 ohm and 0.52 fF a row.
.param rrow = 1.144
.param crow = 0.52f

XRT1   wbl    wbl1   Rparasitic R={rrow}
XRT2   wbl1   wbl2   Rparasitic R={rrow}
XRT3   wbl2   wbl3   Rparasitic R={rrow}
XRT4   wbl3   wbl4   Rparasitic R={rrow}
XRT5   wbl4   wbl5   Rparasitic R={rrow}
XRT6   wbl5   wbl6   Rparasitic R={rrow}
XRT7   wbl6   wbl7   Rparasitic R={rrow}
XRT8   wbl7   wbl8   Rparasitic R={rrow}
XRT9   wbl8   wbl9   Rparasitic R={rrow}
XRT10  wbl9   wbl10  Rparasitic R={rrow}
XRT11  wbl10  wbl11  Rparasitic R={rrow}
XRT12  wbl11  wbl12  Rparasitic R={rrow}
XRT13  wbl12  wbl13  Rparasitic R={rrow}
XRT14  wbl13  wbl14  Rparasitic R={rrow}
XRT15  wbl14  wbl15  Rparasitic R={rrow}
XRT16  wbl15  wbl16  Rparasitic R={rrow}
XRB1   wblb   wblb1  Rparasitic R={rrow}
XRB2   wblb1  wblb2  Rparasitic R={rrow}
XRB3   wblb2  wblb3  Rparasitic R={rrow}
XRB4   wblb3  wblb4  Rparasitic R={rrow}
XRB5   wblb4  wblb5  Rparasitic R={rrow}
XRB6   wblb5  wblb6  Rparasitic R={rrow}
XRB7   wblb6  wblb7  Rparasitic R={rrow}
XRB8   wblb7  wblb8  Rparasitic R={rrow}
XRB9   wblb8  wblb9  Rparasitic R={rrow}
XRB10  wblb9  wblb10 Rparasitic R={rrow}
XRB11  wblb10 wblb11 Rparasitic R={rrow}
XRB12  wblb11 wblb12 Rparasitic R={rrow}
XRB13  wblb12 wblb13 Rparasitic R={rrow}
XRB14  wblb13 wblb14 Rparasitic R={rrow}
XRB15  wblb14 wblb15 Rparasitic R={rrow}
XRB16  wblb15 wblb16 Rparasitic R={rrow}

XCT1   wbl1   vss  cparasitic c={crow}
XCT2   wbl2   vss  cparasitic c={crow}
XCT3   wbl3   vss  cparasitic c={crow}
XCT4   wbl4   vss  cparasitic c={crow}
XCT5   wbl5   vss  cparasitic c={crow}
XCT6   wbl6   vss  cparasitic c={crow}
XCT7   wbl7   vss  cparasitic c={crow}
XCT8   wbl8   vss  cparasitic c={crow}
XCT9   wbl9   vss  cparasitic c={crow}
XCT10  wbl10  vss  cparasitic c={crow}
XCT11  wbl11  vss  cparasitic c={crow}
XCT12  wbl12  vss  cparasitic c={crow}
XCT13  wbl13  vss  cparasitic c={crow}
XCT14  wbl14  vss  cparasitic c={crow}
XCT15  wbl15  vss  cparasitic c={crow}
XCT16  wbl16  vss  cparasitic c={crow}
XCB1   wblb1  vss  cparasitic c={crow}
XCB2   wblb2  vss  cparasitic c={crow}
XCB3   wblb3  vss  cparasitic c={crow}
XCB4   wblb4  vss  cparasitic c={crow}
XCB5   wblb5  vss  cparasitic c={crow}
XCB6   wblb6  vss  cparasitic c={crow}
XCB7   wblb7  vss  cparasitic c={crow}
XCB8   wblb8  vss  cparasitic c={crow}
XCB9   wblb9  vss  cparasitic c={crow}
XCB10  wblb10 vss  cparasitic c={crow}
XCB11  wblb11 vss  cparasitic c={crow}
XCB12  wblb12 vss  cparasitic c={crow}
XCB13  wblb13 vss  cparasitic c={crow}
XCB14  wblb14 vss  cparasitic c={crow}
XCB15  wblb15 vss  cparasitic c={crow}
XCB16  wblb16 vss  cparasitic c={crow}

* ----------------------------------------------------------------------------
* Unselected rows 0 to 14
* ----------------------------------------------------------------------------
XROW0  wbl1   wblb1  vss vdd vss vdd vss  lvr_bitcell
XROW1  wbl2   wblb2  vss vdd vss vdd vss  lvr_bitcell
XROW2  wbl3   wblb3  vss vdd vss vdd vss  lvr_bitcell
XROW3  wbl4   wblb4  vss vdd vss vdd vss  lvr_bitcell
XROW4  wbl5   wblb5  vss vdd vss vdd vss  lvr_bitcell
XROW5  wbl6   wblb6  vss vdd vss vdd vss  lvr_bitcell
XROW6  wbl7   wblb7  vss vdd vss vdd vss  lvr_bitcell
XROW7  wbl8   wblb8  vss vdd vss vdd vss  lvr_bitcell
XROW8  wbl9   wblb9  vss vdd vss vdd vss  lvr_bitcell
XROW9  wbl10  wblb10 vss vdd vss vdd vss  lvr_bitcell
XROW10 wbl11  wblb11 vss vdd vss vdd vss  lvr_bitcell
XROW11 wbl12  wblb12 vss vdd vss vdd vss  lvr_bitcell
XROW12 wbl13  wblb13 vss vdd vss vdd vss  lvr_bitcell
XROW13 wbl14  wblb14 vss vdd vss vdd vss  lvr_bitcell
XROW14 wbl15  wblb15 vss vdd vss vdd vss  lvr_bitcell

* ----------------------------------------------------------------------------
* Written cell, farthest row
* ----------------------------------------------------------------------------
XCELL  wbl16  wblb16 wwl vdd vss vdd vss  lvr_bitcell

* Every cell starts at 0 and the register writes a 1.
.ic v(xcell.q)=0      v(xcell.qb)={vdd}
.ic v(xrow0.q)=0      v(xrow0.qb)={vdd}   v(xrow1.q)=0   v(xrow1.qb)={vdd}
.ic v(xrow2.q)=0      v(xrow2.qb)={vdd}   v(xrow3.q)=0   v(xrow3.qb)={vdd}
.ic v(xrow4.q)=0      v(xrow4.qb)={vdd}   v(xrow5.q)=0   v(xrow5.qb)={vdd}
.ic v(xrow6.q)=0      v(xrow6.qb)={vdd}   v(xrow7.q)=0   v(xrow7.qb)={vdd}
.ic v(xrow8.q)=0      v(xrow8.qb)={vdd}   v(xrow9.q)=0   v(xrow9.qb)={vdd}
.ic v(xrow10.q)=0     v(xrow10.qb)={vdd}  v(xrow11.q)=0  v(xrow11.qb)={vdd}
.ic v(xrow12.q)=0     v(xrow12.qb)={vdd}  v(xrow13.q)=0  v(xrow13.qb)={vdd}
.ic v(xrow14.q)=0     v(xrow14.qb)={vdd}

* ----------------------------------------------------------------------------
* Flip point
* ----------------------------------------------------------------------------
.tran 0.1n {3n + tramp}
.save v(wwl) v(xcell.q) v(xcell.qb) v(flip) v(wlread)

* Markers for the measurement only. FLIP follows Q - QB and turns positive 1 ns
* after the ramp has ended, so a cell that never flips still gives a crossing.
* WLREAD follows the wordline during the ramp and climbs a supply above it
* afterwards, so a late or missing flip prints a negative margin.
BFLIP   flip    0  V = max(v(xcell.q) - v(xcell.qb), (time - (2n + tramp))*1e9)
BWLREAD wlread  0  V = v(wwl) + vdd*max(0, (time - (1n + tramp))*1e9)

.meas tran vflip     find v(wlread) when v(flip)=0 cross=1
.meas tran margin_mv param='(vdd - vflip)*1000'

.end
