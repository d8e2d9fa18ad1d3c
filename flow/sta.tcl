# Worst setup and hold slack of the routed engine at one corner: one Liberty loaded, clocks
# propagated, the flow's extracted parasitics, 5 % derate early and late.
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui $setup]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui $hold]]
puts "check_setup:"
check_setup -verbose
