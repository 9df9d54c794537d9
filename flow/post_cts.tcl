# Timing repair after the tree

# Budget the ports against the built tree's mean arrival
set ::clock_tree_built 1
source $::env(QPLL_CTRL_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
