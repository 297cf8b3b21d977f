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

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_${corner}_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_${corner}_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
