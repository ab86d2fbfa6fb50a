export DESIGN_NAME = ls_seq
export PLATFORM = sky130hd

export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/ls_seq.sv
export SDC_FILE = $(PROJECT_DIR)/flow/ls_seq.sdc

# TIMING CORNERS
# VDDL spans 1.62 to 1.98 V over -40 to 85 C, so the nearest kit views outside that range are used.
export KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is kept 12 um inside the die on every side, which leaves room for the deep n-well's
# ring that flow/dnwell.tcl draws after routing. Pins stay off the left and right edges, where
# the ring meets the VPWR rails.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 12 12.24 48 47.6
export PLACE_DENSITY = 0.4
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Magic's rules find licon.8a in the kit's clkdlybuf4s15_1, which buffer_ports would otherwise pick.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1

export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl
