# Port budgets count from the built tree's mean arrival, so read them again
# before the repair.
set ::clock_tree_built 1
source $::env(LUMEN_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
