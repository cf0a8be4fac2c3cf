# SDC_FILE is no longer set at this stage, so the path comes under its own name.
set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
