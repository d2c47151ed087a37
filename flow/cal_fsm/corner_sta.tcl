# Routed block at one corner alone: worst setup and hold slack
read_db $::env(CAL_ODB)
read_liberty $::env(CAL_LIBERTY)
read_sdc $::env(CAL_SDC)
read_spef $::env(CAL_SPEF)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -slack_max 0 -group_path_count 1000 -digits 3 > $::env(CAL_SETUP_VIOLATIONS)
write_sdc $::env(CAL_SDC_OUT)

puts "corner_period_ns = [get_property [get_clocks clk] period]"
puts "corner_setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "corner_hold_slack_ns = [format %.4f [worst_slack -min]]"
