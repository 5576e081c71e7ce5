# ---------------------------------------------------------------------------
# post_cts.tcl  timing repair on the built clock tree
# ---------------------------------------------------------------------------

# The flow has dropped SDC_FILE by now, so the SDC comes under its own name.
set ::clock_tree_built 1
source $::env(FOLD_SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
