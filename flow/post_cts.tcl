# repair with the ripple clocks, which exist only once the tree is built
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
