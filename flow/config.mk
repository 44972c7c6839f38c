# Stock OpenROAD flow settings for the wake-up sequencer
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = soalume_sequencer
export PLATFORM = sky130hd
export WORK_HOME = $(PROJECT_ROOT)/build/flow

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/soalume_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/soalume_sequencer.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

export OR_SEED = 7
export NUM_CORES ?= 2
