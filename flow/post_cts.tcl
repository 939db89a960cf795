# After the clock tree: read the SDC again with the tree built, then repair timing at both corners.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
