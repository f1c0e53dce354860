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

# Find a flop by its register's name, which the database keeps escaped
proc wattle_flop { block register } {
  foreach inst [$block getInsts] {
    set name [string map {\\ ""} [$inst getName]]
    if { [string first "${register}\$" $name] == 0 && [$inst findITerm Q] != "NULL" } {
      return $inst
    }
  }
  error "the final netlist has no flop $register"
}

# Count the cells between the two synchroniser flops, walking back from the second one's D
set first [wattle_flop $block {sync[0]}]
set pin [[wattle_flop $block {sync[1]}] findITerm D]
set cells 0
while 1 {
  set driver ""
  foreach iterm [[$pin getNet] getITerms] {
    if { [$iterm isOutputSignal] } {
      set driver $iterm
    }
  }
  if { $driver == "" } {
    error "nothing drives the synchroniser's second flop"
  }
  if { [$driver getInst] == $first } {
    break
  }
  set inputs {}
  foreach iterm [[$driver getInst] getITerms] {
    if { [$iterm isInputSignal] } {
      lappend inputs $iterm
    }
  }
  if { [llength $inputs] != 1 || [incr cells] > 20 } {
    error "the synchroniser's second flop is fed through [[[$driver getInst] getMaster] getName]"
  }
  set pin [lindex $inputs 0]
}
puts $figures "sync_cells $cells"

# Report the die, the core and the area of every cell but the fill
set unit [$block getDbUnitsPerMicron]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
  puts $figures "${name}_width_um [format %.2f [expr { double([$box dx]) / $unit }]]"
  puts $figures "${name}_height_um [format %.2f [expr { double([$box dy]) / $unit }]]"
}
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { ![string match sg13g2_fill* [$master getName]] } {
    set area [expr { $area + double([$master getWidth]) * [$master getHeight] / ($unit * $unit) }]
  }
}
puts $figures "cell_area_um2 [format %.1f $area]"
close $figures
