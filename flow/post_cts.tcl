# clocks of the built tree, then the stock step's timing repair
set ::clock_tree_built 1
source $::env(CUYVER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
