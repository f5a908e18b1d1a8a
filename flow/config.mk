FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = vbb_ctrl
export PLATFORM    = sky130hd

# The flow's default reader is read_verilog, as in rtl/synth.tcl, because read_slang loses the
# pump latch's reset.
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/vbb_ctrl.sv
export VERILOG_DEFINES = -D SYNTHESIS
export SDC_FILE        = $(FLOW_DIR)/vbb_ctrl.sdc

# CORNERS
# The kit characterises no corner at the generator's 1.1 to 1.3 V supply, so the slowest
# and the fastest of its views bracket it.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# PORTS
# The block sits inside the generator and its ports see short wires, so they take no buffers.
# The clock gate enables are then found by their RTL net names.
export DONT_BUFFER_PORTS = 1

# TIMING REPAIR
# The clock-tree step skips its own repair. post_cts.tcl reads the SDC again with the
# tree built, which adds the prescaler's divided clocks, and repairs then. SDC_FILE is
# unset by that step, so the path is passed under a name of our own.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export VBB_SDC                = $(SDC_FILE)

# STAGE HOOKS
export POST_SYNTH_TCL                   = $(FLOW_DIR)/stage.tcl
export PRE_FLOORPLAN_TCL                = $(FLOW_DIR)/stage.tcl
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/stage.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/stage.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/stage.tcl

export SKIP_REPORT_METRICS = 1
export NUM_CORES           = 2
