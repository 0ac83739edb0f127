# Sequencer on ihp-sg13g2

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

JUJRA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
JUJRA_ROOT := $(abspath $(JUJRA_FLOW)/..)

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(JUJRA_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(JUJRA_FLOW)/constraint.sdc

# Time the slow and fast corners together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60

# Route on the cells' own grid
export MAKE_TRACKS   = $(JUJRA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(JUJRA_FLOW)/fastroute.tcl

# Keep every clock buffer within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill with filler cells only. The platform's own list also holds decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
