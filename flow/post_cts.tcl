# timing repair after the clock trees, at both corners
set ::clock_tree_built 1
read_sdc $::env(REGISTER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
