here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

# the sequencer with its default parameters
export VERILOG_FILES = $(abspath $(here)/../rtl/sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/sequencer.sdc

# SDC_FILE is gone by clock tree synthesis, so the constraints travel under their own name
export SEQUENCER_SDC = $(here)/sequencer.sdc

# The kit's fastest view is 1.95 V at -40 C, a little below the top of the 1.98 V supply range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4

# tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(here)/padding.tcl
export PRE_CTS_TCL = $(here)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(here)/padding.tcl

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl
