TRIM_SEARCH_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_SEARCH_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = sky130hd

export VERILOG_FILES = $(TRIM_SEARCH_FLOW)/../rtl/trim_search.sv
export SDC_FILE      = $(TRIM_SEARCH_FLOW)/trim_search.sdc

# SDC_FILE is unset before the hooks run
export TRIM_SEARCH_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export ABC_CLOCK_PERIOD_IN_PS = 31250
export ABC_AREA = 1
export ADDER_MAP_FILE :=

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(TRIM_SEARCH_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TRIM_SEARCH_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the stock repair after the tree runs before the port budgets can follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TRIM_SEARCH_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(TRIM_SEARCH_FLOW)/corner_slack.tcl
