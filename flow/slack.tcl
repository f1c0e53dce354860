# wattle_seq slack of the routed block

set figures [open $::env(REPORTS_DIR)/6_wattle_figures.rpt a]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]

  # Report the worst slack of each corner, derate included
  puts $figures "setup_slack_ns $corner [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $figures "hold_slack_ns $corner [sta::format_time [sta::worst_slack_scene $scene min] 4]"

  # Report the clear's longest path to READY against its maximum delay
  set clears [get_ports {EN RST_N AWAKE}]
  set path [lindex [find_timing_paths -from $clears -to [get_ports READY] -path_delay max -scenes $scene \
    -sort_by_slack] 0]
  if { $path == "" } {
    error "no timed path from EN, RST_N or AWAKE to READY at the $corner corner"
  }
  puts $figures "ready_delay_ns $corner [sta::format_time [$path data_arrival_time] 4]"
  puts $figures "ready_slack_ns $corner [sta::format_time [$path slack] 4]"
}
close $figures
