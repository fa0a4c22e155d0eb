# ------------------------------------------------------------------------------
# config.mk  Stock flow settings of the gincr sequencer
# ------------------------------------------------------------------------------
GINCR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = gincr_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(GINCR_ROOT)/rtl/gincr_seq.sv
export SDC_FILE           = $(GINCR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The flow repairs every corner that it is given, so it gets both extremes.
# The derate of 5% is set in the constraints.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(GINCR_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL    = $(GINCR_ROOT)/flow/fastroute.tcl

# Decap cells placed before detailed routing break its rules on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty allows a fanout of 8, which binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Left to itself the tree builder picks sg13g2_buf_16, whose internal power
# made a quarter of the sequencer's. At 1 MHz the small buffer's slew does.
export CTS_BUF_LIST     = sg13g2_buf_2
