# FIGURES FOR THE RUN SCRIPT
# Slack is read one corner at a time from the extracted parasitics that the final report loaded.
set figures [open $::env(REPORTS_DIR)/6_nukspur_figures.rpt w]

foreach corner $::env(CORNERS) {
  puts $figures "setup_slack_ns_$corner = [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $figures "hold_slack_ns_$corner = [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# A signal net with two or more pins and no wire is unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $figures "unrouted_nets = $unrouted"

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![[$inst getMaster] isFiller] && [[$inst getMaster] getType] != "CORE_WELLTAP" } {
    incr cells
  }
}
puts $figures "cells = $cells"
close $figures

report_checks -path_delay max -corner slow -group_path_count 5 -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_nukspur_setup_slow.rpt
report_checks -path_delay min -corner fast -group_path_count 5 -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_nukspur_hold_fast.rpt
