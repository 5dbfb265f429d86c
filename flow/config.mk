# gayqo_ctrl on sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = gayqo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
# The ripple adder map is left out, because in an earlier trial it cost about 2 ns at the slow corner.
export ADDER_MAP_FILE :=

# Floorplan and repair
export CORE_UTILIZATION = 40
export HOLD_SLACK_MARGIN = 0.1

# Placement
# One site of padding on each side of every cell keeps the pin stubs of neighbours apart. Abutted at a
# density of 0.6, detailed routing started from about 3,000 violations, most of them met1 shorts between
# nets beside the pins, and pin access took twice as long.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Global routing
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl
