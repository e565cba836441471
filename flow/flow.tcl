# The sequencer through the stock OpenROAD flow from a clean build/flow; prints violations and slack at slow and fast.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set log [file join $work flow.log]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  if {![file isfile $path]} { fail "missing report $path" }
  set f [open $path]
  set text [read $f]
  close $f
  return $text
}

foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} { fail "$name is not set to a folder" }
}
set makefile [file join $::env(FLOW_HOME) Makefile]

# clean run, one stage at a time (config.mk gives each two cores)
file delete -force $work
file mkdir $work
cd $work
set command [list make -j1 --file=$makefile DESIGN_CONFIG=[file join $root flow config.mk] finish]
if {[catch {exec {*}$command >$log 2>@1}]} {
  fail "make failed, see $log:\n[join [lrange [split [string trimright [read_text $log]] \n] end-20 end] \n]"
}

set suffix ihp-sg13g2/huitra_seq/base
set reports [file join $work reports $suffix]

# Detailed router's final DRC report: one "violation type" line for each violation.
set drc 0
foreach line [split [read_text [file join $reports 5_route_drc.rpt]] \n] {
  if {[regexp {^\s*violation type: } $line]} {
    incr drc
  } elseif {![regexp {^\s*$|^\s*(srcs|comment|congestion information): |^\s*bbox = .* on Layer } $line]} {
    fail "unparsed line in 5_route_drc.rpt: $line"
  }
}

# check_antennas on the final design, its count of violating nets
set antennas {}
foreach line [split [read_text [file join $work logs $suffix 6_report.log]] \n] {
  if {[regexp {ANT-0002\]\s+Found (\d+) net violations} $line -> count]} { lappend antennas $count }
}
if {[llength $antennas] != 1} { fail "6_report.log holds [llength $antennas] check_antennas counts, not one" }

# Worst setup and hold path ends at each corner, final design with its parasitics
set heading ""
set slack [dict create]
foreach line [split [read_text [file join $reports 6_corners.rpt]] \n] {
  if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
    set heading [list $corner $check]
  } elseif {[regexp {^\S+ \(\S+\)\s+-?[0-9.]+\s+-?[0-9.]+\s+(-?[0-9.]+) \((MET|VIOLATED)\)$} $line -> value]} {
    if {$heading eq ""} { fail "path end before a heading in 6_corners.rpt: $line" }
    if {![dict exists $slack {*}$heading] || $value < [dict get $slack {*}$heading]} { dict set slack {*}$heading $value }
  } elseif {![regexp {^\s*$|^(max_delay/setup|min_delay/hold) group \S+$|^\s+Required\s+Actual$|^Endpoint\s+Delay\s+Delay\s+Slack$|^-+$} $line]} {
    fail "unparsed line in 6_corners.rpt: $line"
  }
}
foreach corner {slow fast} {
  foreach check {setup hold} {
    if {![dict exists $slack $corner $check]} { fail "no $check path end at the $corner corner in 6_corners.rpt" }
  }
}

puts "violations = [expr {$drc + [lindex $antennas 0]}]"
foreach corner {slow fast} {
  set worst [expr {min([dict get $slack $corner setup], [dict get $slack $corner hold])}]
  puts "slack_${corner}_ns = $worst"
}
