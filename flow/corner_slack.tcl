# WORST PATHS AT EACH CORNER
# The stock final report gives the worst path over both corners only, so each corner is
# reported on its own here, from the extracted parasitics that the final report has read.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set stream [open $corner_report a]
    puts $stream "\n=========================================================================="
    puts $stream "finish corner $corner report_checks -path_delay $side"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -scenes $corner -path_delay $side -format full_clock_expanded \
      -fields {slew cap input net fanout} -digits 4 >> $corner_report
  }
}
