# Select logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Name the design and its sources
export DESIGN_NAME = bg_select
export DESIGN_NICKNAME = bg_select
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/bg_select.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair at the slow and fast ends of VCCD, timed at four corners by slack.tcl
# The slow corner is 1.60 V at 100 C and the fast one 1.95 V at -40 C, since
# the PDK has no Liberty at the 0 C and 85 C ends of the chip's range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Fix the die
# A few dozen cells would give a core narrower than the met4 and met5 strap
# pitch of the platform's grid, so the die is set by hand.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
