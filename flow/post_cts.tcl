# =============================================================================
# post_cts.tcl                         constraints on the tree, then repair
# =============================================================================

# The SDC is read again on the built tree before repair. The flow's own
# repair is skipped (SKIP_CTS_REPAIR_TIMING), since its port budgets would
# still count from the ideal clock.
set ::clock_tree_built 1
source $::env(CTRL_SDC)

repair_timing_helper
detailed_placement
