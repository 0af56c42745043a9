# timing repair after the tree, with the SDC read again for its propagated clock
set ::clock_tree_built 1
read_sdc $::env(STEER_SDC)
source $::env(STEER_FLOW_DIR)/padding.tcl
repair_timing_helper
detailed_placement
check_placement -verbose
