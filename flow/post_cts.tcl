# timing repair after the tree, with the constraints read as for a built tree
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
