# Timing repair after the clock tree
# The port budgets count from the built tree's mean arrival, so the SDC is read again with the
# tree in place before setup and hold are repaired.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
