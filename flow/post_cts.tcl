# port delays move to the built tree's mean arrival, then setup and hold are repaired against them
set ::clock_tree_built 1
source $::env(CALIBRATOR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
