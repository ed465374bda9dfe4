# worst setup and hold slack of each corner, on the extracted parasitics, and of the paths to the word and read ports
proc port_slack {ports kind corner} {
  set paths [find_timing_paths -to [get_ports $ports] -path_delay $kind -corner $corner -group_path_count 1 \
               -endpoint_path_count 1 -sort_by_slack]
  if {![llength $paths]} {
    error "no [expr {$kind eq "max" ? "setup" : "hold"}] path to $ports at the $corner corner"
  }
  return [get_property [lindex $paths 0] slack]
}

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup_slack_ns %.4f" $corner [worst_slack -max -corner $corner]]
  puts $report [format "%s hold_slack_ns %.4f" $corner [worst_slack -min -corner $corner]]
  foreach {name ports} {words {data[*]} read {reg_read_data[*]}} {
    puts $report [format "%s %s_setup_slack_ns %.4f" $corner $name [port_slack $ports max $corner]]
    puts $report [format "%s %s_hold_slack_ns %.4f" $corner $name [port_slack $ports min $corner]]
  }
}
close $report
