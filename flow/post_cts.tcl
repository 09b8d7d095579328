# ----------------------------------------------------------------------
# post_cts.tcl  Timing repair against the built clock tree
# ----------------------------------------------------------------------

# Read the SDC again with the tree in place, so that its clocks are
# propagated, then repair setup and hold at both corners.
set ::clock_tree_built 1
source $::env(KAIDEN_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
