read_db $env(RESULTS)/6_final.odb
foreach lib $env(LIBERTY) {
  read_liberty $lib
}
read_spef $env(RESULTS)/6_final.spef
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

puts "endpoints [llength [all_registers -edge_triggered -data_pins]]"
puts "setup_slack [sta::worst_slack_cmd max]"
puts "hold_slack [sta::worst_slack_cmd min]"
