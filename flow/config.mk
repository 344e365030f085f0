# ------------------------------------------------------------------------------
# config.mk: ORFS design settings of pj_mod
# ------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = pj_mod
export DESIGN_NICKNAME = pj_mod
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/pj_mod.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# The accumulator update binds setup at the slow corner, so ABC maps against the slow
# Liberty. Its target is the period less clock-to-Q, setup and derate there, given
# explicitly because the platform does not read a period set through an SDC variable.
export LIB_FILES              = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 1700

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.10

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(FLOW_DIR)/make_tracks.tcl

# Pins on the left and right edges sit beside the ring's via stacks on Metal3, where the
# detailed router took 18 iterations to clear one spacing violation.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The fill takes no decap cells, as the sign-off tool's notes on this kit advise.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
