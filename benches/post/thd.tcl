# thd: THD of the delivered samples by DFT, after a warm-up from ready.
# usage: tclsh benches/post/thd.tcl WAVEFORM WARMUP COUNT CYCLES

source [file join [file dirname [info script]] .. lib samples.tcl]

lassign $argv name warmup count cycles
set table [samples::table $name]
set ready [samples::ready_time $table [samples::supply vdd12]]
set pairs [samples::pairs $table [samples::supply vdd] $ready]
if {[llength $pairs] < $warmup + $count} {
    error "thd: only [llength $pairs] samples delivered after ready, [expr {$warmup + $count}] wanted"
}
set record {}
foreach pair [lrange $pairs $warmup [expr {$warmup + $count - 1}]] {
    lappend record [lindex $pair 3]
}

samples::say t_ready_ns [expr {$ready * 1e9}]
samples::say thd_dbc [measure::thd_dbc $record $cycles]
