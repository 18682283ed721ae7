set report $::env(REPORTS_DIR)/6_finish.rpt

proc report_heading { report title } {
  set stream [open $report a]
  puts $stream "\n=========================================================================="
  puts $stream "finish $title"
  puts $stream "--------------------------------------------------------------------------"
  close $stream
}

# WORST SLACK AT EACH CORNER
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_heading $report "report_checks -path_delay $delay -scenes $corner"
    report_checks -path_delay $delay -scenes $corner -format end >> $report
  }
}

# PLACEMENT AND ROUTING
set block [ord::get_db_block]

set unplaced 0
foreach inst [$block getInsts] {
  if {![$inst isPlaced]} { incr unplaced }
}

# A signal net with two or more terminals and no wire is unrouted
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}

report_heading $report "placement and routing"
set stream [open $report a]
puts $stream "unplaced instances $unplaced"
puts $stream "unrouted nets $unrouted"
close $stream
