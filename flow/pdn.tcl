# ----------------------------------------------------------------------------
# pdn.tcl    power grid of the small lvr_ctrl block
# ----------------------------------------------------------------------------

# The platform's grid needs a core over 53.6 um wide for its TopMetal1
# straps, about 30 times the area of three latches. This block is placed
# inside the macro and will take VDDP from the macro's grid, so it carries
# only the cell rails and narrow TopMetal1 straps for that grid to land on.

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# grid
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1}    -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {1.80} -pitch {9.00} -offset {2.00}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
