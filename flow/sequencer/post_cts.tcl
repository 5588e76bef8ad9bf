# ==============================================================================
# post_cts.tcl : timing repair once the clock tree is built
# ==============================================================================

# Read the constraints again so that the port delays count from the tree.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
