PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = cal_search
export DESIGN_NICKNAME = cal_search
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_search.sv
export SDC_FILE := $(PROJECT_ROOT)/flow/cal_search.sdc

# The flow would take abc's target from the SDC text, where the period is a
# Tcl variable, so it is given here in picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 30517600

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# SDC_FILE is gone from the environment by clock tree synthesis, so the
# post-CTS hook and the report step find the constraints under this name.
export PROJECT_SDC := $(SDC_FILE)
