# Sign-off timing of the routed test logic, one line a figure
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(DOBEX_ROOT)/flow/constraint.sdc
read_spef -corner slow $::env(FLOW_RESULTS)/6_final.spef
read_spef -corner fast $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  set handle [sta::find_scene $corner]
  puts "slack $corner setup [sta::format_time [sta::worst_slack_scene $handle max] 4]"
  puts "slack $corner hold [sta::format_time [sta::worst_slack_scene $handle min] 4]"
}
report_checks -path_delay min_max -group_path_count 1 -format full_clock_expanded

puts "antenna nets [check_antennas]"
