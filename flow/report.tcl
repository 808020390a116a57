# Wadrota sequencer routed figures

set results $::env(RESULTS_DIR)

# load the routed block at both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb

# read the constraints against the built tree, then the extracted wiring
set ::clock_tree_built 1
source $::env(WADROTA_SDC)
read_spef $results/6_final.spef

# worst slack at each corner
foreach corner {slow fast} {
    puts "report: setup_slack_${corner}_ns = [format %.4f [worst_slack -corner $corner -max]]"
    puts "report: hold_slack_${corner}_ns = [format %.4f [worst_slack -corner $corner -min]]"
}

# Report the electrical checks before counting them: the fanout count crashes
# OpenROAD when it is the first check of a session.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "report: max_slew = [sta::max_slew_violation_count]"
puts "report: max_capacitance = [sta::max_capacitance_violation_count]"
puts "report: max_fanout = [sta::max_fanout_violation_count]"

# antenna rule on the final layout
puts "report: antenna = [check_antennas]"
