# TAPCELL_TCL of the jetclock platform: a JC_TAP_CELL at both ends of every
# row and between them at most JC_TAP_PITCH um apart, left edge to left edge
# (the layout rules, LU.a and LU.b).
set block [ord::get_db_block]
set tap [[ord::get_db] findMaster $::env(JC_TAP_CELL)]
if { $tap == "NULL" } {
  utl::error FLW 903 "jetclock: no master $::env(JC_TAP_CELL)"
}
set tap_w [$tap getWidth]

set r 0
set taps 0
foreach row [$block getRows] {
  set site_w [[$row getSite] getWidth]
  set box [$row getBBox]
  set x0 [$box xMin]
  set span [expr { ([$box xMax] - $tap_w - $x0) / $site_w }]
  set pitch [expr { int(floor([ord::microns_to_dbu $::env(JC_TAP_PITCH)] / double($site_w))) }]
  set n [expr { max(1, ($span + $pitch - 1) / $pitch) }]
  for { set k 0 } { $k <= $n } { incr k } {
    set inst [odb::dbInst_create $block $tap "TAP_${r}_${k}"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr { $x0 + ($k * $span / $n) * $site_w }] [$box yMin]
    $inst setPlacementStatus FIRM
    incr taps
  }
  incr r
}
utl::info FLW 904 "jetclock: $taps taps in $r rows, at most $::env(JC_TAP_PITCH) um apart"
