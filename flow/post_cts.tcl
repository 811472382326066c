# timing repair on the built tree
set ::clock_tree_built 1
source $::env(LUGTEC_SDC)
source $::env(FLOW_DIR)/tie_padding.tcl
repair_timing_helper
detailed_placement
check_placement -verbose
