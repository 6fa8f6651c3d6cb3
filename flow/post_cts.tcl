# Timing repair after the tree, with the port delays taken again from the built tree
set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
