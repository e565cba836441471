# wakeup: time from the release of pd to the later of ready and the first
# delivered sample after which every sample lies within 0.25% of the last.
# Every sample delivered after ready must lie within that band too.
# usage: tclsh benches/post/wakeup.tcl WAVEFORM

source [file join [file dirname [info script]] .. lib samples.tcl]

set table [samples::table [lindex $argv 0]]
set vdd [samples::supply vdd]
set vdd12 [samples::supply vdd12]
set t [measure::column $table time]

# pd's last fall: the nodes jump as the supplies come up, and pd can cross
# half the supply for a moment there
set pd [measure::column $table v(pd)]
set released [measure::crossings $t $pd [expr {$vdd12 / 2.0}] fall]
if {[llength $released] == 0 || [lindex $pd end] > $vdd12 / 2.0} {
    error "wakeup: pd is never released"
}
set released [lindex $released end]
set ready [samples::ready_time $table $vdd12]

# every delivered sample from the release on
set pairs [samples::pairs $table $vdd $released]
set delivered {}
foreach pair $pairs {
    lappend delivered [lindex $pair 3]
}
set first [measure::settled_index $delivered 0.0025]
if {$first >= [llength $delivered] - 3} {
    error "wakeup: the output settles only in the last samples of the run"
}
set valid [lindex $pairs $first 2]
set final [lindex $delivered end]

set worst 0.0
foreach pair $pairs {
    if {[lindex $pair 2] > $ready} {
        set error [expr {100.0 * abs([lindex $pair 3] - $final) / abs($final)}]
        set worst [expr {max($worst, $error)}]
    }
}

samples::say t_ready_ns [expr {($ready - $released) * 1e9}]
samples::say t_valid_ns [expr {($valid - $released) * 1e9}]
samples::say t_wake_ns [expr {(max($ready, $valid) - $released) * 1e9}]
samples::say after_ready_worst_pct $worst
samples::say in_headroom_v [expr {$vdd - [tcl::mathfunc::max {*}[measure::column $table v(in)]]}]

# two macros on clocks 100 ps apart start their rings on the same edge (the
# second one's sequencer stands for it, benches/wakeup.sp)
set starts {}
foreach name {v(xdut.s3) v(s3_2)} {
    set edges [measure::crossings $t [measure::column $table $name] [expr {$vdd12 / 2.0}] rise]
    if {[llength $edges] == 0} {
        error "wakeup: $name never rises"
    }
    lappend starts [lindex $edges 0]
}
samples::say ring_skew_ns [expr {abs([lindex $starts 1] - [lindex $starts 0]) * 1e9}]
