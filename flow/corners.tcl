# worst slack of each corner, appended to the final report
set rpt [open $::env(REPORTS_DIR)/6_finish.rpt a]
foreach corner $::env(CORNERS) {
  puts $rpt "\n=========================================================================="
  puts $rpt "finish worst slack corner $corner"
  puts $rpt "--------------------------------------------------------------------------"
  puts $rpt "setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $rpt "hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $rpt
