# ----------------------------------------------------------------------------
# timing.tcl    slack of the routed lvr_ctrl at one library corner
# ----------------------------------------------------------------------------

foreach name {FLOW_ODB FLOW_SPEF FLOW_LIB FLOW_SDC FLOW_CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "error: $name is not set"
    exit 1
  }
}
foreach name {FLOW_ODB FLOW_SPEF FLOW_LIB FLOW_SDC} {
  if {![file readable $::env($name)]} {
    puts "error: $::env($name) not found"
    exit 1
  }
}
set corner $::env(FLOW_CORNER)

# design, library and constraints with their derates
read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# unconstrained or unclocked endpoints would hide a path
check_setup -verbose

report_checks -path_delay max -group_path_count 10 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 10 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# worst setup slack
# A latch that an input reaches while it is open reports zero slack at D and
# passes its arrival on through Q, so such a check counts only if it fails.
set setup_slack ""
foreach path_end [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
  set slack [get_property $path_end slack]
  if {[$path_end is_latch_check] && $slack >= 0.0} {
    continue
  }
  if {$setup_slack eq "" || $slack < $setup_slack} {
    set setup_slack $slack
  }
}
if {$setup_slack eq ""} {
  puts "error: no setup check ends outside a latch"
  exit 1
}

puts "setup_slack_${corner}_ns = [format %.3f $setup_slack]"
puts "hold_slack_${corner}_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
