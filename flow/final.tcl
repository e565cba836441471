# Final design with its extracted parasitics: worst path ends at each corner, and antennas
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
file delete $report
foreach corner $::env(CORNERS) {
  foreach {side check} {max setup min hold} {
    set out [open $report a]
    puts $out "corner $corner $check"
    close $out
    report_checks -path_delay $side -scenes $corner -format end -digits 4 -no_line_splits >> $report
  }
}

check_antennas -report_file [file join $::env(REPORTS_DIR) 6_antennas.log]
