# Worst slack of each corner

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# Load the extracted parasitics
log_cmd read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

proc append_line { path text } {
  set handle [open $path a]
  puts $handle $text
  close $handle
}

# Report each corner on its own
# The flow's own worst slack merges the corners, so each corner is reported
# here from the routed database to show which one binds.
set report $::env(REPORTS_DIR)/corner_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    append_line $report "corner $corner $check"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}
puts "corner_slack: wrote $report"
