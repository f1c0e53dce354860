# wattle_seq slack of the routed block

# Report the worst slack of each corner, derate included
set figures [open $::env(REPORTS_DIR)/6_wattle_figures.rpt a]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $figures "setup_slack_ns $corner [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $figures "hold_slack_ns $corner [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
close $figures
