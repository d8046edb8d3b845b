define_corners slow fast
foreach lib $::env(SLOW_LIB) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

check_setup -verbose

# figures, then the worst paths behind them
foreach corner {slow fast} {
  puts [format "setup_slack %s = %.4f" $corner [worst_slack -max -corner $corner]]
  puts [format "hold_slack %s = %.4f" $corner [worst_slack -min -corner $corner]]
}
foreach corner {slow fast} {
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded -digits 4
}
