# memerr and memerr80: error of the sample delivered in the sixth period
# after ready, and the 3.3 V current over the four whole periods before it
# (the macro runs periodically by then, so the run can end just after that
# sample).
# usage: tclsh benches/post/memerr.tcl WAVEFORM

source [file join [file dirname [info script]] .. lib samples.tcl]

set table [samples::table [lindex $argv 0]]
set vdd [samples::supply vdd]
set ready [samples::ready_time $table [samples::supply vdd12]]
set pairs [samples::pairs $table $vdd $ready]
if {[llength $pairs] < 6} {
    error "memerr: only [llength $pairs] samples delivered after ready"
}

lassign [lindex $pairs 5] tin iin tout iout
set error [lindex [samples::errors_pct [list [lindex $pairs 5]]] 0]
set period [expr {[lindex $pairs 5 2] - [lindex $pairs 4 2]}]
set t [measure::column $table time]
set idd [expr {-[measure::average $t [measure::column $table vdd33#branch] [expr {$tout - 4 * $period}] $tout]}]

samples::say t_ready_ns [expr {$ready * 1e9}]
samples::say iin_ua [expr {$iin * 1e6}]
samples::say iout_ua [expr {$iout * 1e6}]
samples::say error_signed_pct $error
samples::say error_pct [expr {abs($error)}]
samples::say idd33_ua [expr {$idd * 1e6}]
