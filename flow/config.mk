# ---------------------------------------------------------------------------
# config.mk   flow settings of the control logic on sky130hd
# ---------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = pll_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Abc maps the adders on sky130hd into long ripple chains.
export SYNTH_ARGS         = -noabc

# Corners
# The kit has no view at 125 C. Of its ss views at 1.60 V, below the ss
# corner's 1.71 V, the one at -40 C is the slower (dfrtp_1 clock to Q about
# 4% longer than at 100 C), so it is the slow corner. Fast is ff at -40 C
# and 1.95 V, above the ff corner's 1.89 V.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.50

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# conb_1 beside some cells breaks npc.2, so it is padded before each
# legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# Routing
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Slack by corner and unrouted nets for the flow bench
export POST_FINAL_REPORT_TCL            = $(FLOW_DIR)/bench_report.tcl

# Run
export OR_SEED            = 7
export NUM_CORES          = 2
