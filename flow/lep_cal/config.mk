# lep_cal through the stock OpenROAD flow on sky130hd

LEP_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LEP_ROOT := $(abspath $(LEP_FLOW_DIR)/../..)
PDK_ROOT ?= /opt/pdk
LEP_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lep_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(LEP_ROOT)/rtl/lep_cal.sv
export SDC_FILE = $(LEP_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# About 85 cells before buffering, in a core that still takes two pairs of
# the platform's power straps each way.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.5

# Timing corners
# Repair and the final report see both; the kit has no 125 C view, so the slow
# one is ss at 100 C and 1.60 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LEP_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LEP_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(LEP_FLOW_DIR)/corner_slack.tcl

export NUM_CORES ?= $(shell nproc)
