# Slack of the routed logic at each corner

set results $::env(FLOW_RESULTS)
set report $::env(FLOW_TIMING_REPORT)

# Corners and the routed design
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $results/5_route.odb
read_sdc $results/5_route.sdc
set_propagated_clock [all_clocks]

# Parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $results/5_route.spef
read_spef $results/5_route.spef

# Constraints as read, worst paths and worst slack at each corner
set out [open $report w]
puts $out "check_setup"
close $out
check_setup -verbose >> $report
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded >> $report
  report_checks -path_delay min -scenes $corner -format full_clock_expanded >> $report
}
set out [open $report a]
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene $corner $side]
    puts $out [format "slack %s %s %.4f" $corner $check [expr {$slack * 1e9}]]
  }
}
close $out
puts "timing report written to $report"
