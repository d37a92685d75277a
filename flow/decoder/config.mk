# ----------------------------------------------------------------------------
# config.mk  stock ORFS flow settings of the decoder
# ----------------------------------------------------------------------------

DECODER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
DECODER_FLOW := $(DECODER_ROOT)/flow/decoder

export DESIGN_NAME          = decoder
export DESIGN_NICKNAME      = decoder
export PLATFORM             = ihp-sg13g2

export VERILOG_FILES        = $(DECODER_ROOT)/rtl/decoder.sv
export VERILOG_INCLUDE_DIRS = $(DECODER_ROOT)/rtl
export SDC_FILE             = $(DECODER_FLOW)/constraint.sdc

# the flow unsets SDC_FILE before the post-CTS hook sources it again
export DECODER_SDC          = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN    = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION     = 30
export PLACE_DENSITY        = 0.60

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE     = 8
export CTS_BUF_DISTANCE     = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DECODER_FLOW)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------------------------

# decap cells placed after detailed routing break the rules
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL  = $(DECODER_FLOW)/corner_slack.tcl
