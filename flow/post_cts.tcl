# ----------------------------------------------------------------------
# post_cts.tcl  timing repair against the built clock tree
# ----------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(LV_SDC_FILE)

repair_timing_helper

# tie-cell padding stays set from the step's pre hook
detailed_placement
check_placement -verbose

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
