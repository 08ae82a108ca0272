# Repair after the clock tree

# Read the constraints again so that the port budgets count from the built
# tree's mean arrival, then repair against them.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
