# elkarb controller on sg13g2_stdcell

ELKARB_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = elkarb_ctrl
export PLATFORM    = ihp-sg13g2

# Design sources
export VERILOG_FILES      = $(ELKARB_ROOT)/rtl/elkarb_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ELKARB_ROOT)/flow/constraint.sdc

# Timing corners
# The product runs from 1.08 to 1.32 V, so the kit's slow and fast libraries bound it.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core ring on TopMetal1 and TopMetal2 takes the 17.5 um margin round the core.
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 17.5 17.5 102.5 102.5
export IO_CONSTRAINTS = $(ELKARB_ROOT)/flow/pins.tcl

# Routing tracks
# The platform's own tracks miss the cell grid, so Metal1 to Metal5 get 0.48 um in x (the site width)
# and 0.42 um in y (a ninth of the row height).
export MAKE_TRACKS   = $(ELKARB_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ELKARB_ROOT)/flow/fastroute.tcl

# Place
export PLACE_DENSITY = 0.60

# Clock tree
# The Liberty fanout limit of 8 binds every clock buffer, so clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# Route and finish
export DETAILED_ROUTE_END_ITERATION = 64

# Fill with filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
