# Timing repair after the clock tree

# Read the port budgets again against the built tree, then repair both corners.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
