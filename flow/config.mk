# ============================================================================
# config.mk  -  OpenROAD flow settings for the sequencer
# ============================================================================

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/seq.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Repair at both ends, not only at the typical library.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The libraries limit fanout to 8, and that binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export NUM_CORES = 2
export USE_FILL  = 0
