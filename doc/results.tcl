# Results tables of the README, read from one whole sign-off run.
#
# usage: tclsh doc/results.tcl RUNDIR CONFIG...
#   RUNDIR  a run's folder, build/signoff/NAME (report.json and spec/BENCH/CORNER/)
#   CONFIG  the configuration files whose [[spec]] rows are tabled, locked file first
#
# Prints two Markdown tables: every row at every corner (the figure of each
# run as its bench or post script printed it, the state from report.json),
# and the CPU time of every bench at tt (ngspice's analysis time and time
# points, which each deck prints with rusage). A figure that a run did not
# print is shown as "no value"; an unreadable report or table is an error.

package require json

proc usage {} {
    puts stderr "usage: tclsh doc/results.tcl RUNDIR CONFIG..."
    exit 2
}
if {[llength $argv] < 2} usage
set rundir [lindex $argv 0]
set configs [lrange $argv 1 end]
set corners {tt ss_cold ff_hot sf_hot fs_cold}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The [[spec]] rows of a configuration: a list of dicts of their plain keys.
proc spec_rows {path} {
    set rows {}
    set row {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend rows $row }
            set inside [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "results: unparsed line in $path: $line"
        }
        dict set row $key [string trim $value {"}]
    }
    if {$inside} { lappend rows $row }
    return $rows
}

# The value that a run printed for a figure, from its post script's log or
# from the deck's own log.
proc figure_of {dir figure} {
    foreach log {post.log run.log command.log} {
        set path [file join $dir $log]
        if {![file exists $path]} continue
        foreach line [split [slurp $path] \n] {
            if {[regexp "^${figure}\\s*=\\s*(\\S+)\\s*\$" $line -> value]
                && [string is double -strict $value]} {
                return $value
            }
        }
    }
    return ""
}

proc fmt {value} {
    if {$value eq ""} { return "no value" }
    set mag [expr {abs($value)}]
    if {$mag >= 100} { return [format %.1f $value] }
    if {$mag >= 10} { return [format %.2f $value] }
    if {$mag >= 1} { return [format %.3f $value] }
    return [format %.3g $value]
}

set report [json::json2dict [slurp [file join $rundir report.json]]]
set states {}
foreach {check body} [dict get $report checks] {
    foreach item [dict get $body items] {
        set state [dict get $item status]
        if {[dict exists $item pending]} { append state ", listed" }
        dict set states [dict get $item name] $state
    }
}

puts "| Row (bench) | Limit | [join $corners { | }] | State |"
puts "|---[string repeat {|---} [expr {[llength $corners] + 2}]]|"
foreach config $configs {
    foreach row [spec_rows $config] {
        set name [dict get $row name]
        lassign [split [dict get $row figure] .] bench figure
        set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        if {[dict exists $row max]} {
            set limit "at most [dict get $row max]$unit"
        } elseif {[dict exists $row min]} {
            set limit "at least [dict get $row min]$unit"
        } else {
            set limit "reported"
        }
        set cells {}
        if {[dict exists $row samples]} {
            # a statistic over the mismatch draws at tt
            set values {}
            for {set i 1} {$i <= [dict get $row samples]} {incr i} {
                set value [figure_of [file join $rundir spec $bench tt_sample_$i] $figure]
                if {$value ne ""} { lappend values $value }
            }
            set n [llength $values]
            if {$n > 1} {
                set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
                set sum 0.0
                foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
                set sigma [expr {sqrt($sum / ($n - 1))}]
                lappend cells "[fmt $sigma] (sigma of $n draws, mean [fmt $mean])"
            } else {
                lappend cells "no value"
            }
            foreach corner [lrange $corners 1 end] { lappend cells "" }
        } else {
            set only [expr {[dict exists $row corners] ? [dict get $row corners] : $corners}]
            foreach corner $corners {
                if {[string first "\"$corner\"" $only] < 0 && [lsearch -exact $only $corner] < 0} {
                    lappend cells ""
                    continue
                }
                set dir [file join $rundir spec $bench $corner]
                lappend cells [expr {[file isdirectory $dir] ? [fmt [figure_of $dir $figure]] : "not run"}]
            }
        }
        if {[dict exists $states $name]} {
            set state [dict get $states $name]
        } elseif {$limit eq "reported"} {
            set state "reported"
        } elseif {[dict exists $row stretch]} {
            set state "stretch"
        } else {
            set state "not judged in this run"
        }
        puts "| $name ($bench) | $limit | [join $cells { | }] | $state |"
    }
}

# CPU time at tt of every bench that ran
puts ""
puts "| Bench at tt | Analysis CPU, s | Time points | Simulated, us | CPU per simulated us, s |"
puts "|---|---|---|---|---|"
foreach dir [lsort [glob -nocomplain -type d [file join $rundir spec * tt]]] {
    set bench [file tail [file dirname $dir]]
    # a deck's run.log, or the ngspice logs that a command bench leaves
    set logs [glob -nocomplain -type f [file join $dir *.log]]
    set logs [lsearch -all -inline -not -regexp $logs {/(post|command)\.log$}]
    if {[llength $logs] == 0} {
        puts "| $bench | no ngspice run | | | |"
        continue
    }
    set cpu 0.0
    set points 0
    set found 0
    foreach log $logs {
        foreach line [split [slurp $log] \n] {
            if {[regexp {^Total analysis time \(seconds\) = (\S+)} $line -> value]} {
                set cpu [expr {$cpu + $value}]
                incr found
            }
            if {[regexp {^Transient timepoints = (\d+)} $line -> value]} {
                incr points $value
            }
        }
    }
    set stop ""
    set deck [file join $dir run.sp]
    foreach line [expr {[file exists $deck] ? [split [slurp $deck] \n] : {}}] {
        if {[regexp {^\s*tran\s+\S+\s+(\S+)} $line -> value]} {
            set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
            if {[regexp {^([0-9.eE+-]+)([fpnum]?)$} $value -> number suffix]} {
                set seconds [expr {$number * ($suffix eq "" ? 1 : [dict get $scale $suffix])}]
                set stop [expr {($stop eq "" ? 0 : $stop) + $seconds * 1e6}]
            }
        }
    }
    if {!$found} {
        puts "| $bench | no rusage line | | | |"
        continue
    }
    set per [expr {$stop eq "" || $stop == 0 ? "" : [format %.0f [expr {$cpu / $stop}]]}]
    set sim [expr {$stop eq "" ? "" : [format %.3f $stop]}]
    puts "| $bench | [format %.0f $cpu] | $points | $sim | $per |"
}
