# ==============================================================================
# config.mk
# OpenROAD flow settings of the frame counter
# ==============================================================================

TALLY_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
KIT_LIBS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = tally_counter
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(TALLY_ROOT)/rtl/tally_counter.sv
export SDC_FILE           = $(TALLY_ROOT)/flow/tally_counter/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC would take the first period in the SDC, the 30 us of CLK, so it is given
# the PULSE period instead.
export ABC_CLOCK_PERIOD_IN_PS = 8000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 40

# Hold is repaired with some margin, because the figures time each corner in
# a session of its own and can differ slightly from the flow's timing.
export HOLD_SLACK_MARGIN  = 0.1

export PRE_DETAIL_PLACE_TCL = $(TALLY_ROOT)/flow/tally_counter/padding.tcl
export PRE_CTS_TCL          = $(TALLY_ROOT)/flow/tally_counter/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TALLY_ROOT)/flow/tally_counter/padding.tcl
