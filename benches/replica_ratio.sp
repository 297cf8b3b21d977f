replica_ratio: replica group currents against a cell's read stack, and their spread
* ----------------------------------------------------------------------------
* replica_ratio.sp    Replica group to cell current ratios
* ----------------------------------------------------------------------------
* Forty copies of a cell's read stack and of both groups, so one mismatch
* run gives each one's spread.  The groups come from the readpath slice,
* which the core generator writes with the same group table as the core.

.include benches/readpath_slice.inc

VDD    vdd   0 {vdd}
VHALF  half  0 {vdd/2}

* ============================================================================
* One copy: cell stack and both groups at a full and a half bitline
* ============================================================================
.subckt ratio_copy VDD HALF VSS
VCF    VDD   cf   0
VCH    HALF  ch   0
VSF    VDD   sf   0
VSH    HALF  sh   0
VLF    VDD   lf   0
VLH    HALF  lh   0
XCF    cf    VDD  VDD  VSS readpath_stack
XCH    ch    VDD  VDD  VSS readpath_stack
XGF    sf    lf   VDD  VDD VDD VSS readpath_groups
XGH    sh    lh   VDD  VDD VDD VSS readpath_groups
.ends ratio_copy

XC1  vdd half 0 ratio_copy
XC2  vdd half 0 ratio_copy
XC3  vdd half 0 ratio_copy
XC4  vdd half 0 ratio_copy
XC5  vdd half 0 ratio_copy
XC6  vdd half 0 ratio_copy
XC7  vdd half 0 ratio_copy
XC8  vdd half 0 ratio_copy
XC9  vdd half 0 ratio_copy
XC10 vdd half 0 ratio_copy
XC11 vdd half 0 ratio_copy
XC12 vdd half 0 ratio_copy
XC13 vdd half 0 ratio_copy
XC14 vdd half 0 ratio_copy
XC15 vdd half 0 ratio_copy
XC16 vdd half 0 ratio_copy
XC17 vdd half 0 ratio_copy
XC18 vdd half 0 ratio_copy
XC19 vdd half 0 ratio_copy
XC20 vdd half 0 ratio_copy
XC21 vdd half 0 ratio_copy
XC22 vdd half 0 ratio_copy
XC23 vdd half 0 ratio_copy
XC24 vdd half 0 ratio_copy
XC25 vdd half 0 ratio_copy
XC26 vdd half 0 ratio_copy
XC27 vdd half 0 ratio_copy
XC28 vdd half 0 ratio_copy
XC29 vdd half 0 ratio_copy
XC30 vdd half 0 ratio_copy
XC31 vdd half 0 ratio_copy
XC32 vdd half 0 ratio_copy
XC33 vdd half 0 ratio_copy
XC34 vdd half 0 ratio_copy
XC35 vdd half 0 ratio_copy
XC36 vdd half 0 ratio_copy
XC37 vdd half 0 ratio_copy
XC38 vdd half 0 ratio_copy
XC39 vdd half 0 ratio_copy
XC40 vdd half 0 ratio_copy

* ============================================================================
* Ratios of the means, and spreads
* ============================================================================
.control
op
let copies = 40
* ngspice reads a dot as part of a variable's name, so each source's tail
* is a variable of its own
set cf = ".vcf"
set ch = ".vch"
set sf = ".vsf"
set sh = ".vsh"
set lf = ".vlf"
set lh = ".vlh"
let sum_cf = 0
let square_cf = 0
let sum_ch = 0
let square_ch = 0
let sum_sf = 0
let square_sf = 0
let sum_sh = 0
let square_sh = 0
let sum_lf = 0
let square_lf = 0
let sum_lh = 0
let square_lh = 0
foreach copy 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let sum_cf = sum_cf + i(v.xc$copy$cf)
  let square_cf = square_cf + i(v.xc$copy$cf)^2
  let sum_ch = sum_ch + i(v.xc$copy$ch)
  let square_ch = square_ch + i(v.xc$copy$ch)^2
  let sum_sf = sum_sf + i(v.xc$copy$sf)
  let square_sf = square_sf + i(v.xc$copy$sf)^2
  let sum_sh = sum_sh + i(v.xc$copy$sh)
  let square_sh = square_sh + i(v.xc$copy$sh)^2
  let sum_lf = sum_lf + i(v.xc$copy$lf)
  let square_lf = square_lf + i(v.xc$copy$lf)^2
  let sum_lh = sum_lh + i(v.xc$copy$lh)
  let square_lh = square_lh + i(v.xc$copy$lh)^2
end
let mean_cf = sum_cf/copies
let mean_ch = sum_ch/copies
let mean_sf = sum_sf/copies
let mean_sh = sum_sh/copies
let mean_lf = sum_lf/copies
let mean_lh = sum_lh/copies
let spread_cf = sqrt(abs(square_cf/copies - mean_cf^2)*copies/(copies - 1))/mean_cf
let spread_sf = sqrt(abs(square_sf/copies - mean_sf^2)*copies/(copies - 1))/mean_sf
let spread_lf = sqrt(abs(square_lf/copies - mean_lf^2)*copies/(copies - 1))/mean_lf
let cell_ua            = mean_cf*1e6
let short_full         = mean_sf/mean_cf
let short_half         = mean_sh/mean_ch
let long_full          = mean_lf/mean_cf
let long_half          = mean_lh/mean_ch
let cell_spread_pct    = spread_cf*100
let short_spread_pct   = spread_sf*100
let long_spread_pct    = spread_lf*100
echo "cell_ua = $&cell_ua"
echo "short_full = $&short_full"
echo "short_half = $&short_half"
echo "long_full = $&long_full"
echo "long_half = $&long_half"
echo "cell_spread_pct = $&cell_spread_pct"
echo "short_spread_pct = $&short_spread_pct"
echo "long_spread_pct = $&long_spread_pct"
let short_spread_ratio = short_spread_pct/cell_spread_pct
let long_spread_ratio  = long_spread_pct/cell_spread_pct
echo "short_spread_ratio = $&short_spread_ratio"
echo "long_spread_ratio = $&long_spread_ratio"
.endc

.end
