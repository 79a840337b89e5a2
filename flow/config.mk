PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = cal_logic
export DESIGN_NICKNAME = cal_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_logic.sv $(PROJECT_ROOT)/rtl/cal_search.sv
export SDC_FILE := $(PROJECT_ROOT)/flow/cal_logic.sdc

# The flow would take abc's target from the SDC text, where the period is a
# Tcl variable, so it is given here in picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 30517600

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl

# POWER
# The grid stops at met4 and so does routing, so the macro can cross the
# block on met5. Its nets are named vdd and vss as in the schematic.
export PDN_TCL = $(PROJECT_ROOT)/flow/pdn.tcl
export MAX_ROUTING_LAYER = met4
export PWR_NETS_VOLTAGES = vdd 1.8
export GND_NETS_VOLTAGES = vss 0.0

# KIT BUFFERS AND DRIVERS
# The input buffers already buffer the ports, and repair may neither size
# nor remove the drivers that the analog switches were simulated with.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/dont_touch.tcl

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
