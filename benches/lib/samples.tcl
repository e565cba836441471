# Stored and delivered samples of the macro, read from a bench waveform.
# The macro takes its sample when its pae falls; the load takes the
# delivered one when its own pae falls, one sample period later. Each
# current is read 1 ns before pae falls through half the supply, because
# the phase generator and the opening switch kick both nodes from about
# 0.5 ns before that edge on.

source [file join [file dirname [info script]] measure.tcl]

namespace eval samples {}

# Supplies of the corner, as signoff passes them to a post script
proc samples::supply {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || ![string is double -strict $::env($key)]} {
        error "samples: $key is not set to a number"
    }
    return $::env($key)
}

# The rising edge of ready after which it stays high to the end of the run.
# Its last rise is taken, because the nodes jump as the supplies come up
# and ready can cross half the supply for a moment there. A run in which it
# never rises, or ends low, has failed.
proc samples::ready_time {table vdd12} {
    set t [measure::column $table time]
    set ready [measure::column $table v(ready)]
    set edges [measure::crossings $t $ready [expr {$vdd12 / 2.0}] rise]
    if {[llength $edges] == 0 || [lindex $ready end] < $vdd12 / 2.0} {
        error "samples: ready never rises"
    }
    return [lindex $edges end]
}

# Pairs {t_in i_in t_out i_out}: each delivered sample after `from`, with
# the input sample it returns. Currents are in amperes, into `in` and out
# of `out`.
proc samples::pairs {table vdd from} {
    set t [measure::column $table time]
    set start [expr {0.5 * $vdd}]
    set taken {}
    foreach edge [measure::crossings $t [measure::column $table v(xdut.pae)] $start fall] {
        lappend taken [expr {$edge - 1e-9}]
    }
    set given {}
    foreach edge [measure::crossings $t [measure::column $table v(lpae)] $start fall] {
        lappend given [expr {$edge - 1e-9}]
    }
    if {[llength $taken] < 3} {
        error "samples: the macro took [llength $taken] samples"
    }
    set spacings {}
    foreach a [lrange $taken 0 end-1] b [lrange $taken 1 end] {
        lappend spacings [expr {$b - $a}]
    }
    set period [lindex [lsort -real $spacings] [expr {[llength $spacings] / 2}]]
    set iin [measure::column $table vimeas#branch]
    set iout [measure::column $table vomeas#branch]
    set found {}
    foreach tout $given {
        if {$tout <= $from} {
            continue
        }
        set wanted [expr {$tout - $period}]
        set best ""
        foreach tin $taken {
            if {$best eq "" || abs($tin - $wanted) < abs($best - $wanted)} {
                set best $tin
            }
        }
        if {abs($best - $wanted) > $period / 4.0} {
            # the ring's first delivered samples return nothing stored yet
            if {[llength $found] == 0} {
                continue
            }
            error "samples: no input sample one period before the delivered one at $tout"
        }
        lappend found [list $best [measure::at $t $iin $best] $tout [measure::at $t $iout $tout]]
    }
    return $found
}

# Signed error in percent of the delivered sample of each pair
proc samples::errors_pct {pairs} {
    set inputs {}
    set outputs {}
    foreach pair $pairs {
        lappend inputs [lindex $pair 1]
        lappend outputs [lindex $pair 3]
    }
    return [measure::errors_pct $inputs $outputs]
}

# Figures as signoff reads them
proc samples::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc samples::table {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "samples: SIGNOFF_DIR is not set"
    }
    return [measure::read_table [file join $::env(SIGNOFF_DIR) $name]]
}
