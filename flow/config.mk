FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RTL_DIR)/pll_ctrl.sv $(RTL_DIR)/pll_sync.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is gone by the end of CTS
export PLL_CTRL_SDC       = $(FLOW_DIR)/constraint.sdc

# The platform's sed would take the first -period in the SDC; the fastest clock is div_clk.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# No decap cells among the fillers
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
