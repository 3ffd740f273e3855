# ==============================================================================
# config.mk             Decoder and trim register settings for the stock flow
# ==============================================================================

LOGIC_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_ROOT := $(patsubst %/,%,$(dir $(LOGIC_FLOW)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME     = essmir_logic
export DESIGN_NICKNAME = essmir_logic
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(LOGIC_ROOT)/rtl/essmir_logic.sv \
                         $(LOGIC_ROOT)/rtl/range_decoder.sv \
                         $(LOGIC_ROOT)/rtl/trim_register.sv
export SDC_FILE        = $(LOGIC_FLOW)/essmir_logic.sdc

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------
# The flow repairs at every corner listed here, with the platform's slow and
# fast Liberty files.
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Liberty's fanout limit of 8 binds the clock trees too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Floorplan and routing
# ------------------------------------------------------------------------------
# The trim register takes about 4,000 um2 of cells, so the core is about 40%
# full.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 17.5 17.5 122.5 122.5
export PLACE_DENSITY = 0.60
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# The platform's tracks miss the cell grid, so Metal1 to Metal5 get tracks on
# the cell pitch (0.48 um by 0.42 um).
export MAKE_TRACKS   = $(LOGIC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW)/fastroute.tcl

export OR_SEED = 42
