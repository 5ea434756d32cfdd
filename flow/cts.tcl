# ============================================================================
# cts.tcl : timing repair against port budgets from the built tree
# ============================================================================
# The SDC's port delays count from the registers' mean clock arrival, which
# exists only once the tree is built: read it again, then repair.
set ::clock_tree_built 1
source $::env(TSIA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
