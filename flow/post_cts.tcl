# ==============================================================================
# post_cts.tcl                Port budgets from the tree, then repair
# ==============================================================================
set ::clock_tree_built 1
source $::env(GALUX_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
