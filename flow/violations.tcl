# wattle_seq violations of the routed block

# Run this before extraction. check_drc on a block that extract_parasitics has been through
# reports false shorts and min-area errors (160 on this block) where the router found none.
set block [ord::get_db_block]
set figures [open $::env(REPORTS_DIR)/6_wattle_figures.rpt w]

# Check the filled routing with the router's own rules
drt::check_drc -output_file $::env(REPORTS_DIR)/6_final_drc.rpt
foreach category [$block getMarkerCategories] {
  if { [$category getName] == "DRC" } {
    puts $figures "routing_drc [$category getMarkerCount]"
  }
}

# Count antenna nets
puts $figures "antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_final_antenna.rpt]"
close $figures
