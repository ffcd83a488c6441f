FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(FLOW_CONFIG_DIR)/../rtl/rtl.mk

# DESIGN
export PLATFORM           = asap7
export DESIGN_NAME        = pcl_ctrl
export VERILOG_FILES      = $(RTL_SOURCES)
export SYNTH_HDL_FRONTEND = slang
# benches/flow.py fills the template's measured figures and passes the filled file as SDC_FILE.
export SDC_FILE           = $(FLOW_CONFIG_DIR)/pcl_ctrl.sdc
export ABC_AREA           = 1

# CORNERS
# Synthesis maps at the slow corner; placement, the tree and routing repair both corners.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10  # ps

# CLOCK TREE
# Only ref_clk gets a tree. div_clk gets one strong buffer in pre_cts.tcl, for the phase rule's margin.
export PRE_CTS_TCL = $(FLOW_CONFIG_DIR)/pre_cts.tcl
export CTS_ARGS    = -sink_clustering_enable -repair_clock_nets -clk_nets ref_clk

# GLOBAL ROUTE
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_CONFIG_DIR)/pre_grt.tcl

# FLOORPLAN
export CORE_UTILIZATION  = 34
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Two sites of padding on each side ease pin access on M1 and M2. The padded cells fill the core
# above PLACE_DENSITY, so the placer spreads them evenly. A 34% core cut the detailed router's CPU
# by a fifth against 40% for the supply rules' logic (10,000 cells), and 30% gave no more.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# REPORTS
# The bench times the final layout itself, so the flow's own metrics and IR drop runs are left out.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
