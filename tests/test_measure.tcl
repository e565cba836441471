# Tests of the benches' measurements: known answers, both orders where a
# worst is picked, and inputs that must be refused.

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib samples.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Sine record of n samples: carrier in `cycles`, plus {harmonic amplitude} pairs
proc record {n cycles harmonics} {
    set pi [expr {acos(-1)}]
    set found {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {50e-6 + 20e-6 * sin(2 * $pi * $cycles * $k / $n)}]
        foreach {h a} $harmonics {
            set x [expr {$x + 20e-6 * $a * sin(2 * $pi * $h * $cycles * $k / $n + 0.3)}]
        }
        lappend found $x
    }
    return $found
}

# A bench-like waveform: the macro and the load sample on falling pae
# edges every `period`; the load receives the input of one period earlier
# times (1 + gain); ready rises at `ready`.
proc waveform {period count gain ready {edge fall}} {
    set step [expr {$period / 50.0}]
    set vdd 3.3
    set names {time vimeas#branch vomeas#branch v(xdut.pae) v(lpae) v(ready)}
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set total [expr {int(($count + 1) * 50)}]
    for {set k 0} {$k <= $total} {incr k} {
        set t [expr {$k * $step}]
        set phase [expr {fmod($t, $period) / $period}]
        set high [expr {$edge eq "fall" ? ($phase < 0.6 ? $vdd : 0.0) : ($phase < 0.6 ? 0.0 : $vdd)}]
        set slot [expr {int($t / $period)}]
        set in [expr {(40 + 10 * ($slot % 3)) * 1e-6}]
        set previous [expr {(40 + 10 * (($slot + 2) % 3)) * 1e-6}]
        set out [expr {$phase < 0.8 ? $previous * (1 + $gain) : 0.0}]
        dict lappend table time $t
        dict lappend table vimeas#branch $in
        dict lappend table vomeas#branch $out
        dict lappend table v(xdut.pae) $high
        dict lappend table v(lpae) $high
        dict lappend table v(ready) [expr {$t > $ready ? 1.2 : 0.0}]
    }
    return $table
}

test crossings-fall {falling edges of a triangle, not its rising ones} -body {
    set edges [measure::crossings {0 1 2 3 4} {0 2 0 2 0} 1.0 fall]
} -result {1.5 3.5}

test crossings-rise {rising edges of the same triangle} -body {
    measure::crossings {0 1 2 3 4} {0 2 0 2 0} 1.0 rise
} -result {0.5 2.5}

test crossings-direction {a direction that is neither rise nor fall is refused} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test at-interpolates {a value between two points} -body {
    near [measure::at {0 1 2} {0 10 30} 1.5] 20.0 1e-12
} -result 1

test at-outside {an instant outside the waveform is refused} -body {
    measure::at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {*outside*}

test average-square {mean of a square wave over whole periods} -body {
    set t {0 0.999 1 1.999 2 2.999 3 3.999 4}
    set v {4 4 0 0 4 4 0 0 4}
    near [measure::average $t $v 0 4] 2.0 2e-3
} -result 1

test average-half {a factor of 2 in the window is seen} -body {
    set t {0 1 2 3 4}
    set v {0 0 2 2 2}
    near [measure::average $t $v 2 4] 2.0 1e-12
} -result 1

test errors-sign {an output above its input is a positive error} -body {
    set e [measure::errors_pct {50e-6 50e-6} {50.1e-6 49.9e-6}]
    list [near [lindex $e 0] 0.2 1e-9] [near [lindex $e 1] -0.2 1e-9]
} -result {1 1}

test errors-count {unequal record lengths are refused} -body {
    measure::errors_pct {50e-6 50e-6} {50e-6}
} -returnCodes error -match glob -result {*2 input samples*}

test worst-first {the worst stands first} -body {
    measure::worst {-0.3 0.1 0.2}
} -result -0.3

test worst-last {the worst stands last} -body {
    measure::worst {0.1 0.2 -0.3}
} -result -0.3

test worst-positive {a positive worst keeps its sign} -body {
    list [measure::worst {0.3 -0.1}] [measure::worst {-0.1 0.3}]
} -result {0.3 0.3}

test worst-empty {nothing to pick from is refused} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*nothing*}

test thd-second {a second harmonic 1% of the carrier reads -40 dBc} -body {
    near [measure::thd_dbc [record 128 3 {2 0.01}] 3] -40.0 0.01
} -result 1

test thd-double {twice that harmonic reads 6 dB higher} -body {
    near [measure::thd_dbc [record 128 3 {2 0.02}] 3] -33.98 0.01
} -result 1

test thd-sum {second and third harmonics add in power} -body {
    near [measure::thd_dbc [record 128 3 {2 0.01 3 0.01}] 3] -36.99 0.01
} -result 1

test thd-folded {a harmonic above Nyquist is folded back} -body {
    # 25th harmonic of bin 3 lands on bin 75, folded to 53
    near [measure::thd_dbc [record 128 3 {25 0.01}] 3 25] -40.0 0.01
} -result 1

test thd-beyond {harmonics past the count are not summed} -body {
    expr {[measure::thd_dbc [record 128 3 {12 0.01}] 3 10] < -200}
} -result 1

test thd-bin {a fundamental outside the record is refused} -body {
    measure::thd_dbc [record 128 3 {}] 64
} -returnCodes error -match glob -result {*outside*}

test settled-late {the first sample of the settled tail} -body {
    measure::settled_index {0 0.5 0.99 1.001 1.0005 1.0} 0.0025
} -result 3

test settled-relapse {a late excursion moves the answer past it} -body {
    measure::settled_index {1.0 1.0 1.01 1.0 1.0} 0.0025
} -result 3

test settled-short {one sample shows no settling} -body {
    measure::settled_index {1.0} 0.0025
} -returnCodes error -match glob -result {*settling*}

test table-reads {a small waveform is read by name} -body {
    set table [measure::read_table [file join $cases small_wave.txt]]
    measure::column $table v(ready)
} -result {0.0 0.6 1.2}

test table-missing {a missing file is refused} -body {
    measure::read_table [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*no waveform file*}

test table-garbled {a word that is no number is refused} -body {
    measure::read_table [file join $cases garbled_wave.txt]
} -returnCodes error -match glob -result {*not a number*}

test table-short-row {a row with a missing column is refused} -body {
    measure::read_table [file join $cases short_row_wave.txt]
} -returnCodes error -match glob -result {*columns*}

test table-vector {a vector the bench did not write is refused} -body {
    measure::column [measure::read_table [file join $cases small_wave.txt]] v(pd)
} -returnCodes error -match glob -result {*no vector v(pd)*}

test ready-never {a run in which ready never rises fails} -body {
    samples::ready_time [waveform 25e-9 6 0.0 1.0] 1.2
} -returnCodes error -match glob -result {*never rises*}

test ready-edge {ready's rising edge} -body {
    near [samples::ready_time [waveform 25e-9 6 0.0 60e-9] 1.2] 60e-9 0.6e-9
} -result 1

test ready-glitch {a blip of ready as the supplies come up is passed over} -body {
    set table [waveform 25e-9 6 0.0 60e-9]
    set ready [dict get $table v(ready)]
    dict set table v(ready) [lreplace $ready 1 1 1.2]
    near [samples::ready_time $table 1.2] 60e-9 0.6e-9
} -result 1

test ready-falls {a run that ends with ready low fails} -body {
    set table [waveform 25e-9 6 0.0 60e-9]
    set ready [dict get $table v(ready)]
    dict set table v(ready) [lreplace $ready end end 0.0]
    samples::ready_time $table 1.2
} -returnCodes error -match glob -result {*never rises*}

test pairs-gain {each delivered sample is judged against the input one period earlier} -body {
    set pairs [samples::pairs [waveform 25e-9 8 0.001 30e-9] 3.3 30e-9]
    set errors [samples::errors_pct $pairs]
    set ok 1
    foreach error $errors {
        if {![near $error 0.1 1e-6]} {
            set ok 0
        }
    }
    list [expr {[llength $pairs] >= 5}] $ok
} -result {1 1}

test pairs-negative {a delivered sample below its input gives a negative error} -body {
    set pairs [samples::pairs [waveform 25e-9 8 -0.002 30e-9] 3.3 30e-9]
    near [lindex [samples::errors_pct $pairs] 0] -0.2 1e-6
} -result 1

test pairs-edge {sampling on rising edges would pair other instants} -body {
    # with the phase inverted, the falling edges fall where the output is off
    set pairs [samples::pairs [waveform 25e-9 8 0.001 30e-9 rise] 3.3 30e-9]
    expr {abs([lindex [samples::errors_pct $pairs] 0]) > 20}
} -result 1

test pairs-start {a spurious fall as the supplies come up is passed over} -body {
    set table [waveform 25e-9 8 0.001 30e-9]
    set pae [dict get $table v(xdut.pae)]
    dict set table v(xdut.pae) [lreplace $pae 1 1 0.0]
    set pairs [samples::pairs $table 3.3 30e-9]
    list [expr {[llength $pairs] >= 5}] [near [lindex [samples::errors_pct $pairs] 0] 0.1 1e-6]
} -result {1 1}

test pairs-missing {a sample missing in the middle of the record fails} -body {
    set table [waveform 25e-9 8 0.001 30e-9]
    set times [dict get $table time]
    set pae {}
    foreach t $times v [dict get $table v(xdut.pae)] {
        lappend pae [expr {$t > 110e-9 && $t < 130e-9 ? 3.3 : $v}]
    }
    dict set table v(xdut.pae) $pae
    samples::pairs $table 3.3 30e-9
} -returnCodes error -match glob -result {*no input sample*}

test supply-unset {a post script without the corner's supply fails} -body {
    unset -nocomplain ::env(SIGNOFF_VDD12)
    samples::supply vdd12
} -returnCodes error -match glob -result {*not set*}

test spectrum-bins {a tone in bin 3 of 16 samples fills bin 3 and the mean bin 0} -body {
    set powers [measure::spectrum [record 16 3 {}]]
    list [llength $powers] [near [lindex $powers 0] [expr {(16 * 50e-6) ** 2}] 1e-18] \
        [near [lindex $powers 3] [expr {(8 * 20e-6) ** 2}] 1e-18] [expr {[lindex $powers 2] < 1e-30}]
} -result {9 1 1 1}

test sfdr-harmonic {a third harmonic 0.1% of the carrier leaves 60 dB} -body {
    near [measure::sfdr_db [record 128 3 {3 0.001}] 3] 60.0 0.01
} -result 1

test sfdr-largest {the larger of two spurs sets it, in either order} -body {
    list [near [measure::sfdr_db [record 128 3 {2 0.01 5 0.02}] 3] 33.98 0.01] \
        [near [measure::sfdr_db [record 128 3 {2 0.02 5 0.01}] 3] 33.98 0.01]
} -result {1 1}

test sfdr-dc {the record's mean is no spur} -body {
    expr {[measure::sfdr_db [record 128 3 {}] 3] > 200}
} -result 1

test sfdr-bin {a fundamental outside the record is refused} -body {
    measure::sfdr_db [record 128 3 {}] 64
} -returnCodes error -match glob -result {*outside*}

test sfdr-short {a record too short for a spectrum is refused} -body {
    measure::sfdr_db {1 2 3} 1
} -returnCodes error -match glob -result {*too short*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
