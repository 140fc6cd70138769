# PRE_FLOORPLAN_TCL, PRE_RESIZE_TCL and PRE_CTS_TCL of jc_chain.  The library
# has no buffer that the resizer may use, so repair_design stops at RSZ-0022
# and clock_tree_synthesis at RSZ-0110; ORFS has no switch for either.  The
# chain has no register and no clock net.  jc_bibuf_x4 is a buffer placed on
# purpose, and remove_buffers would take it out.
proc remove_buffers { args } {
  utl::info FLW 903 "jetclock: the netlist's buffers are placed on purpose, remove_buffers not run"
}

proc repair_design { args } {
  utl::info FLW 901 "jetclock: no buffer in the library, repair_design not run"
}

proc clock_tree_synthesis { args } {
  utl::info FLW 902 "jetclock: no register and no clock buffer, clock_tree_synthesis not run"
}
