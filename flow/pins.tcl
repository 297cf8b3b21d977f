# ----------------------------------------------------------------------------
# pins.tcl    pin sides of lvr_ctrl toward the macro's blocks
# ----------------------------------------------------------------------------

# inputs from the macro's pins and lvr_clock
set_io_pin_constraint -region left:* -pin_names {clk rst_n re we speed}

# enables and speed toward the read timing and the replica
set_io_pin_constraint -region top:* -pin_names {re_l we_l speed_l}
