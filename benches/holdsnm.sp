* holdsnm: hold static noise margin of the bitcell, DC butterfly
* ----------------------------------------------------------------------------
* holdsnm.sp    Butterfly curves of lvr_bitcell with its wordlines low
* ----------------------------------------------------------------------------
* Both curves of a butterfly come from the same cell, so that a mismatch
* sample is one cell: the first sweep forces Q and reads QB, and the second
* forces QB and reads Q.  XA sits on bitlines at their awake idle levels
* (WBL high, WBLB low, RBL precharged); by symmetry the opposite data on the
* write bitlines swaps the lobes.  XC sits on the levels of a gated
* periphery, every bitline low.  snm.py takes the side of the largest
* square in the smaller lobe.

VVDD   vdd     0 {vdd}
VSW    sweep   0 0
VHIGH  high    0 {vdd}
VLOW   low     0 0

* ============================================================================
* Cells
* ============================================================================
*      WBL   WBLB  WWL  RBL   RWL  VDD  VSS
XA     high  low   low  high  low  vdd  0    lvr_bitcell
XC     low   low   low  low   low  vdd  0    lvr_bitcell

* The sweep reaches a storage node through a resistor that is 1 mohm to
* force it and 1e15 ohm to let it go, which leaks about 1 fA.
RAQ    sweep   xa.q    1m
RAQB   sweep   xa.qb   1e15
RCQ    sweep   xc.q    1m
RCQB   sweep   xc.qb   1e15

* ============================================================================
* Sweeps
* ============================================================================
.dc VSW 0 {vdd} 1m
.control
set wr_singlescale
set wr_vecnames
run
alter RAQ  = 1e15
alter RAQB = 1m
alter RCQ  = 1e15
alter RCQB = 1m
run
let qb_of_q_awake  = dc1.v(xa.qb)
let q_of_qb_awake  = dc2.v(xa.q)
let qb_of_q_asleep = dc1.v(xc.qb)
let q_of_qb_asleep = dc2.v(xc.q)
wrdata butterfly.txt qb_of_q_awake q_of_qb_awake qb_of_q_asleep q_of_qb_asleep
.endc
.end
