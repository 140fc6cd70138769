# ORFS design configuration of jc_johnson, the routed block of unit 4
# (architecture, section 12).  make block runs it with
# DESIGN_CONFIG=flow/config.mk after python -m jetclock platform and flow/synth.tcl.
JC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export PLATFORM     = jetclock
export PLATFORM_DIR = $(JC_ROOT)/build/platform
export WORK_HOME    = $(JC_ROOT)/build/block

export DESIGN_NAME         = jc_johnson
export VERILOG_FILES       = $(JC_ROOT)/flow/jc_johnson.v
export SYNTH_NETLIST_FILES = $(JC_ROOT)/build/block/jc_johnson.v
export SDC_FILE            = $(JC_ROOT)/flow/jc_johnson.sdc

# Die and core on the template's grid: the core's corner on a track crossing
# (10 x 0.48; one row, since initialize_floorplan snaps the core to whole rows),
# its width 158 sites, its height 10 rows.  158 sites are two tap spans
# (template.TAP_PITCH_SITES, 77) and a jc_tap, so flow/tapcell.tcl puts its
# taps exactly one pitch apart, leaving 73 free sites between them: room for the
# widest cell, jc_dlat_x1 (69), and for the clock gate and clock mux to come.
# Ten rows hold 20 such spans, one for each of the 9 wide cells (8 jc_dlat_x1,
# one jc_bibuf_x4) with the 5 jc_inv_x2 beside them.
export DIE_AREA  = 0 0 85.44 131.04
export CORE_AREA = 4.8 10.92 80.64 120.12
export PLACE_DENSITY = 0.60

export OR_SEED = 17

# No step may insert a cell: the library has no tie cell or diode, and its one
# buffer, jc_bibuf_x4, is a BiCMOS port whose every instance is a design
# decision (rated load, rated half period, Vce).  The resizer and TritonCTS
# find jc_bibuf_x4 by themselves: repair_design would insert it, and
# clock_tree_synthesis takes it as root and sink buffer and builds an H-tree of
# it.  Neither has a switch; flow/no_buffer.tcl turns both into a note.  The
# clock's tree is drawn by hand in flow/jc_johnson.v: one jc_bibuf_x4
# (clock_driver) drives every latch pair (the slaves' GATE, the masters'
# jc_inv_x2) within its rated load.
# repair_clock_inverters (before CTS) still runs: it gives each clock inverter
# one latch, as flow/techmap.v already does.  remove_buffers is a note too: it
# takes the clock drivers out (RSZ-0026).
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
