# logic: builds the sequencer's gate netlist, runs the self-checking bench (RTL and gate netlist,
# each with the model) and the reset test of the gate netlist in Icarus under build/logic/, and
# prints failures = N and reset_unknowns = N. A figure whose runs did not all end with their
# count and a check count is not printed, and the script then exits 1.
# usage, from the project's root: tclsh rtl/logic.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set build [file join $root build logic]
file mkdir $build

proc complain {message} {
    puts stderr "logic: $message"
}

# tools and cell models
foreach tool {make iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        complain "$tool not found"
        exit 1
    }
}
# Icarus 12 leaves the delayed signals of the kit cells' timing checks undriven, so every flop
# and the clock gate stay unknown
foreach tool {iverilog vvp} {
    catch {exec $tool -V 2>@1} version
    if {![regexp {Icarus Verilog[^\n]*version (\d+)\.} $version -> major] || $major < 13} {
        complain "[auto_execok $tool] is not Icarus 13 or later: [lindex [split $version \n] 0]"
        exit 1
    }
}
if {![info exists ::env(PDK_ROOT)]} {
    complain "PDK_ROOT is not set"
    exit 1
}
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set models [list [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
foreach file $models {
    if {![file readable $file]} {
        complain "cell models missing: $file"
        exit 1
    }
}

# Runs a command with its output in build/logic/NAME.log; returns that output, or an error if
# the command could not start or exited non-zero.
proc run {name args} {
    set log [file join $::build $name.log]
    set failed [catch {exec {*}$args 2>@1} output options]
    set file [open $log w]
    puts $file $output
    close $file
    if {$failed} {
        error "$name failed ([lindex [dict get $options -errorcode] 0]), see $log"
    }
    return $output
}

# gate netlist
if {[catch {run make make seq} message]} {
    complain $message
    exit 1
}
set netlist [file join $root build seq huitra_seq.v]
if {![file readable $netlist]} {
    complain "make seq left no $netlist"
    exit 1
}

# Compiles one bench and runs it; returns the values of the lines "FIGURE = N" and
# "checks = N", each of which must occur once, with at least one check.
proc bench {name top figure sources} {
    set image [file join $::build $name.vvp]
    file delete $image
    set output [run $name.compile iverilog -g2012 -o $image -s $top {*}$sources {*}$::models]
    # Icarus skips the kit cells' ifnone specify paths with a 'sorry' line each; they carry no delay
    foreach line [split $output \n] {
        if {[string trim $line] ne "" && ![string match "*sorry: ifnone*" $line]} {
            puts stderr "$name: $line"
        }
    }
    if {[regexp {delayed signal \S+ will not be driven} $output]} {
        error "$name: Icarus leaves the cell models' delayed signals undriven"
    }
    if {![file exists $image]} {
        error "$name: iverilog wrote no $image"
    }
    set output [run $name vvp -n $image]
    set values {}
    foreach key [list $figure checks] {
        set found [regexp -all -line -inline "^$key = (\\d+)\$" $output]
        if {[llength $found] != 2} {
            set log [file join $::build $name.log]
            error "$name: [expr {[llength $found] / 2}] lines '$key = N' in $log"
        }
        lappend values [lindex $found 1]
    }
    lassign $values count checks
    if {$checks == 0} {
        error "$name: no check was made"
    }
    puts stderr "$name: $checks checks, $figure $count"
    return $count
}

set status 0
set bench [file join rtl tb_huitra_logic.sv]
set model [file join rtl huitra_model.sv]

# self-checking bench, on the RTL and on the gate netlist
if {[catch {
    set failures 0
    incr failures [bench logic_rtl tb_huitra_logic failures [list $bench $model rtl/huitra_seq.sv]]
    incr failures [bench logic_gates tb_huitra_logic failures [list $bench $model $netlist]]
} message]} {
    complain $message
    set status 1
} else {
    puts "failures = $failures"
}

# reset test of the gate netlist
if {[catch {
    set sources [list rtl/tb_huitra_reset.sv $netlist]
    set unknowns [bench reset_gates tb_huitra_reset reset_unknowns $sources]
} message]} {
    complain $message
    set status 1
} else {
    puts "reset_unknowns = $unknowns"
}

exit $status
