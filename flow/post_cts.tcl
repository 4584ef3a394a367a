# Port budgets after the clock tree step
set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)
repair_timing_helper
detailed_placement
