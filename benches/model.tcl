# Model bench: fits e0, g and f of the real-number model to the double cell at this corner, plays
# the model at the fresh transistor run's 50 uA input and prints how far the two errors lie apart.
# Run by signoff as a command bench from the project's root, once a corner.

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
set kit $::env(PDK_ROOT)/ihp-sg13g2
set cells $kit/libs.ref/sg13g2_stdcell/verilog
cd $dir

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# ngspice start-up: the kit's device models, one thread
set init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
foreach osdi [lsort [glob -nocomplain $kit/libs.tech/ngspice/osdi/*.osdi]] {
    append init "osdi '$osdi'\n"
}
if {![string match *psp103.osdi* $init]} { fail "no PSP model under $kit/libs.tech/ngspice/osdi" }
spit .spiceinit $init

# Two runs of benches/model.sp: the four levels of the fit, and a fresh
# 50 uA run that reads its eleventh sample, as settled as the fit's first level
set deck [slurp $root/benches/model.sp]
set title [lindex [split $deck \n] 0]
set body [string map [list {$ROOT} $root] [join [lrange [split $deck \n] 1 end] \n]]
set runs {
    fit   {25u 37.5u 62.5u 75u 528n 4}
    fresh {50u 50u 50u 50u 300n 1}
}
set pipes {}
foreach {run setting} $runs {
    lassign $setting i0 i1 i2 i3 tstop nsamples
    spit $run.sp "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n.param i0=$i0 i1=$i1 i2=$i2 i3=$i3 tstop=$tstop nsamples=$nsamples\n$body"
    lappend pipes $run [open [list | ngspice -b $run.sp >& $run.log] w]
}
foreach {run pipe} $pipes {
    if {[catch {close $pipe} message]} { fail "ngspice run $run failed ($dir/$run.log): $message" }
}

# samples as (x, y) pairs, in amperes
proc samples {run count} {
    set log [slurp $run.log]
    if {[regexp -line {^Error:.*} $log line]} { fail "$run: $line" }
    set pairs {}
    for {set n 0} {$n < $count} {incr n} {
        if {![regexp -line "^x_$n = (\\S+)\\s*$" $log -> x] || ![regexp -line "^y_$n = (\\S+)\\s*$" $log -> y]} {
            fail "$run: sample $n not in $run.log"
        }
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            fail "$run: sample $n unparsed: $x $y"
        }
        lappend pairs [list $x $y]
    }
    return $pairs
}
set fit [samples fit 4]
set fresh [lindex [samples fresh 1] 0]

# Least squares of e = e0 + g d + f d^2, d = x - 50 uA, with d in uA for the conditioning
set sums [lrepeat 5 0.0]
set moments [lrepeat 3 0.0]
foreach pair $fit {
    lassign $pair x y
    set d [expr {($x - 50e-6) * 1e6}]
    set e [expr {($y - $x) * 1e6}]
    for {set p 0} {$p < 5} {incr p} { lset sums $p [expr {[lindex $sums $p] + pow($d, $p)}] }
    for {set p 0} {$p < 3} {incr p} { lset moments $p [expr {[lindex $moments $p] + $e * pow($d, $p)}] }
}
set a {}
for {set r 0} {$r < 3} {incr r} {
    set row {}
    for {set c 0} {$c < 3} {incr c} { lappend row [lindex $sums [expr {$r + $c}]] }
    lappend a [concat $row [lindex $moments $r]]
}
for {set c 0} {$c < 3} {incr c} {
    set pivot $c
    for {set r $c} {$r < 3} {incr r} {
        if {abs([lindex $a $r $c]) > abs([lindex $a $pivot $c])} { set pivot $r }
    }
    if {abs([lindex $a $pivot $c]) < 1e-12} { fail "the fit is singular" }
    set swap [lindex $a $c]
    lset a $c [lindex $a $pivot]
    lset a $pivot $swap
    for {set r 0} {$r < 3} {incr r} {
        if {$r == $c} continue
        set factor [expr {[lindex $a $r $c] / [lindex $a $c $c]}]
        for {set k $c} {$k < 4} {incr k} {
            lset a $r $k [expr {[lindex $a $r $k] - $factor * [lindex $a $c $k]}]
        }
    }
}
set e0 [expr {[lindex $a 0 3] / [lindex $a 0 0] * 1e-6}]
set g [expr {[lindex $a 1 3] / [lindex $a 1 1]}]
set f [expr {[lindex $a 2 3] / [lindex $a 2 2] * 1e6}]
set residual 0.0
foreach pair $fit {
    lassign $pair x y
    set d [expr {$x - 50e-6}]
    set r [expr {abs($y - $x - ($e0 + $g * $d + $f * $d * $d)) / $x * 100.0}]
    if {$r > $residual} { set residual $r }
}

# The model itself at the fresh run's input: twelve samples, the last is read
lassign $fresh x50 y50
set record [string repeat "[format %.9e $x50]\n" 12]
spit record.txt $record
set command [list iverilog -g2012 -o model.vvp -s tb_huitra_model \
    -Ptb_huitra_model.E0=$e0 -Ptb_huitra_model.G=$g -Ptb_huitra_model.F=$f \
    $root/rtl/tb_huitra_model.sv $root/rtl/huitra_model.sv $root/rtl/huitra_seq.sv \
    $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]
if {[catch {exec {*}$command >& iverilog.log} message]} { fail "iverilog failed (iverilog.log): $message" }
if {[catch {exec vvp -n model.vvp +record=record.txt +samples=samples.txt >& vvp.log} message]} {
    fail "the model's run failed (vvp.log): $message"
}
set lines [split [string trim [slurp samples.txt]] \n]
if {[llength $lines] != 12} { fail "the model returned [llength $lines] samples, not 12" }
lassign [lindex $lines end] xm ym
if {![string is double -strict $xm] || ![string is double -strict $ym] || $ym == 0.0} {
    fail "the model's last sample is unparsed or zero: [lindex $lines end]"
}

# parameters, and the transistor samples (input, output) beside them, for the records
set params "E0 $e0\nG $g\nF $f\n"
foreach pair [concat $fit [list $fresh]] {
    append params "SAMPLE [join $pair { }]\n"
}
spit model.params $params

set model_pct [expr {($ym - $xm) / $xm * 100.0}]
set transistor_pct [expr {($y50 - $x50) / $x50 * 100.0}]
set labels {25ua 37p5ua 62p5ua 75ua}
foreach pair $fit label $labels {
    lassign $pair x y
    puts [format "fit_error_%s_pct = %.6g" $label [expr {($y - $x) / $x * 100.0}]]
}
puts [format "e0_ua = %.6g" [expr {$e0 * 1e6}]]
puts [format "gain_error_pct = %.6g" [expr {$g * 100.0}]]
puts [format "feedthrough_per_ua = %.6g" [expr {$f * 1e-6}]]
puts [format "fit_residual_pct = %.6g" $residual]
puts [format "input_ua = %.6g" [expr {$x50 * 1e6}]]
puts [format "transistor_error_signed_pct = %.6g" $transistor_pct]
puts [format "model_error_signed_pct = %.6g" $model_pct]
puts [format "model_error_pct = %.6g" [expr {abs($model_pct)}]]
puts [format "delta_pct = %.6g" [expr {abs($model_pct - $transistor_pct)}]]
