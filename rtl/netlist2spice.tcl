#!/usr/bin/env tclsh
# usage: tclsh rtl/netlist2spice.tcl NETLIST.v KIT_SPICE KIT_VERILOG OUT.spice
# A yosys gate netlist (write_verilog -noattr) of sg13g2_stdcell cells to a SPICE subcircuit
# whose cells keep the pin order of the kit's SPICE netlist; the kit's cells are not copied.

proc fail {msg} {
    puts stderr "netlist2spice: $msg"
    exit 1
}

if {[llength $argv] != 4} {
    puts stderr "usage: netlist2spice.tcl NETLIST.v KIT_SPICE KIT_VERILOG OUT.spice"
    exit 2
}
lassign $argv vfile kitspice kitverilog outfile

proc slurp {name} {
    if {[catch {open $name} f]} { fail "cannot read $name" }
    set text [read $f]
    close $f
    return $text
}

# Kit pin order
set pins [dict create]
set text [string map [list "\n+" " "] [slurp $kitspice]]
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        dict set pins $name [regexp -all -inline {\S+} $ports]
    }
}
if {[dict size $pins] == 0} { fail "no .subckt in $kitspice" }
set power {VDD vdd12 VSS vss}

# Kit pin directions, for pins left open
set outputs [dict create]
set text [regsub -all {//[^\n]*} [slurp $kitverilog] {}]
foreach chunk [split [string map {endmodule \x01} $text] \x01] {
    if {![regexp {\mmodule\s+(\w+)} $chunk -> name]} continue
    set outs {}
    foreach {- list} [regexp -all -inline {\moutput\s+([^;]*);} $chunk] {
        lappend outs {*}[regexp -all -inline {\w+} $list]
    }
    dict set outputs $name $outs
}

# Netlist tokens: {kind text line}
set src [slurp $vfile]
set tokens {}
set pos 0
set line 1
set len [string length $src]
while {$pos < $len} {
    if {[regexp -start $pos {\A(?:\s+|//[^\n]*|/\*.*?\*/)} $src m]} {
        # whitespace and comments
    } elseif {[regexp -start $pos {\A\\\S+} $src m]} {
        lappend tokens [list id [string range $m 1 end] $line]
    } elseif {[regexp -start $pos {\A[A-Za-z_][A-Za-z0-9_$]*} $src m]} {
        lappend tokens [list id $m $line]
    } elseif {[regexp -start $pos {\A[0-9]+'[sS]?[bodhBODH][0-9a-fA-FxXzZ_]+|\A[0-9]+} $src m]} {
        lappend tokens [list num $m $line]
    } elseif {[regexp -start $pos {\A[()\[\];,.=:]} $src m]} {
        lappend tokens [list punct $m $line]
    } else {
        fail "$vfile:$line: unparsed text '[string range $src $pos [expr {$pos + 30}]]'"
    }
    incr line [regexp -all {\n} $m]
    incr pos [string length $m]
}
lappend tokens [list eof {} $line]

set ti 0
proc peek {} { lindex $::tokens $::ti 1 }
proc next {} {
    set t [lindex $::tokens $::ti]
    incr ::ti
    return $t
}
proc expect {text} {
    lassign [next] kind got line
    if {$got ne $text} { fail "$::vfile:$line: expected '$text', found '$got'" }
}
proc ident {} {
    lassign [next] kind got line
    if {$kind ne "id"} { fail "$::vfile:$line: expected a name, found '$got'" }
    return $got
}
proc here {} { lindex $::tokens $::ti 2 }
# name, name[bit]; a range or a constant is refused
proc netref {} {
    set l [here]
    lassign [next] kind name
    if {$kind ne "id"} { fail "$::vfile:$l: cannot map '$name' to a node" }
    if {[peek] eq "\["} {
        next
        lassign [next] kind bit
        if {$kind ne "num" || ![string is integer -strict $bit]} { fail "$::vfile:$l: bad bit select of $name" }
        expect "\]"
        append name "\[$bit\]"
    }
    return $name
}

# Parse
expect module
set module [ident]
set ports {}
expect (
while {[peek] ne ")"} {
    lappend ports [ident]
    if {[peek] eq ","} { next }
}
expect )
expect \;

set nets [dict create]
set cells {}
set assigns {}
while 1 {
    set l [here]
    lassign [next] kind word
    switch -- $word {
        endmodule { break }
        input - output - wire {
            if {[peek] eq "\["} {
                next
                set msb [lindex [next] 1]
                expect :
                set lsb [lindex [next] 1]
                expect "\]"
                set name [ident]
                if {$word ne "wire"} { fail "$vfile:$l: bus port $name is not supported" }
                for {set b [expr {min($msb, $lsb)}]} {$b <= max($msb, $lsb)} {incr b} {
                    dict set nets "$name\[$b\]" 1
                }
            } else {
                set name [ident]
                dict set nets $name 1
                if {$word ne "wire" && $name ni $ports} { fail "$vfile:$l: $word $name is not a port" }
            }
            expect \;
        }
        assign {
            set a [netref]
            expect =
            set b [netref]
            expect \;
            lappend assigns $a $b $l
        }
        default {
            if {$kind ne "id"} { fail "$vfile:$l: unparsed statement at '$word'" }
            set type $word
            set inst [ident]
            expect (
            set conn [dict create]
            while {[peek] ne ")"} {
                expect .
                set pin [ident]
                expect (
                if {[peek] eq ")"} {
                    set net {}
                } else {
                    set net [netref]
                }
                expect )
                if {[dict exists $conn $pin]} { fail "$vfile:$l: $inst: pin $pin connected twice" }
                dict set conn $pin $net
                if {[peek] eq ","} { next }
            }
            expect )
            expect \;
            lappend cells [list $type $inst $conn $l]
        }
    }
}
if {[lindex [next] 0] ne "eof"} { fail "$vfile: text after endmodule" }

# Aliases from assign: a port name wins; two ports cannot be joined without a device
set alias [dict create]
proc root {n} {
    while {[dict exists $::alias $n]} { set n [dict get $::alias $n] }
    return $n
}
foreach {a b l} $assigns {
    foreach n [list $a $b] {
        if {![dict exists $nets $n]} { fail "$vfile:$l: undeclared net $n" }
    }
    set ra [root $a]
    set rb [root $b]
    if {$ra eq $rb} continue
    if {$ra in $ports && $rb in $ports} { fail "$vfile:$l: assign joins ports $ra and $rb" }
    if {$rb in $ports} {
        dict set alias $ra $rb
    } else {
        dict set alias $rb $ra
    }
}

# SPICE node names: [A-Za-z0-9_], unique without case
set node [dict create]
set taken [dict create]
foreach p [concat $ports {vdd12 vss}] {
    if {[dict exists $taken [string tolower $p]]} { fail "port $p collides with another port" }
    dict set taken [string tolower $p] $p
}
proc node {n} {
    set n [root $n]
    if {$n in $::ports} { return $n }
    if {[dict exists $::node $n]} { return [dict get $::node $n] }
    set s [regsub -all {[^A-Za-z0-9_]} $n _]
    set s [string trimright [regsub -all {_+} $s _] _]
    if {![regexp {^[A-Za-z]} $s]} { set s n$s }
    if {[dict exists $::taken [string tolower $s]]} { fail "net $n maps to $s, already used by [dict get $::taken [string tolower $s]]" }
    dict set ::taken [string tolower $s] $n
    dict set ::node $n $s
    return $s
}

set body {}
set used [dict create]
set instnames [dict create]
foreach c $cells {
    lassign $c type inst conn l
    if {![dict exists $pins $type]} { fail "$vfile:$l: unknown cell $type ($inst)" }
    if {[regexp {^sg13g2_(fill|decap|antenna)} $type]} { fail "$vfile:$l: $type has no place in this netlist" }
    set order [dict get $pins $type]
    dict for {pin net} $conn {
        if {$pin ni $order || [dict exists $power $pin]} { fail "$vfile:$l: $inst: cannot map pin $pin of $type" }
    }
    set iname x[regsub -all {[^A-Za-z0-9_]} $inst _]
    if {[dict exists $instnames [string tolower $iname]]} { fail "$vfile:$l: instance name $iname used twice" }
    dict set instnames [string tolower $iname] 1
    set nodes {}
    foreach pin $order {
        if {[dict exists $power $pin]} {
            lappend nodes [dict get $power $pin]
        } elseif {[dict exists $conn $pin] && [dict get $conn $pin] ne ""} {
            set net [dict get $conn $pin]
            if {![dict exists $nets $net]} { fail "$vfile:$l: $inst: undeclared net $net" }
            lappend nodes [node $net]
            dict set used [root $net] 1
        } elseif {[dict exists $outputs $type] && $pin in [dict get $outputs $type]} {
            lappend nodes [node "nc_${iname}_$pin"]
        } else {
            fail "$vfile:$l: $inst: input $pin of $type is not connected"
        }
    }
    lappend body "$iname [join $nodes] $type"
}
foreach p $ports {
    if {![dict exists $used $p]} { fail "port $p reaches no cell" }
}

set f [open $outfile w]
puts $f "* Generated by rtl/netlist2spice.tcl from $vfile (yosys gate netlist); do not edit."
puts $f "* Cells: sg13g2_stdcell SPICE netlist, included by the deck."
puts $f ".subckt $module [join $ports] vdd12 vss"
puts $f [join $body \n]
puts $f ".ends $module"
close $f
