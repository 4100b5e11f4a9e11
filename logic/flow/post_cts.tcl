# Port delays count from the mean clock arrival of the built tree, so the SDC
# is read again before timing repair.
set ::clock_tree_built 1
source $::env(GAIN_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
