#-------------------------------------------------------------------------------------------
# post_cts.tcl              Timing repair against the built clock tree
#-------------------------------------------------------------------------------------------
# The flow's own repair after the tree is skipped: the SDC is read again once the clock is
# propagated, then setup and hold are repaired and the cells legalised.
set ::clock_tree_built 1
source $::env(IBACS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
