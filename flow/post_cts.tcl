# Wadrota sequencer repair after the clock tree

# time the ports against the built tree
set ::clock_tree_built 1
source $::env(WADROTA_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
