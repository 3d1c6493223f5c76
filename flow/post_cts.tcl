# Port budgets against the built clock tree

# Read the constraints again now that the tree exists, then repair
set ::clock_tree_built 1
read_sdc $::env(CAL_CTRL_SDC)
repair_timing_helper
detailed_placement
