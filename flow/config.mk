# qpll_ctrl on ihp-sg13g2

export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = qpll_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/rtl/qpll_sync.sv \
                       $(FLOW_DIR)/rtl/qpll_monitor.sv \
                       $(FLOW_DIR)/rtl/qpll_muldiv.sv \
                       $(FLOW_DIR)/rtl/qpll_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/qpll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC again after the tree, when SDC_FILE is no longer set
export QPLL_CTRL_SDC = $(SDC_FILE)

# Repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.62

# Timing repair
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED       = 42

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Figures for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl
