# timing repair with the tree built: the sdc is read again so that it sees ::clock_tree_built
set ::clock_tree_built 1
read_sdc $::env(VINSCO_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
