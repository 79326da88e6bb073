export DESIGN_NAME = sevtile_ctrl
export DESIGN_NICKNAME = sevtile_ctrl
export PLATFORM = sky130hd

SEVTILE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(SEVTILE_ROOT)/rtl/sevtile_ctrl.sv
export SDC_FILE = $(SEVTILE_ROOT)/flow/sevtile_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's half adders take 0.67 ns from A to SUM at the slow corner, and synthesis would map the
# FB counter's carries onto them.
export ADDER_MAP_FILE :=

# timing corners
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
# slow is 1.60 V, below the 1.71 V floor, at -40 C, which is slower than 100 C at that supply, and fast is 1.95 V at -40 C
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3
export POST_FINAL_REPORT_TCL = $(SEVTILE_ROOT)/flow/corner_slack.tcl

# one thread, because sign-off runs every bench at once
export NUM_CORES = 1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
