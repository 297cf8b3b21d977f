* ----------------------------------------------------------------------------
* macro_pins.inc    Macro instance with pin drivers and loads
* ----------------------------------------------------------------------------
* Every input is driven from its source node s_<pin> through a kit buffer on
* the bench supply and a zero-volt source VP<PIN>, whose current is the
* current into the pin.  Every output is loaded by a kit buffer and 10 fF.
* The bench supply VDRV is kept apart from VDD so that the macro's own
* current is measured alone.  The deck includes the macro's netlist and the
* sources of VDD and VDRV, steady (supplies.inc) or ramped (powerup.sp).

* ============================================================================
* Macro
* ============================================================================
XDUT clk re ra3 ra2 ra1 ra0 we wa3 wa2 wa1 wa0
+ wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0
+ speed sleep
+ rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+ ready VDD 0 lavregbank

* ============================================================================
* Input drivers
* ============================================================================
XBCLK    b_clk    s_clk    VDRV 0 sg13g2_buf_2
XBRE     b_re     s_re     VDRV 0 sg13g2_buf_2
XBRA3    b_ra3    s_ra3    VDRV 0 sg13g2_buf_2
XBRA2    b_ra2    s_ra2    VDRV 0 sg13g2_buf_2
XBRA1    b_ra1    s_ra1    VDRV 0 sg13g2_buf_2
XBRA0    b_ra0    s_ra0    VDRV 0 sg13g2_buf_2
XBWE     b_we     s_we     VDRV 0 sg13g2_buf_2
XBWA3    b_wa3    s_wa3    VDRV 0 sg13g2_buf_2
XBWA2    b_wa2    s_wa2    VDRV 0 sg13g2_buf_2
XBWA1    b_wa1    s_wa1    VDRV 0 sg13g2_buf_2
XBWA0    b_wa0    s_wa0    VDRV 0 sg13g2_buf_2
XBWD15   b_wd15   s_wd15   VDRV 0 sg13g2_buf_2
XBWD14   b_wd14   s_wd14   VDRV 0 sg13g2_buf_2
XBWD13   b_wd13   s_wd13   VDRV 0 sg13g2_buf_2
XBWD12   b_wd12   s_wd12   VDRV 0 sg13g2_buf_2
XBWD11   b_wd11   s_wd11   VDRV 0 sg13g2_buf_2
XBWD10   b_wd10   s_wd10   VDRV 0 sg13g2_buf_2
XBWD9    b_wd9    s_wd9    VDRV 0 sg13g2_buf_2
XBWD8    b_wd8    s_wd8    VDRV 0 sg13g2_buf_2
XBWD7    b_wd7    s_wd7    VDRV 0 sg13g2_buf_2
XBWD6    b_wd6    s_wd6    VDRV 0 sg13g2_buf_2
XBWD5    b_wd5    s_wd5    VDRV 0 sg13g2_buf_2
XBWD4    b_wd4    s_wd4    VDRV 0 sg13g2_buf_2
XBWD3    b_wd3    s_wd3    VDRV 0 sg13g2_buf_2
XBWD2    b_wd2    s_wd2    VDRV 0 sg13g2_buf_2
XBWD1    b_wd1    s_wd1    VDRV 0 sg13g2_buf_2
XBWD0    b_wd0    s_wd0    VDRV 0 sg13g2_buf_2
XBSPEED  b_speed  s_speed  VDRV 0 sg13g2_buf_2
XBSLEEP  b_sleep  s_sleep  VDRV 0 sg13g2_buf_2

* pin currents
VPCLK    b_clk    clk    0
VPRE     b_re     re     0
VPRA3    b_ra3    ra3    0
VPRA2    b_ra2    ra2    0
VPRA1    b_ra1    ra1    0
VPRA0    b_ra0    ra0    0
VPWE     b_we     we     0
VPWA3    b_wa3    wa3    0
VPWA2    b_wa2    wa2    0
VPWA1    b_wa1    wa1    0
VPWA0    b_wa0    wa0    0
VPWD15   b_wd15   wd15   0
VPWD14   b_wd14   wd14   0
VPWD13   b_wd13   wd13   0
VPWD12   b_wd12   wd12   0
VPWD11   b_wd11   wd11   0
VPWD10   b_wd10   wd10   0
VPWD9    b_wd9    wd9    0
VPWD8    b_wd8    wd8    0
VPWD7    b_wd7    wd7    0
VPWD6    b_wd6    wd6    0
VPWD5    b_wd5    wd5    0
VPWD4    b_wd4    wd4    0
VPWD3    b_wd3    wd3    0
VPWD2    b_wd2    wd2    0
VPWD1    b_wd1    wd1    0
VPWD0    b_wd0    wd0    0
VPSPEED  b_speed  speed  0
VPSLEEP  b_sleep  sleep  0

* ============================================================================
* Output loads
* ============================================================================
XLRD15 l_rd15 rd15 VDRV 0 sg13g2_buf_2
XLRD14 l_rd14 rd14 VDRV 0 sg13g2_buf_2
XLRD13 l_rd13 rd13 VDRV 0 sg13g2_buf_2
XLRD12 l_rd12 rd12 VDRV 0 sg13g2_buf_2
XLRD11 l_rd11 rd11 VDRV 0 sg13g2_buf_2
XLRD10 l_rd10 rd10 VDRV 0 sg13g2_buf_2
XLRD9  l_rd9  rd9  VDRV 0 sg13g2_buf_2
XLRD8  l_rd8  rd8  VDRV 0 sg13g2_buf_2
XLRD7  l_rd7  rd7  VDRV 0 sg13g2_buf_2
XLRD6  l_rd6  rd6  VDRV 0 sg13g2_buf_2
XLRD5  l_rd5  rd5  VDRV 0 sg13g2_buf_2
XLRD4  l_rd4  rd4  VDRV 0 sg13g2_buf_2
XLRD3  l_rd3  rd3  VDRV 0 sg13g2_buf_2
XLRD2  l_rd2  rd2  VDRV 0 sg13g2_buf_2
XLRD1  l_rd1  rd1  VDRV 0 sg13g2_buf_2
XLRD0  l_rd0  rd0  VDRV 0 sg13g2_buf_2
XLREADY l_ready ready VDRV 0 sg13g2_buf_2
CRD15 rd15 0 10f
CRD14 rd14 0 10f
CRD13 rd13 0 10f
CRD12 rd12 0 10f
CRD11 rd11 0 10f
CRD10 rd10 0 10f
CRD9  rd9  0 10f
CRD8  rd8  0 10f
CRD7  rd7  0 10f
CRD6  rd6  0 10f
CRD5  rd5  0 10f
CRD4  rd4  0 10f
CRD3  rd3  0 10f
CRD2  rd2  0 10f
CRD1  rd1  0 10f
CRD0  rd0  0 10f
CREADY ready 0 10f
