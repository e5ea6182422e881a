LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_RTL_DIR := $(abspath $(LOGIC_FLOW_DIR)/../rtl)

export DESIGN_NAME = naplo_logic
export DESIGN_NICKNAME = naplo_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(LOGIC_RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc

# The SDC gives its periods as variables, which the flow's scan for ABC's
# target can't read. clk80 has 12 ns, fb2 and pclk 10 ns.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# the stock flow repairs one corner unless both are named
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Port budgets count from the built tree, so timing is repaired only after the
# SDC has been read again in the post-CTS hook. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/post_cts.tcl
export NAPLO_SDC = $(LOGIC_FLOW_DIR)/constraint.sdc

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# tracks on the cells' grid
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, so no decap cells: their Metal1 supply
# shapes reach into the row where routes may already run.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
