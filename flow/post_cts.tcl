# ------------------------------------------------------------------------------
# post_cts.tcl  --  timing repair on the built clock tree
# ------------------------------------------------------------------------------

# SDC_FILE is no longer set at this step, so the constraints come in under
# their own name and are read again with the tree's latencies propagated.
set ::clock_tree_built 1
source $::env(KIMPAD_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
