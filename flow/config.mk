FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBRARY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = test_sequencer
export DESIGN_NICKNAME = test_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/test_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/test_sequencer.sdc

# The stock flow reads the SDC's period as picoseconds, which would ask ABC for 10 ps.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40

# TIMING REPAIR
# Repair after the tree runs in post_cts.tcl, once the port delays can follow the tree.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
