* holdsnm: hold static noise margin of the bitcell, DC butterfly
* ----------------------------------------------------------------------------
* holdsnm.sp    Butterfly curves of lvr_bitcell with its wordlines low
* ----------------------------------------------------------------------------
* Each curve is one cell with one storage node forced by the sweep: XA and
* XC give QB against Q, XB and XD give Q against QB.  XA and XB sit on
* bitlines at their awake idle levels (WBL high, WBLB low, RBL precharged);
* by symmetry the opposite data on the write bitlines swaps the lobes.  XC
* and XD sit on the levels of a gated periphery, every bitline low.
* snm.py takes the side of the largest square in the smaller lobe.

VVDD   vdd     0 {vdd}
VSW    sweep   0 0
VHIGH  high    0 {vdd}
VLOW   low     0 0

* ============================================================================
* Cells
* ============================================================================
*      WBL   WBLB  WWL  RBL   RWL  VDD  VSS
XA     high  low   low  high  low  vdd  0    lvr_bitcell
XB     high  low   low  high  low  vdd  0    lvr_bitcell
XC     low   low   low  low   low  vdd  0    lvr_bitcell
XD     low   low   low  low   low  vdd  0    lvr_bitcell

* Each forced node is tied to the sweep through a 0 V source, which also
* carries the node's own inverter current.
VFA    xa.q    sweep 0
VFB    xb.qb   sweep 0
VFC    xc.q    sweep 0
VFD    xd.qb   sweep 0

* ============================================================================
* Sweep
* ============================================================================
.dc VSW 0 {vdd} 1m
.control
set wr_singlescale
set wr_vecnames
run
wrdata butterfly.txt v(xa.qb) v(xb.q) v(xc.qb) v(xd.q)
.endc
.end
