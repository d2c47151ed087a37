# Calibration logic on sky130hd, for the stock OpenROAD flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_fsm
export PLATFORM = sky130hd

export VERILOG_FILES ?= $(PROJECT_DIR)/rtl/cal_fsm.sv
export SYNTH_HDL_FRONTEND = slang

# The platform maps every adder onto half and full adder cells, so a counter becomes a ripple
# chain that misses 6.5 ns at the slow corner. ABC builds faster carry logic from gates.
export ADDER_MAP_FILE :=

export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timing corners
# The flow repairs setup at both slow corners and hold at the fast one, the same three that the
# bench times afterwards one at a time. The slow corner is timed cold as well as hot, because at
# 1.60 V several sky130hd cells, the OR types most, are slower at -40 C than at 100 C.
export CORNERS = slow cold fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

export NUM_CORES ?= 2
