FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_FOLDER)))
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rx_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# yosys's own reader stops on a return inside a function
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 8000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# timing repair once the tree is built, against port delays that follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export IMARO_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/corner_slack.tcl
