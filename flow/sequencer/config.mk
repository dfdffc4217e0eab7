# sequencer on sky130hd, for the stock OpenROAD-flow-scripts Makefile

SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(SEQUENCER_DIR)/../..)
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# About 90 cells. A core of about 50 um carries two of the grid's met4 and
# met5 stripes, which are 27 um apart.
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# timing corners
# These two libraries are the extremes of the kit: at 1.6 V the ss cells are
# slower cold than hot, and at 1.95 V the ff cells are faster hot than cold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Port delays count from the built tree, so timing is repaired after the SDC
# is read again in post_cts.tcl. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(SEQUENCER_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(SEQUENCER_DIR)/corners.tcl
