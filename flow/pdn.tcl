# PDN_TCL of the jetclock platform: Metal1 followpins JC_RAIL_W wide over the
# cells' rails (VSS at the bottom of an unflipped row, VDD on top), joined by
# vertical Metal4 stripes that carry the block's supply pins.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $::env(JC_RAIL_W) -followpins
# Metal4: 3 tracks wide, a VDD and a VSS stripe every 40 tracks
add_pdn_stripe -grid core -layer Metal4 -width 1.44 -pitch 19.2 -offset 4.8
add_pdn_connect -grid core -layers {Metal1 Metal4}
