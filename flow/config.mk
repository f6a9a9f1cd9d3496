# Trim register flow configuration

TRIM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_ROOT := $(abspath $(TRIM_FLOW_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = trim_register
export DESIGN_NICKNAME = trim_register
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim_register.sv
export SDC_FILE = $(TRIM_FLOW_DIR)/trim_register.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at the kit's slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# size a small floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
export CORE_MARGIN = 4
export MAKE_TRACKS = $(TRIM_FLOW_DIR)/make_tracks.tcl
export PDN_TCL = $(TRIM_FLOW_DIR)/pdn.tcl

# keep the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# route with a layer adjustment of 0.3
export FASTROUTE_TCL = $(TRIM_FLOW_DIR)/fastroute.tcl

# fill with filler cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
