# ----------------------------------------------------------------------------
# pins.tcl    pin sides of lvr_ctrl toward the macro's blocks
# ----------------------------------------------------------------------------

proc bus {name width} {
  set bits {}
  for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
    lappend bits "$name\[$bit\]"
  }
  return $bits
}

# inputs from the macro's pins
set_io_pin_constraint -region left:* -pin_names [concat clk rst_n re we speed [bus ra 4] [bus wa 4] [bus wd 16]]

# enables and speed toward the read timing and the replica
# re_q and we_q are kept side by side, so that their registers share one
# clock leaf, the leaf that also clocks lvr_timing.
set_io_pin_constraint -region top:* -pin_names {re_q we_q speed_q}
set_io_pin_constraint -group -order -pin_names {re_q we_q}

# addresses toward the decoders, data toward the write drivers
set_io_pin_constraint -region right:* -pin_names [concat [bus ra_q 4] [bus wa_q 4]]
set_io_pin_constraint -region bottom:* -pin_names [bus wd_q 16]
