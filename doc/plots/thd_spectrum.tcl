# Spectrum of the 128 delivered samples of a thd bench run, in dBc, for doc/plots/spectrum.gp
# usage: tclsh doc/plots/thd_spectrum.tcl RUN_FOLDER VDD VDD12 OUT
# (RUN_FOLDER: the thd run of signoff sim, which holds thd.txt; the supplies of its corner)

source [file join [file dirname [info script]] .. .. benches lib samples.tcl]

lassign $argv folder vdd vdd12 out
set ::env(SIGNOFF_VDD) $vdd
set ::env(SIGNOFF_VDD12) $vdd12
set ::env(SIGNOFF_DIR) $folder
set table [samples::table thd.txt]
set ready [samples::ready_time $table [samples::supply vdd12]]
set pairs [samples::pairs $table [samples::supply vdd] $ready]

# the thd bench's window: 4 samples of warm-up, then 128, with the tone in bin 3
if {[llength $pairs] < 132} {
    error "thd_spectrum: only [llength $pairs] samples delivered after ready"
}
set record {}
foreach pair [lrange $pairs 4 131] {
    lappend record [lindex $pair 3]
}
set powers [measure::spectrum $record]
set carrier [lindex $powers 3]
set f [open $out w]
puts $f "# frequency_mhz level_dbc (transistors, 128 samples)"
for {set bin 1} {$bin <= 64} {incr bin} {
    set power [lindex $powers $bin]
    set level [expr {$power > 0 ? 10.0 * log10($power / $carrier) : -400.0}]
    puts $f [format "%.5f %.3f" [expr {$bin * 40.0 / 128}] $level]
}
close $f
puts [format "thd_dbc = %.2f" [measure::thd_dbc $record 3]]
