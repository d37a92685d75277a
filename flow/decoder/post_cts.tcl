# ----------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then timing repair
# ----------------------------------------------------------------------------

# The stock repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING), so
# that it runs here against budgets taken from the propagated clock.
set ::clock_tree_built 1
source $::env(DECODER_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
