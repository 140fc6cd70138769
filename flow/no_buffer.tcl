# PRE_RESIZE_TCL and PRE_CTS_TCL of jc_chain.  The library has no buffer, so
# repair_design stops at RSZ-0022 and clock_tree_synthesis at RSZ-0110; ORFS
# has no switch for either.  The chain has no register and no clock net.
proc repair_design { args } {
  utl::info FLW 901 "jetclock: no buffer in the library, repair_design not run"
}

proc clock_tree_synthesis { args } {
  utl::info FLW 902 "jetclock: no register and no clock buffer, clock_tree_synthesis not run"
}
