# Records too long for the transistors, played on the real-number model with the parameters that
# the model bench fitted (its model.params): the linearity sweep and the long THD record.
# usage: tclsh benches/model_records.tcl linearity|fft PARAMS OUTDIR

source [file join [file dirname [info script]] lib measure.tcl]

lassign $argv record params out
if {$record ni {linearity fft} || $params eq "" || $out eq ""} {
    puts stderr "usage: tclsh benches/model_records.tcl linearity|fft PARAMS OUTDIR"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
set params [file normalize $params]
file mkdir $out
cd $out

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# model parameters and the transistor samples of the same run
if {[catch {open $params} f]} { fail "no parameters: $params (run the model bench first)" }
set terms {}
set samples {}
foreach line [split [read $f] \n] {
    if {[regexp {^(E0|G|F) (\S+)$} $line -> name value] && [string is double -strict $value]} {
        dict set terms $name $value
    } elseif {[regexp {^SAMPLE (\S+) (\S+)$} $line -> x y]} {
        lappend samples [list $x $y]
    } elseif {[string trim $line] ne ""} {
        fail "unparsed line in $params: $line"
    }
}
close $f
foreach name {E0 G F} {
    if {![dict exists $terms $name]} { fail "$name missing from $params" }
}

# input record, one sample period each
set inputs {}
if {$record eq "linearity"} {
    for {set k 0} {$k <= 100} {incr k} {
        lappend inputs [expr {25e-6 + 0.5e-6 * $k}]
    }
} else {
    # the THD tone, 0.9375 MHz at 40 MS/s: 96 cycles in 4,096 samples
    set count 4096
    set cycles 96
    set pi [expr {acos(-1)}]
    for {set k 0} {$k < $count} {incr k} {
        lappend inputs [expr {50e-6 + 20e-6 * sin(2.0 * $pi * $cycles * $k / $count)}]
    }
}
set text ""
foreach x $inputs {
    append text [format "%.9e\n" $x]
}
spit record.txt $text

# the model in Icarus
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set command [list iverilog -g2012 -o model.vvp -s tb_huitra_model \
    -Ptb_huitra_model.E0=[dict get $terms E0] -Ptb_huitra_model.G=[dict get $terms G] \
    -Ptb_huitra_model.F=[dict get $terms F] \
    $root/rtl/tb_huitra_model.sv $root/rtl/huitra_model.sv $root/rtl/huitra_seq.sv \
    $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]
if {[catch {exec {*}$command >& iverilog.log} message]} { fail "iverilog failed ($out/iverilog.log): $message" }
if {[catch {exec vvp -n model.vvp +record=record.txt +samples=samples.txt >& vvp.log} message]} {
    fail "the model's run failed ($out/vvp.log): $message"
}
set f [open samples.txt]
set lines [split [string trim [read $f]] \n]
close $f
if {[llength $lines] != [llength $inputs]} {
    fail "the model returned [llength $lines] samples for [llength $inputs] inputs"
}

if {$record eq "linearity"} {
    # error against input, and the transistor samples beside it
    set text "# input_ua model_error_pct\n"
    set errors {}
    foreach line $lines {
        lassign $line x y
        set error [expr {($y - $x) / $x * 100.0}]
        lappend errors $error
        append text [format "%.4f %.6f\n" [expr {$x * 1e6}] $error]
    }
    spit linearity.txt $text
    set text "# input_ua transistor_error_pct\n"
    foreach pair $samples {
        lassign $pair x y
        append text [format "%.4f %.6f\n" [expr {$x * 1e6}] [expr {($y - $x) / $x * 100.0}]]
    }
    spit transistors.txt $text
    set worst [measure::worst $errors]
    puts [format "worst_error_pct = %.4f" $worst]
    puts [format "verdict = %s (every sample within 0.25%%)" [expr {abs($worst) <= 0.25 ? "met" : "missed"}]]
} else {
    set outputs {}
    foreach line $lines {
        lappend outputs [lindex $line 1]
    }
    set thd [measure::thd_dbc $outputs 96]
    set sfdr [measure::sfdr_db $outputs 96]
    # spectrum in dBc, bins 1 to 2048, for the plot
    set powers [measure::spectrum $outputs]
    set carrier [lindex $powers 96]
    set text "# frequency_mhz level_dbc\n"
    for {set bin 1} {$bin <= 2048} {incr bin} {
        set power [lindex $powers $bin]
        set level [expr {$power > 0 ? 10.0 * log10($power / $carrier) : -400.0}]
        append text [format "%.5f %.3f\n" [expr {$bin * 40.0 / 4096}] $level]
    }
    spit spectrum.txt $text
    puts [format "thd_dbc = %.2f" $thd]
    puts [format "sfdr_db = %.2f" $sfdr]
    puts [format "verdict = %s (THD at most -50 dBc)" [expr {$thd <= -50 ? "met" : "missed"}]]
}
