# ==============================================================================
# config.mk                       Range decoder settings for the stock flow
# ==============================================================================

DECODER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DECODER_ROOT := $(patsubst %/,%,$(dir $(DECODER_FLOW)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME     = range_decoder
export DESIGN_NICKNAME = range_decoder
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(DECODER_ROOT)/rtl/range_decoder.sv
export SDC_FILE        = $(DECODER_FLOW)/range_decoder.sdc

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------
# The flow repairs at every corner listed here, with the platform's slow and
# fast Liberty files.
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and routing
# ------------------------------------------------------------------------------
# The stock grid's TopMetal1 straps need a core about 60 um wide, far more than
# the cells take.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.60
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# The platform's tracks miss the cell grid, so Metal1 to Metal5 get tracks on
# the cell pitch (0.48 um by 0.42 um).
export MAKE_TRACKS   = $(DECODER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DECODER_FLOW)/fastroute.tcl

export OR_SEED = 42
