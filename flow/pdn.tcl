# wattle_seq power grid

# supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# The platform's ring and 75.6 um stripes need a core of about 100 um, so this block has no
# ring. Its rows are strapped by TopMetal1 stripes that are also its supply pins.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {20.16} -offset {4.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
