# Measurements on waveforms written by the benches (ngspice wrdata with
# wr_singlescale and wr_vecnames). Every procedure fails with an error
# rather than return a guess.

namespace eval measure {
    namespace export *
}

# Waveform table
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no waveform file $path"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[llength $lines] < 3} {
        error "measure: $path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "measure: $path has no header of vector names"
    }
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "measure: $path line $row has [llength $words] columns, not [llength $names]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                error "measure: $path line $row: '$word' is not a number"
            }
            dict lappend table $name $word
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: the waveform has no vector $name (it has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Threshold crossings, linearly interpolated; direction is rise or fall
proc measure::crossings {times values threshold direction} {
    if {$direction ni {rise fall}} {
        error "measure: direction is rise or fall, not $direction"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $threshold && $v1 >= $threshold}]
        set down [expr {$v0 > $threshold && $v1 <= $threshold}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Value at one instant, linearly interpolated
proc measure::at {times values t} {
    set n [llength $times]
    if {$n < 2 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: t = $t lies outside the waveform"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ta [lindex $times $low]
    set tb [lindex $times $high]
    set va [lindex $values $low]
    set vb [lindex $values $high]
    if {$tb == $ta} {
        return $vb
    }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# Mean over a window, by the trapezoid rule
proc measure::average {times values from to} {
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: window $from to $to lies outside the waveform"
    }
    set points [list [list $from [at $times $values $from]]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $to [at $times $values $to]]
    set area 0.0
    lassign [lindex $points 0] ta va
    foreach point [lrange $points 1 end] {
        lassign $point tb vb
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
        set ta $tb
        set va $vb
    }
    return [expr {$area / ($to - $from)}]
}

# Signed error of each delivered sample against the input sample taken one
# period earlier, in percent of the input
proc measure::errors_pct {inputs outputs} {
    if {[llength $outputs] != [llength $inputs]} {
        error "measure: [llength $inputs] input samples but [llength $outputs] outputs"
    }
    set found {}
    foreach input $inputs output $outputs {
        if {$input == 0} {
            error "measure: an input sample is zero"
        }
        lappend found [expr {100.0 * ($output - $input) / $input}]
    }
    return $found
}

# The value of largest magnitude, with its sign
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: nothing to pick a worst from"
    }
    set chosen [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($chosen)} {
            set chosen $value
        }
    }
    return $chosen
}

# Power of one DFT bin of a real record
proc measure::bin_power {samples bin} {
    set n [llength $samples]
    set re 0.0
    set im 0.0
    set k 0
    foreach x $samples {
        set phase [expr {2.0 * acos(-1) * $bin * $k / $n}]
        set re [expr {$re + $x * cos($phase)}]
        set im [expr {$im - $x * sin($phase)}]
        incr k
    }
    return [expr {$re * $re + $im * $im}]
}

# THD in dBc of a coherently sampled record: harmonics 2 to count, each
# folded into the first Nyquist zone
proc measure::thd_dbc {samples fundamental {count 10}} {
    set n [llength $samples]
    if {$n < 8} {
        error "measure: a record of $n samples is too short for a spectrum"
    }
    if {$fundamental < 1 || 2 * $fundamental >= $n} {
        error "measure: fundamental bin $fundamental lies outside 1 to [expr {$n / 2 - 1}]"
    }
    set carrier [bin_power $samples $fundamental]
    if {$carrier <= 0} {
        error "measure: the record has no fundamental"
    }
    set distortion 0.0
    for {set h 2} {$h <= $count} {incr h} {
        set bin [expr {($h * $fundamental) % $n}]
        if {$bin > $n / 2} {
            set bin [expr {$n - $bin}]
        }
        if {$bin == 0 || $bin == $fundamental} {
            continue
        }
        set distortion [expr {$distortion + [bin_power $samples $bin]}]
    }
    if {$distortion <= 0} {
        return -400.0
    }
    return [expr {10.0 * log10($distortion / $carrier)}]
}

# Index of the first sample after which every sample lies within tolerance
# (a fraction) of the last one
proc measure::settled_index {samples tolerance} {
    set n [llength $samples]
    if {$n < 2} {
        error "measure: $n samples can't show settling"
    }
    set final [lindex $samples end]
    if {$final == 0} {
        error "measure: the last sample is zero"
    }
    set index $n
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $samples $k] - $final) > $tolerance * abs($final)} {
            break
        }
        set index $k
    }
    return $index
}

# Power of every DFT bin from 0 to n/2 of a real record
proc measure::spectrum {samples} {
    set n [llength $samples]
    if {$n < 8} {
        error "measure: a record of $n samples is too short for a spectrum"
    }
    set pi [expr {acos(-1)}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $n} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $n)}]
        lappend sines [expr {sin(2.0 * $pi * $k / $n)}]
    }
    set powers {}
    for {set bin 0} {$bin <= $n / 2} {incr bin} {
        set re 0.0
        set im 0.0
        set index 0
        foreach x $samples {
            set re [expr {$re + $x * [lindex $cosines $index]}]
            set im [expr {$im - $x * [lindex $sines $index]}]
            set index [expr {($index + $bin) % $n}]
        }
        lappend powers [expr {$re * $re + $im * $im}]
    }
    return $powers
}

# Spurious-free dynamic range in dB of a coherently sampled record: the
# carrier against the largest other bin from 1 to n/2
proc measure::sfdr_db {samples fundamental} {
    set n [llength $samples]
    if {$n < 8} {
        error "measure: a record of $n samples is too short for a spectrum"
    }
    if {$fundamental < 1 || 2 * $fundamental >= $n} {
        error "measure: fundamental bin $fundamental lies outside 1 to [expr {$n / 2 - 1}]"
    }
    set powers [spectrum $samples]
    set carrier [lindex $powers $fundamental]
    set spur 0.0
    for {set bin 1} {$bin <= $n / 2} {incr bin} {
        if {$bin != $fundamental && [lindex $powers $bin] > $spur} {
            set spur [lindex $powers $bin]
        }
    }
    if {$carrier <= 0} {
        error "measure: the record has no fundamental"
    }
    if {$spur <= 0} {
        return 400.0
    }
    return [expr {10.0 * log10($carrier / $spur)}]
}
