export DESIGN_NAME = ibaref_trim_fsm
export DESIGN_NICKNAME = ibaref_trim_fsm
export PLATFORM = sky130hd

# The behavioural clock gate is replaced by the kit's integrated clock-gating cell, which
# has the same latch and AND and is timed by its own gating checks.
export VERILOG_FILES = $(IBAREF_ROOT)/rtl/ibaref_trim_fsm.sv $(IBAREF_ROOT)/flow/ibaref_clock_gate_sky130hd.sv
export SDC_FILE = $(IBAREF_ROOT)/flow/ibaref_trim_fsm.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# LIBERTY CORNERS
# VDDD runs from 1.6 to 1.95 V, which these two libraries bound.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The wider margin keeps the pins on the die edge clear of the grid's via stacks.
export CORE_UTILIZATION = 25
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# REPAIR AND ROUTING
export HOLD_SLACK_MARGIN = 0.1
export DETAILED_ROUTE_END_ITERATION = 20

# PER-CORNER SLACK
export POST_FINAL_REPORT_TCL = $(IBAREF_ROOT)/flow/corner_slack.tcl
