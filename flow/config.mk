# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the calibration controller
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = slicer_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/slicer_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/slicer_cal.sdc
export WORK_HOME          = $(ROOT_DIR)/build/flow
export NUM_CORES          = 2

# The stage scripts drop SDC_FILE before clock tree synthesis, so the
# post-tree script finds the constraints under a name of its own.
export CAL_SDC_FILE       = $(FLOW_DIR)/slicer_cal.sdc

# The period is given here because the SDC sets it through a variable.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# The kit's adder map turns the vote counter into a ripple of half adders,
# which left the synthesized netlist 3.7 ns slower at the slow corner than
# the gates that ABC builds on its own.
export ADDER_MAP_FILE :=

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The kit has no slow view at 1.71 V and 100 C, so the slow corner is taken
# at 1.60 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Trees are built behind the two clock gates only. The root net carries the
# gates and the registers of the pd synchroniser and gate enable, so the gate
# enable leaves a register clocked from the gate's own clock net.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {gclk lclk}

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

# Repair runs after the tree, once the port delays follow the tree's mean
# arrival (post_cts.tcl), and aims past zero so that the extracted slack at
# each corner alone keeps its sign.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.10
export TNS_END_PERCENT        = 100
