read_db $::env(STA_RESULTS)/6_final.odb
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_RESULTS)/6_final.spef

# worst paths and limits, for the reader
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# figures
puts "corner = $::env(STA_CORNER)"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
