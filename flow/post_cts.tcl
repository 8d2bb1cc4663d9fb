# ----------------------------------------------------------------------------
# post_cts.tcl  timing repair after the clock tree
# ----------------------------------------------------------------------------

# Constraints again, with the tree built
set ::clock_tree_built 1
read_sdc $::env(TCR_SDC)
estimate_parasitics -placement

# Setup and hold repair at both corners
repair_timing_helper

detailed_placement
check_placement -verbose
