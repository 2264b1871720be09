# agc_ctrl on ihp-sg13g2 through the stock ORFS flow
FLOW_SOURCE_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = agc_ctrl
export DESIGN_NICKNAME = agc_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE_DIR)/../rtl/agc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE_DIR)/agc_ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's power ring needs a core of about 100 um, 20 um inside the die,
# so the die is far larger than the few dozen flip-flops need.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# Metal1 to Metal5 tracks on the cells' own grid, because the platform's miss it
export MAKE_TRACKS = $(FLOW_SOURCE_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE_DIR)/fastroute.tcl

# clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# detailed router's seed, the flow's only one
export OR_SEED = 1
