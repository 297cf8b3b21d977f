# ----------------------------------------------------------------------------
# constraint.sdc    timing constraints of lvr_ctrl
# ----------------------------------------------------------------------------

set period         10.0
set input_max      3.0
set input_min      0.5
set output_max     8.5
set output_min     0.0
set output_load    0.020

# ============================================================================
# Clock
# ============================================================================
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ============================================================================
# Ports
# ============================================================================
# The inputs come from the sequencer's registers on the same clock.  The use
# contract holds them 0.5 ns after CLK at the macro's pins, which covers the
# clock tree's insertion delay, so the flow adds no hold buffers.
set data_inputs [get_ports {re we ra[*] wa[*] wd[*] speed}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_input_delay -clock clk -max $input_max $data_inputs
set_input_delay -clock clk -min $input_min $data_inputs

# The registered outputs feed the decoders, the write drivers and the read
# timing, which need them settled 1.5 ns after the edge.
set_load $output_load [all_outputs]
set_output_delay -clock clk -max [expr {$period - 1.5}] [all_outputs]
set_output_delay -clock clk -min $output_min [all_outputs]

# rst_n is PWROK, set asynchronously by the header. The use contract keeps
# its release at least 0.5 ns ahead of the first access edge, so it is not
# timed here.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ============================================================================
# Derates
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
