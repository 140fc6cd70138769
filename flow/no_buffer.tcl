# PRE_FLOORPLAN_TCL, PRE_RESIZE_TCL and PRE_CTS_TCL of jc_johnson; ORFS has no
# switch for these steps (flow/config.mk gives the reasons).  The library's
# one buffer, jc_bibuf_x4, is placed by design: repair_design and
# clock_tree_synthesis would insert more of it, and remove_buffers would take
# out the clock drivers, the hand-placed jc_bibuf_x4 of flow/jc_johnson.v.
proc remove_buffers { args } {
  utl::info FLW 903 "jetclock: the netlist's buffers are placed on purpose, remove_buffers not run"
}

proc repair_design { args } {
  utl::info FLW 901 "jetclock: jc_bibuf_x4 is placed by design only, repair_design not run"
}

proc clock_tree_synthesis { args } {
  utl::info FLW 902 "jetclock: the clock is driven by the hand-placed jc_bibuf_x4, clock_tree_synthesis not run"
}
