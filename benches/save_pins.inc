* ----------------------------------------------------------------------------
* save_pins.inc    Pin waveforms for measure.py
* ----------------------------------------------------------------------------
.save v(clk) v(re) v(we) v(sleep) v(ready) v(xdut.lclk)
+ v(ra3) v(ra2) v(ra1) v(ra0) v(wa3) v(wa2) v(wa1) v(wa0)
+ v(wd15) v(wd14) v(wd13) v(wd12) v(wd11) v(wd10) v(wd9) v(wd8)
+ v(wd7) v(wd6) v(wd5) v(wd4) v(wd3) v(wd2) v(wd1) v(wd0)
+ v(rd15) v(rd14) v(rd13) v(rd12) v(rd11) v(rd10) v(rd9) v(rd8)
+ v(rd7) v(rd6) v(rd5) v(rd4) v(rd3) v(rd2) v(rd1) v(rd0)
+ v(xdut.so15) v(xdut.so14) v(xdut.so13) v(xdut.so12) v(xdut.so11) v(xdut.so10) v(xdut.so9) v(xdut.so8)
+ v(xdut.so7) v(xdut.so6) v(xdut.so5) v(xdut.so4) v(xdut.so3) v(xdut.so2) v(xdut.so1) v(xdut.so0)

.control
set wr_singlescale
set wr_vecnames
run
linearize
wrdata waves.txt v(clk) v(re) v(we) v(sleep) v(ready) v(xdut.lclk)
+ v(ra3) v(ra2) v(ra1) v(ra0) v(wa3) v(wa2) v(wa1) v(wa0)
+ v(wd15) v(wd14) v(wd13) v(wd12) v(wd11) v(wd10) v(wd9) v(wd8)
+ v(wd7) v(wd6) v(wd5) v(wd4) v(wd3) v(wd2) v(wd1) v(wd0)
+ v(rd15) v(rd14) v(rd13) v(rd12) v(rd11) v(rd10) v(rd9) v(rd8)
+ v(rd7) v(rd6) v(rd5) v(rd4) v(rd3) v(rd2) v(rd1) v(rd0)
+ v(xdut.so15) v(xdut.so14) v(xdut.so13) v(xdut.so12) v(xdut.so11) v(xdut.so10) v(xdut.so9) v(xdut.so8)
+ v(xdut.so7) v(xdut.so6) v(xdut.so5) v(xdut.so4) v(xdut.so3) v(xdut.so2) v(xdut.so1) v(xdut.so0)
.endc
