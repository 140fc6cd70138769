# ORFS design configuration of jc_chain, the routed block of units 2 and 3
# (architecture, section 12).  make block runs it with
# DESIGN_CONFIG=flow/config.mk after python -m jetclock platform and flow/synth.tcl.
JC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export PLATFORM     = jetclock
export PLATFORM_DIR = $(JC_ROOT)/build/platform
export WORK_HOME    = $(JC_ROOT)/build/block

export DESIGN_NAME         = jc_chain
export VERILOG_FILES       = $(JC_ROOT)/flow/jc_chain.v
export SYNTH_NETLIST_FILES = $(JC_ROOT)/build/block/jc_chain.v
export SDC_FILE            = $(JC_ROOT)/flow/jc_chain.sdc

# Die and core on the template's grid: the core's corner on a track crossing
# (10 x 0.48; one row, since initialize_floorplan snaps the core to whole rows),
# its width 120 sites, its height 4 rows.
export DIE_AREA  = 0 0 67.2 65.52
export CORE_AREA = 4.8 10.92 62.4 54.6
export PLACE_DENSITY = 0.60

export OR_SEED = 17

# The library has no buffer for the resizer, tie cell, diode or clock buffer,
# and the chain has no constant and no register: every step that would insert
# one is off.  With a buffer wanted and none found, each stops at RSZ-0022
# (RSZ-0110 for clock buffers); repair_design and clock_tree_synthesis have no
# switch and are turned into a note by flow/no_buffer.tcl, as is
# remove_buffers, which would take out the jc_bibuf_x4 that drives y.
export REMOVE_ABC_BUFFERS      = 1
export DONT_BUFFER_PORTS       = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_FLOORPLAN_TCL = $(JC_ROOT)/flow/no_buffer.tcl
export PRE_RESIZE_TCL = $(JC_ROOT)/flow/no_buffer.tcl
export PRE_CTS_TCL    = $(JC_ROOT)/flow/no_buffer.tcl
# no tie cell, no diode
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_ANTENNA_REPAIR     = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
