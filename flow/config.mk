FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nintri_ctrl
export PLATFORM = sky130hd

# every file in rtl/, with the behavioural strobe gate swapped for kit cells
export VERILOG_FILES := $(filter-out $(ROOT)/rtl/nintri_clkgate.sv,$(sort $(wildcard $(ROOT)/rtl/*.sv))) \
    $(FLOW_DIR)/nintri_clkgate.v
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE := $(FLOW_DIR)/nintri_ctrl.sdc

# repair and report at both ends; typ only for the power report
export CORNERS = slow fast typ
export SLOW_LIB_FILES := $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES := $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYP_LIB_FILES := $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# a small tree: with clkbuf_16 and dummy loads the tree spent as much as the registers
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
    -buf_list sky130_fd_sc_hd__clkbuf_4 -sink_clustering_size 30

export PRE_FINAL_REPORT_TCL := $(FLOW_DIR)/activity.tcl
export POST_FINAL_REPORT_TCL := $(FLOW_DIR)/corners.tcl

export NUM_CORES = 2
