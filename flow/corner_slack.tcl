# worst setup and hold slack of each corner, on the extracted parasitics, and of the paths to the word and read ports
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup_slack_ns %.4f" $corner [worst_slack -max -corner $corner]]
  puts $report [format "%s hold_slack_ns %.4f" $corner [worst_slack -min -corner $corner]]
}

# With both corners in one session, clk125's latency mixes them (slow data against a fast clk125), so the port
# paths are timed in a session of their own for each corner, on the final layout and its parasitics, with the
# committed constraints, as sign-off times them.
foreach corner $::env(CORNERS) {
  set script $::env(RESULTS_DIR)/6_ports_$corner.tcl
  set file [open $script w]
  puts $file [string map [list @CORNER@ $corner] {
    read_db $::env(RESULTS_DIR)/6_final.odb
    foreach lib $::env([string toupper @CORNER@]_LIB_FILES) { read_liberty $lib }
    read_spef $::env(RESULTS_DIR)/6_final.spef
    set ::clock_tree_built 1
    source $::env(GABREL_SDC)
    foreach {name ports} {words {data[*]} read {reg_read_data[*]}} {
      foreach {kind delay} {setup max hold min} {
        set paths [find_timing_paths -to [get_ports $ports] -path_delay $delay -group_path_count 1 \
                     -endpoint_path_count 1 -sort_by_slack]
        if {![llength $paths]} { error "no $kind path to $ports at the @CORNER@ corner" }
        puts [format "@CORNER@ %s_%s_slack_ns %.4f" $name $kind [get_property [lindex $paths 0] slack]]
      }
    }
  }]
  close $file
  set output [exec openroad -no_init -no_splash -exit $script 2>@1]
  set found 0
  foreach line [split $output "\n"] {
    if {[regexp "^$corner (words|read)_(setup|hold)_slack_ns \\S+\$" $line]} {
      puts $report $line
      incr found
    }
  }
  if {$found != 4} { error "the $corner corner's port timing gave $found of 4 figures:\n$output" }
}
close $report
