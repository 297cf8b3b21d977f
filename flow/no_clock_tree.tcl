# ----------------------------------------------------------------------------
# no_clock_tree.tcl    clk left unbuffered by clock tree synthesis
# ----------------------------------------------------------------------------

set_cts_config -skip_nets clk
