# Culvet wake-up sequencer on sky130hd, for the stock flow in $(FLOW_HOME)

CULVET_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CULVET_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = culvet_seq
export DESIGN_NICKNAME = culvet_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(CULVET_FLOW)/../rtl/culvet_seq.sv
export SDC_FILE = $(CULVET_FLOW)/culvet_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the first -period of the SDC as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 30517578

# corners
# VCCD runs from 1.6 to 1.95 V over 0 to 70 C. At 1.6 V the cold library is
# the slower one, and at 1.95 V the cold one is the faster.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CULVET_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CULVET_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.55

# Timing repair after the tree runs from post_cts.tcl, once the SDC has set
# the port budgets against the built tree. SDC_FILE is unset by then, so the
# script takes the SDC from CULVET_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CULVET_FLOW)/post_cts.tcl
export CULVET_SDC = $(SDC_FILE)

# tie cells
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CULVET_FLOW)/tie_padding.tcl
export PRE_DETAIL_PLACE_TCL = $(CULVET_FLOW)/tie_padding.tcl
export PRE_CTS_TCL = $(CULVET_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CULVET_FLOW)/tie_padding.tcl

export NUM_CORES ?= 2
