# Traga decoder timing repair after the clock tree

# reread the constraints against the built tree
set ::clock_tree_built 1
source $::env(TRAGA_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
