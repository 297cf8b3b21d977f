# ----------------------------------------------------------------------------
# constraint.sdc    timing constraints of lvr_ctrl
# ----------------------------------------------------------------------------

# ============================================================================
# Library corner
# ============================================================================
# flow/bench.sh names the library in FLOW_CORNER and times each one against
# its own figures. The stock flow times both libraries against one SDC and
# takes the slow figures, which leave its repair nothing to mend.
set corner slow
if {[info exists ::env(FLOW_CORNER)] && $::env(FLOW_CORNER) ne ""} {
  set corner $::env(FLOW_CORNER)
}

# The insertion from the CLK pin to clk through lvr_clock, and the edge it
# gives clk, are estimates until the clock driver is measured.
#               clock_insertion  clock_slew  input_hold
set figures {
  fast          {0.05            0.10        0.09}
  slow          {0.15            0.25        0.25}
}
if {![dict exists $figures $corner]} {
  error "constraint.sdc: no figures for corner $corner"
}
lassign [dict get $figures $corner] clock_insertion clock_slew input_hold

# Every check refers to one CLK edge, so the period only sets how long the
# latches are open, and the faster clock (SPEED=1, 100 MHz) is the shorter.
# t_S is the contract's bound at the slow library and is checked at both.
set clk_period     10.0
set input_setup    0.60
set pwrok_lead     0.50
set window_setup   0.10
set output_load    0.020

# ============================================================================
# Clock
# ============================================================================
# clk is CKL, which follows the CLK pin after the insertion of lvr_clock.
# Every input and output time below is given at the macro's pins against
# the CLK edge, so the insertion is a source latency that the port delays
# already include. The contract and the output requirement refer to the same
# CLK edge, and the driver's spread lies in its insertion, so no uncertainty
# is added.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_latency -source $clock_insertion [get_clocks clk]
set_input_transition $clock_slew [get_ports clk]

# ============================================================================
# Inputs
# ============================================================================
# The benches drive every input pin from a kit buffer, and RE, WE and SPEED
# reach the latches' D pins without a gate between.
set enable_inputs [get_ports {re we speed}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $enable_inputs

# RE, WE and SPEED are stable from input_setup before to input_hold after
# the rising CLK edge. They arrive while the latches are open and pass to
# the outputs, which STA counts as time borrowed, and the output
# requirement below bounds it. The hold is checked against the latches
# closing at clk's rise.
set_input_delay -clock clk -source_latency_included -max [expr {$clk_period - $input_setup}] $enable_inputs
set_input_delay -clock clk -source_latency_included -min $input_hold $enable_inputs

# rst_n is PWROK from lvr_header. READY rises after it and is high at least
# pwrok_lead before the edge that takes the first access, so the release is
# checked against the latches' recovery at that edge. The timing here does
# not carry the release on through Q, so re_l settling after it is left to
# the wake bench. PWROK falls only after an idle edge, and a release next to
# an edge with RE and WE low leaves re_l and we_l low, so neither the fall
# nor the removal is timed.
set rst_n_port [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $rst_n_port
set_input_delay -clock clk -source_latency_included -max -rise [expr {$clk_period - $pwrok_lead}] $rst_n_port
set_false_path -fall_from $rst_n_port
set_false_path -hold -from $rst_n_port

# ============================================================================
# Outputs
# ============================================================================
# re_l and we_l gate the window pulse that lvr_timing starts at the rising
# CLK edge, and speed_l picks the replica tap that the same edge fires, so
# each must be settled window_setup before that edge. window_setup is a
# margin until the set-up of lvr_timing's gate is measured. The load stands
# for the gates of lvr_timing and lvr_replica and the wire to them.
set_load $output_load [all_outputs]
set_output_delay -clock clk -source_latency_included -max $window_setup [all_outputs]

# The outputs can change only after the latches open at clk's fall, so they
# need no hold after the rising edge here. t_CH in the use contract keeps
# the windows closed by then.
set_output_delay -clock clk -source_latency_included -min 0.0 [all_outputs]

# ============================================================================
# Derates
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
