# Routed timing at one corner

read_liberty $::env(LIBERTY)
read_db $::env(ROUTED_ODB)
read_sdc $::env(TIMED_SDC)

# extract the routed nets
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# report the worst paths
puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
