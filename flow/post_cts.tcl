# SDC_FILE is gone by this step, so the SDC comes in under IMARO_SDC
set ::clock_tree_built 1
source $::env(IMARO_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
