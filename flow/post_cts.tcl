# The SDC is read again once the tree is built, so that repair sees propagated clocks. The
# flow has dropped SDC_FILE by now, hence the second name.
set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
