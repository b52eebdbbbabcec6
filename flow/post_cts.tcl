# After the clock tree: the SDC read again with the tree built (propagated clocks), then timing
# repair at both corners and legal placement of what it inserted.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
