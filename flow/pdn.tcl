# PDN_TCL of the jetclock platform: Metal1 followpins JC_RAIL_W wide over the
# cells' rails (VSS at the bottom of an unflipped row, VDD on top), joined by
# vertical Metal4 stripes that carry the block's supply pins.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $::env(JC_RAIL_W) -followpins

# Metal4: a VDD and a VSS stripe over each column of taps, one track wide,
# centred on the tracks 0.48 and 1.44 into the tap.  The stack's Via1 lands
# on the rails inside a jc_tap, which has no Via1 of its own; over a row cell
# it can merge with the cell's Via1 on a rail (V1.a: jc_bibuf_x4, run
# u5b-pitch-a).
set block [ord::get_db_block]
set tap [[ord::get_db] findMaster $::env(JC_TAP_CELL)]
set row0 [lindex [$block getRows] 0]
set xs {}
foreach inst [$block getInsts] {
  if { [$inst getMaster] == $tap && [lindex [$inst getLocation] 1] == [[$row0 getBBox] yMin] } {
    lappend xs [lindex [$inst getLocation] 0]
  }
}
set xs [lsort -integer $xs]
set step [expr { [lindex $xs 1] - [lindex $xs 0] }]
foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
  if { $b - $a != $step } {
    utl::error FLW 905 "jetclock: taps at $xs are not evenly spaced; make the core a whole number of tap spans"
  }
}
set um [expr { double([$block getDbUnitsPerMicron]) }]
set site [expr { [$row0 getSpacing] / $um }]  ;# one vertical track
# the offset places the VDD stripe's centre, from the core's edge
set offset [expr { ([lindex $xs 0] - [[$block getCoreArea] xMin]) / $um + $site }]
add_pdn_stripe -grid core -layer Metal4 -width $site -spacing $site \
  -pitch [expr { $step / $um }] -offset $offset -starts_with POWER
add_pdn_connect -grid core -layers {Metal1 Metal4}
