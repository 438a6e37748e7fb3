# Timing repair after the tree, with port budgets at its mean arrival
set ::clock_tree_built 1
source $::env(KADSENSE_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
