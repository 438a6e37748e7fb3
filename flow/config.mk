# kadsense_ctrl on sg13g2_stdcell through the stock flow, run by scripts/flow.py
# to the final report. The flow's `make lvs` fails as installed and is not run.
# Paths from this file's folder, taken before the flow reads the platform's
KADSENSE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KADSENSE_ROOT := $(abspath $(KADSENSE_FLOW)/..)
export KADSENSE_FLOW KADSENSE_ROOT

export DESIGN_NAME = kadsense_ctrl
export DESIGN_NICKNAME = kadsense_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KADSENSE_ROOT)/rtl/kadsense_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KADSENSE_FLOW)/kadsense_ctrl.sdc
# SDC_FILE is unset by the clock tree step, which sources the SDC again
export KADSENSE_SDC = $(SDC_FILE)

# Timing at both corners; synthesis maps at typical
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(KADSENSE_FLOW)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and root too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Port budgets follow the tree: timing repair runs after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KADSENSE_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(KADSENSE_FLOW)/fastroute.tcl
# Fill cells only: decap cells break rule M1.b. Placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(KADSENSE_FLOW)/fill.tcl
export OR_SEED = 1
