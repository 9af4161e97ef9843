source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    puts [format "slack %s %s %.4f" $corner $check [sta::worst_slack -corner $corner -$delay]]
    set ends [find_timing_paths -from [get_clocks {cmp1 cmp2}] -to [get_clocks clk] \
                -corner $corner -path_delay $delay]
    puts [format "capture %s %s %s" $corner $check [sta::format_time [[lindex $ends 0] slack] 4]]
  }
}

report_checks -path_delay max -corner slow
report_checks -path_delay min -corner fast
report_checks -from [get_clocks {cmp1 cmp2}] -path_delay max -corner slow
report_checks -from [get_clocks {cmp1 cmp2}] -path_delay min -corner fast
