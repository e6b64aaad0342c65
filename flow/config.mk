# Control register flow settings

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = churm_ctrl
export DESIGN_NICKNAME = churm_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/churm_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/churm_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The core is kept wider than the platform's TopMetal1 stripe pitch offset, so
# that the power grid reaches it, and the margin leaves room for the rings.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so they are redrawn on the
# cell pitches, with a lighter layer adjustment for the global router.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
