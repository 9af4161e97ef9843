source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    puts [format "slack %s %s %.4f" $corner $check [sta::worst_slack -corner $corner -$delay]]
  }
}

report_checks -path_delay max -corner slow
report_checks -path_delay min -corner fast
