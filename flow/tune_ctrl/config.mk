# Tuning register, ORFS configuration

TUNE_CTRL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(TUNE_CTRL_DIR)/../..)

export DESIGN_NAME = tune_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tune_ctrl.sv
export SDC_FILE = $(TUNE_CTRL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The flow repairs setup and hold against both Liberty corners at once.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# Routing grid
# The platform's tracks miss the cell grid of 0.48 by 0.42, so own tracks and a
# higher global-route layer adjustment are used.
export MAKE_TRACKS = $(TUNE_CTRL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TUNE_CTRL_DIR)/fastroute.tcl

# Clock tree
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
