# pdcycle: power-down entered while the macro runs, then left again.
# Prints the delay from pd's rise to ready's fall, the core's parked levels
# at the end of the power-down (memory gates and io nodes, distance from their
# rail in % of the supply), and, from the second release of pd, the rise of ready and the
# first delivered sample after which every sample lies within 0.25% of the
# last one.
# usage: tclsh benches/post/pdcycle.tcl WAVEFORM

source [file join [file dirname [info script]] .. lib samples.tcl]

set table [samples::table [lindex $argv 0]]
set vdd [samples::supply vdd]
set vdd12 [samples::supply vdd12]
set t [measure::column $table time]
set pd [measure::column $table v(pd)]
set ready [measure::column $table v(ready)]

# pd: released, raised while running, released again
set falls [measure::crossings $t $pd [expr {$vdd12 / 2.0}] fall]
set rises [measure::crossings $t $pd [expr {$vdd12 / 2.0}] rise]
if {[llength $falls] < 2 || [llength $rises] < 1} {
    error "pdcycle: pd does not fall, rise and fall again"
}
set entered [lindex $rises end]
set released [lindex $falls end]
if {$entered > $released} {
    error "pdcycle: pd ends high"
}

# ready must be high before the power-down and fall with it
set ready_rises [measure::crossings $t $ready [expr {$vdd12 / 2.0}] rise]
if {[llength $ready_rises] < 2 || [lindex $ready_rises 0] > $entered} {
    error "pdcycle: ready does not rise before the power-down and again after it"
}
set ready_falls [measure::crossings $t $ready [expr {$vdd12 / 2.0}] fall]
set fall ""
foreach edge $ready_falls {
    if {$edge > $entered && $edge < $released} {
        set fall $edge
        break
    }
}
if {$fall eq ""} {
    error "pdcycle: ready does not fall in the power-down"
}
samples::say t_ready_fall_ns [expr {($fall - $entered) * 1e9}]

# the parked core, 2 ns before the release: each node's distance from the rail
# it is parked at, in % of the supply (NMOS side at vss, PMOS side at vdd)
set probe [expr {$released - 2e-9}]
foreach {name node rail} {ngate_park_pct v(xdut.xcore.ngate) 0 pgate_park_pct v(xdut.xcore.pgate) 1
        nio_park_pct v(xdut.xcore.nio) 0 pio_park_pct v(xdut.xcore.pio) 1} {
    set level [expr {[measure::at $t [measure::column $table $node] $probe] / $vdd}]
    samples::say $name [expr {100.0 * abs($level - $rail)}]
}

# from the second release on, as in wakeup
set again [samples::ready_time $table $vdd12]
set pairs [samples::pairs $table $vdd $released]
set delivered {}
foreach pair $pairs {
    lappend delivered [lindex $pair 3]
}
set first [measure::settled_index $delivered 0.0025]
if {$first >= [llength $delivered] - 3} {
    error "pdcycle: the output settles only in the last samples of the run"
}
set valid [lindex $pairs $first 2]
set final [lindex $delivered end]
set worst 0.0
foreach pair $pairs {
    if {[lindex $pair 2] > $again} {
        set error [expr {100.0 * abs([lindex $pair 3] - $final) / abs($final)}]
        set worst [expr {max($worst, $error)}]
    }
}
samples::say t_ready_ns [expr {($again - $released) * 1e9}]
samples::say t_valid_ns [expr {($valid - $released) * 1e9}]
samples::say t_wake_ns [expr {(max($again, $valid) - $released) * 1e9}]
samples::say after_ready_worst_pct $worst
samples::say in_headroom_v [expr {$vdd - [tcl::mathfunc::max {*}[measure::column $table v(in)]]}]
