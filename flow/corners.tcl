# POST_FINAL_REPORT_TCL of the stock flow. The flow's own report (6_finish.rpt and its metrics)
# gives the worst slack over both corners at once, so this runs the same OpenSTA path report
# once for each corner, in the final report's session (routed design, extracted SPEF, the
# flow's SDC with its derate): the worst path of each group, max (setup) then min (hold).
# flow/run.tcl parses these files.
foreach corner $::env(CORNERS) {
  set filename $::env(REPORTS_DIR)/6_finish_$corner.rpt
  puts "per-corner timing: $filename"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4 > $filename
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4 >> $filename
}
