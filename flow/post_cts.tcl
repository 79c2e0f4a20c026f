# Repair after the clock tree
# Re-read the constraints with the tree built, so that the ports count from its mean arrival.
set ::clock_tree_built 1
source $::env(BIST_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
