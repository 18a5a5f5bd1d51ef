# ------------------------------------------------------------------------------
# post_cts.tcl  -  timing repair after the clock tree
# ------------------------------------------------------------------------------

# The constraints are read again so that the ports are timed against the
# propagated tree rather than an ideal clock.
set ::clock_tree_built 1
source $::env(DAC_LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose

estimate_parasitics -placement
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
