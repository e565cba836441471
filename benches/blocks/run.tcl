#!/usr/bin/env tclsh
# Runs one block bench at one corner, outside sign-off, in its own folder.
# usage: tclsh benches/blocks/run.tcl DECK CORNER [RUNDIR]
# The deck may use $ROOT for the project's root and reads {vdd} and {vdd12}.

set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv deck corner rundir
if {$deck eq "" || $corner eq ""} {
    puts stderr "usage: run.tcl DECK CORNER \[RUNDIR\]"
    exit 2
}

# Corners as in signoff/huitra.limits.toml, plus the crossings run outside CI
set corners {
    tt      {tt 3.3  27  1.2  typ typ}
    ss_cold {ss 2.97 -20 1.08 wcs wcs}
    ff_hot  {ff 3.63 85  1.32 bcs bcs}
    sf_hot  {sf 2.97 85  1.08 typ typ}
    fs_cold {fs 3.63 -20 1.32 typ typ}
    sf_cold_x {sf 3.63 -20 1.08 typ typ}
    fs_hot_x  {fs 2.97 85  1.32 typ typ}
    tt_lo   {tt 2.97 27  1.2  typ typ}
    tt_hi   {tt 3.63 27  1.2  typ typ}
}
if {![dict exists $corners $corner]} {
    puts stderr "unknown corner $corner: one of [dict keys $corners]"
    exit 2
}
lassign [dict get $corners $corner] process vdd temp vdd12 res cap

if {$rundir eq ""} {
    set rundir [file join $root build blocks [file rootname [file tail $deck]] $corner]
}
file mkdir $rundir
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

set init [open [file join $rundir .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
foreach lib [lsort [glob $osdi/*.osdi]] { puts $init "osdi $lib" }
close $init

set dio [expr {$process in {ss ff} ? $process : "tt"}]
set header [join [list \
    ".lib $models/cornerMOSlv.lib mos_$process" \
    ".lib $models/cornerMOShv.lib mos_$process" \
    ".lib $models/cornerRES.lib res_$res" \
    ".lib $models/cornerCAP.lib cap_$cap" \
    ".lib $models/cornerHBT.lib hbt_typ" \
    ".lib $models/cornerDIO.lib dio_$dio" \
    ".temp $temp" \
    ".param vdd=$vdd vdd12=$vdd12"] \n]

set in [open $deck]
set text [read $in]
close $in
set text [string map [list {$ROOT} $root] $text]
set body [join [lrange [split $text \n] 1 end] \n]

set out [open [file join $rundir deck.sp] w]
puts $out "* [file tail $deck] at $corner\n$header\n$body"
close $out

cd $rundir
set status [catch {exec ngspice -b deck.sp >& run.log} result]
set log [open run.log]
set text [read $log]
close $log
puts -nonewline $text
if {$status || [regexp -line {^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!} $text]} {
    puts stderr "run.tcl: $deck at $corner failed, see $rundir/run.log"
    exit 1
}
