FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/bist.sdc

# Slow end of the macro's range, 1.62 V at 85 C, by the library beyond it;
# fast end, 1.98 V at -20 C, by the kit's nearest
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 130 cells
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Port buffers: left to itself the placer takes a delay cell, 0.46 ns at the
# slow corner on the half-cycle paths to the macro
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Hold repaired with margin for the difference between the flow's and a
# sign-off extraction
export HOLD_SLACK_MARGIN = 0.1

# The written SDC that each step reads has lost the derate, so each step
# that times reads the committed one again, before it propagates the clock
export PRE_FLOORPLAN_TCL = $(SDC_FILE)
export PRE_GLOBAL_PLACE_TCL = $(SDC_FILE)
export PRE_RESIZE_TCL = $(SDC_FILE)
export PRE_CTS_TCL = $(SDC_FILE)
export PRE_GLOBAL_ROUTE_TCL = $(SDC_FILE)
export PRE_FINAL_REPORT_TCL = $(SDC_FILE)

# Port budgets follow the tree only once a step loads it built, so timing is
# repaired after global routing rather than straight after the tree
export SKIP_CTS_REPAIR_TIMING = 1

# Worst slack at each corner, for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/run.tcl

# Threads for OpenROAD, to share the machine
export NUM_CORES = 2
