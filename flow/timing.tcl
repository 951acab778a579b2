# one corner a session, so no figure mixes the slow and fast libraries
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set corner $::env(CORNER)
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(REPORT_DIR)/setup_$corner.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(REPORT_DIR)/hold_$corner.rpt
puts [format "setup_slack_%s_ns = %.3f" $corner [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_%s_ns = %.3f" $corner [sta::time_sta_ui [sta::worst_slack_cmd min]]]
