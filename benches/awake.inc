* ----------------------------------------------------------------------------
* awake.inc    Awake start for the benches that do not wake the macro
* ----------------------------------------------------------------------------
* SLEEP is low from t = 0.  The operating point is solved with the PWROK
* latch set and the enables and window latches cleared, the state that a
* wake leaves, so the run starts with VDDP up and no access pending.
.ic v(xdut.xheader.pwrok_q)=1.08 v(xdut.xheader.pwrok_qb)=0
.ic v(xdut.re_l)=0 v(xdut.we_l)=0
.ic v(xdut.rden)=0 v(xdut.wpulse)=0 v(xdut.xtiming.preoff)=0
