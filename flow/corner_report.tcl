# Worst slack by corner and path group, setup then hold
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set fileId [open $corner_report a]
    puts $fileId "corner $corner $check"
    close $fileId
    report_checks -path_delay $check -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}

# Antennas on the final routing
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.rpt]
set fileId [open $corner_report a]
puts $fileId "antenna violating nets $antenna_nets"
close $fileId
