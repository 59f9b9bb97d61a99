# Trim register on sky130hd, ORFS stock flow
# make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gustr_trim_reg
export DESIGN_NICKNAME = gustr_trim_reg
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/gustr_trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/gustr_trim_reg.sdc

# Timing corners
# The register runs from VOUT, 1.728 to 1.872 V. The kit's ss 1.60 V and ff 1.95 V
# views bracket that range with margin. At 1.60 V the ss view is slower at -40 C
# than at 100 C, and the kit has no view at 125 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# Two met4 and two met5 straps of the platform grid fit in the 50 um core.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.3

export NUM_CORES ?= $(shell nproc)

# Corner slack and routing figures for benches/flow.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
