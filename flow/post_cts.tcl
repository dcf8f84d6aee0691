set ::clock_tree_built 1
source $::env(LOGIC_SDC)
# loads set after the estimate need it again
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
