# Run after the flow's final report, with its extracted parasitics read, and write
# the worst slack of each library corner and the electrical violations.
set report [open $::env(REPORTS_DIR)/6_figures.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    # An unconstrained design gives 1e30, which the reader refuses.
    set slack [sta::worst_slack_scene $scene $min_max]
    puts $report [format "%s %s_slack_ns %.4f" $corner $check [expr {$slack * 1e9}]]
  }
}
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"
close $report
