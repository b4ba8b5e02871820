# timing repair after the tree, with the clock path kept as drawn
set_dont_touch [get_cells {clock_stop clock_gate}]
repair_timing_helper
detailed_placement
check_placement -verbose
