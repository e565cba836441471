# func: every delivered sample of the pattern against the input sample
# taken one period earlier; the worst error in percent of the sample.
# The input samples must be the pattern's values within 3 uA (the source's
# 1 MOhm takes about 1 uA), or the steps missed their slots.
# usage: tclsh benches/post/func.tcl WAVEFORM START_NS VALUE_UA...

source [file join [file dirname [info script]] .. lib samples.tcl]

set name [lindex $argv 0]
set start [expr {[lindex $argv 1] * 1e-9}]
set pattern [lrange $argv 2 end]
set count [llength $pattern]
if {$count == 0} {
    error "func: no pattern given"
}

set table [samples::table $name]
set ready [samples::ready_time $table [samples::supply vdd12]]
if {$ready > $start} {
    error "func: ready rises after the pattern starts"
}
set pairs {}
foreach pair [samples::pairs $table [samples::supply vdd] $ready] {
    if {[lindex $pair 0] > $start} {
        lappend pairs $pair
    }
}
if {[llength $pairs] < $count} {
    error "func: only [llength $pairs] of $count samples delivered"
}
set pairs [lrange $pairs 0 [expr {$count - 1}]]
foreach pair $pairs value $pattern {
    set taken [expr {[lindex $pair 1] * 1e6}]
    if {abs($taken - $value) > 3.0} {
        error "func: sample at [lindex $pair 0] s took $taken uA, not the pattern's $value uA"
    }
}
set errors [samples::errors_pct $pairs]

set k 0
foreach pair $pairs error $errors {
    incr k
    samples::say [format sample%02d_error_pct $k] $error
}
samples::say t_ready_ns [expr {$ready * 1e9}]
samples::say worst_error_pct [expr {abs([measure::worst $errors])}]
