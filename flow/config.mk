# Calibration engine on ihp-sg13g2, for make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

export DESIGN_NAME = bukcal_calibration
export DESIGN_NICKNAME = bukcal_calibration
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/bukcal_calibration.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads it under this name.
export BUKCAL_SDC_FILE = $(FLOW_DIR)constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
#
# The power ring needs a core of 100 um or more, 20 um inside the die. The core's
# edges lie on the rows' 0.48 by 3.78 um grid.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20.16 22.68 124.32 124.74

# Cells spread thinly route in half the time they take at the platform's density.
export PLACE_DENSITY = 0.45

# Tracks on the cells' grid and a lighter layer adjustment, which cut routing time
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Clock tree
#
# Liberty's fanout limit of 8 binds the tree too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
#
# Port budgets count from the built tree's mean arrival, so the constraints are read again
# after clock tree synthesis and the flow's own repair runs there instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
