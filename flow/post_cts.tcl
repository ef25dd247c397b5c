# SDC_FILE is unset in this stage, so the constraints come by their own name.
set ::clock_tree_built 1
source $::env(VENBIA_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
