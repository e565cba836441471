# huitra_dcell: layout of the double cell (NMOS then PMOS regulated-cascode
# memory cell, their sampling switches, the two boot drives, the boot
# reference, parking, precharge, hold and discharge devices, MIM capacitors).
#
# `make gds` runs it in build/magic/:
#   magic -dnull -noconsole -rcfile $KIT/libs.tech/magic/ihp-sg13g2.magicrc layout/huitra_dcell.tcl
# and it writes build/gds/huitra_dcell.gds.
#
# Every device is drawn by the kit's own generators (sg13g2::sg13_hv_nmos,
# sg13g2::sg13_hv_pmos, sg13g2::cap_cmim).  The wiring is drawn by hand in
# the floorplan below.  Rows from the bottom: the two boot drives, the two
# memory cells, the io devices, the boot reference with its capacitors.
# Each row has a tap strip under and over its devices and a wiring channel
# above them.  Every device terminal rises on Metal2 to the Metal3 track of
# its net in that channel, in a track order written out by hand; the memory
# gates run on Metal2 under a grounded Metal3 strip at the foot of the memory
# row's channel, and other wires that pass over them climb to Metal4 first.
# Between each sampling switch's memory-gate wire and its io wire a grounded
# Metal2 stub rises from the switch to that strip (io swings about 1.1 V at
# every hand-over).
# The switches' gates (boot clocks) leave the memory row downwards into the
# boot row's channel.  Nets that join rows run on Metal4 columns, at the
# right edge or (nio, pio, psd) where their terminals are.  MIM capacitors
# (Metal5 and TopMetal1) sit over their own devices or channels and drop to
# their tracks on Metal4.  The script stops with "error:" lines when two
# wires of different nets would meet, a net has no track, two capacitors
# overlap, or the generator drew a capacitor smaller than asked.
#
# Units are microns.  Width w of a device entry is one finger's width; the
# schematic's total width is w times nf.

set outgds [file normalize ../gds/huitra_dcell.gds]
file mkdir [file dirname $outgds]

drc off
# repeatable output: generated cell names from a fixed seed, fixed GDS dates
random seed 1
catch {gds datestamp 1}
snap internal
load huitra_dcell -silent
select top cell
erase *
units microns

# ---------------------------------------------------------------------------
# Small drawing helpers (rectangles and vias only; no routing decisions)
# ---------------------------------------------------------------------------
proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [g5 $x0]um [g5 $y0]um [g5 $x1]um [g5 $y1]um
    paint $layer
}
# via between two metals at (x, y), with pads on both metals
proc via {n x y} {
    set lo [expr {$n}]
    set hi [expr {$n + 1}]
    rect metal$lo [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal$hi [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc pin {net layer x0 y0 x1 y1} {
    box values [g5 $x0]um [g5 $y0]um [g5 $x1]um [g5 $y1]um
    label $net FreeSans 0.3 0 0 0 c $layer
}

# ---------------------------------------------------------------------------
# Floorplan.  Rows from the bottom up: {name index regions tracks gatelevel}.
# A region is built by [region kind bulknet {dev ...}], kind n (substrate)
# or p (its own n-well on bulknet), devices from left to right:
#   dev name type w l nf D G S      (w is one finger's width)
# Dummies (dum*) have every terminal on the bulk net, so the row ends see the
# same neighbours as the devices inside; LVS drops them as shorted devices.
# tracks: the order of the Metal3 tracks in the row's channel, from the
# bottom.  gatelevel {shieldnet {gate nets}}: the memory gates run on Metal2
# under a Metal3 strip of the shield net, and anything else that has to pass
# over them climbs to Metal4 first.
# ---------------------------------------------------------------------------
proc region {kind bulk body} {
    set ::regdevs {}
    uplevel 1 $body
    return [list $kind $bulk $::regdevs]
}
proc dev {name type w l nf D G S} {
    lappend ::regdevs [list $name $type $w $l $nf $D $G $S]
}
set rows {}

# Row 0: both memory cells, mirrored about their sampling switches, which
# stand side by side at the centre.  Each memory gate's span lies on one
# side of the centre, so the two gates never cross.  Fingers are at most
# 7 um tall and every region has tap strips under and over it: no N+ or P+
# area lies more than 6 um from its tie (layout/tap_check.py).
lappend rows [list cells 0 [list [region p vdd {
    dev dumpa  pmos 1   0.5 1 vdd vdd vdd    ;# well end
    dev MKNC   pmos 0.5 0.5 1 ncg pd33b vdd  ;# NMOS amplifier's parking, beside its load
    dev xn.ML  pmos 2   2   1 vdd vbp ncg    ;# NMOS amplifier's load, a PMOS, in a well of its own at the NMOS cell's end: ncg stays short
    dev dumpb  pmos 1   0.5 1 vdd vdd vdd    ;# well end
}] [region n vss {
    dev dumn0  nmos 1    0.6 1 vss vss vss   ;# row end
    dev xn.MA  nmos 5    0.6 4 vss nxs ncg   ;# NMOS amplifier input 20u/0.6u, four fingers, output ncg on the shared strips, next to the cascode source it senses
    dev xn.M2  nmos 6    1.5 8 nxs ncg nio   ;# NMOS cascode 48u/1.5u as eight 6u fingers, nio on the four shared strips only
    dev MKNX   nmos 0.3  0.6 1 nxs pd33 vss  ;# parks nxs, between cascode and memory device on that net
    dev xref.MN1 nmos 2.3 2  1 vss vn vn     ;# vn replica diode (NMOS level), beside the NMOS memory device whose level it copies, same length and orientation
    dev xn.M1  nmos 4    2   2 nxs ngate vss ;# NMOS memory device 8u/2u, two fingers, source in the middle
    dev MKNG   nmos 0.3  0.6 1 vss pd33 ngate ;# parks ngate; its drain sits on the gate span
    dev xn.MDM nmos 0.26 0.6 1 ngate nsd ngate ;# charge-injection dummy on the outer side of the switch
    dev xn.MS  nmos 1    0.6 1 ngate nsg nio ;# NMOS cell's sampling switch, at the centre; its gate (nsg) leaves downwards
    dev dumnc  nmos 1    0.6 1 vss vss vss   ;# grounded dummy between the switches: same neighbour for both, nio kept from pio
    dev xp.MS  nmos 1    0.45 1 pio psg pgate ;# PMOS cell's sampling switch, 1u/0.45u (shorter than xn.MS), same orientation, mirrored terminals
    dev xp.MDM nmos 0.48 0.6 1 pgate psd pgate ;# its dummy on the outer side, as xn.MDM
    dev dumn1  nmos 1    0.6 1 vss vss vss   ;# row end
}] [region p vdd {
    dev dump0  pmos 1   0.5 1 vdd vdd vdd    ;# well end
    dev MKPG   pmos 0.5 0.5 1 pgate pd33b vdd ;# parks pgate, on the gate span, mirror of MKNG
    dev xp.M1  pmos 3.5 1   4 vdd pgate pxs  ;# PMOS memory device 14u/1u, four fingers as tall as xn.M1's
    dev xref.MP1 pmos 4.8 1 4 vdd vp vp      ;# vp replica diode (PMOS level) 19.2u/1u as four fingers, beside the PMOS memory device it copies, mirror of xref.MN1
    dev MKPX   pmos 0.5 0.5 1 pxs pd33b vdd  ;# parks pxs, mirror of MKNX
    dev xp.M2  pmos 4   0.6 8 pxs pcg pio    ;# PMOS cascode 32u/0.6u as eight 4u fingers, pio on the shared strips only
    dev xp.MA  pmos 6   0.5 4 vdd pxs pcg    ;# PMOS amplifier input 24u/0.5u, four fingers, output pcg on the shared strips
    dev dump1  pmos 1   0.5 1 vdd vdd vdd    ;# well end
}] [region n vss {
    dev dumna  nmos 1    2   1 vss vss vss   ;# row end
    dev xp.ML  nmos 1    2   1 pcg vbn vss   ;# PMOS amplifier's load, an NMOS, at the PMOS cell's end: mirror of xn.ML
    dev MKPC   nmos 0.3  0.6 1 pcg pd33 vss  ;# PMOS amplifier's parking, beside its load
    dev dumnb  nmos 1    0.6 1 vss vss vss   ;# row end
}]] {vss nxs ncg vbp vn pxs pcg vbn vp nio vdd pio pd33 pd33b} {vss {ngate pgate}}]

# Row 1: the io devices.  The NMOS and PMOS halves of each transmission gate
# stand in the same order in both regions; the clock tracks lie above the
# io tracks.  The pio hold pair (MPP2, MPP1) does for pio what the precharge
# pair does for nio; it stands between the transfer switch and the
# precharge pair, so pio's track ends at MPP2, a few microns past MTP.
lappend rows [list io 1 [list [region n vss {
    dev dumn4 nmos 1   0.6 1 vss vss vss    ;# row end
    dev MKI2  nmos 0.3 0.6 1 pd33b pd33 vss ;# pd33 inverter, at the far end, away from io
    dev MQN   nmos 0.5 0.6 1 vss pa qb      ;# qb pull-down, beside the stack it gates
    dev MDC3  nmos 4   0.6 1 vn pab dc2     ;# discharge stack in series order, vn end outermost
    dev MDC2  nmos 4   0.6 1 dc2 qb dc1     ;#
    dev MCR   nmos 4   2   2 clamp clamp vss ;# input clamp level, two fingers
    dev MCS   nmos 2   0.6 1 clamp pab in   ;# clamp switch, next to the input switch on in
    dev MIN   nmos 2   0.6 1 in pa nio      ;# input switch (NMOS half); from here to the well the nio devices stand together
    dev MDC1  nmos 4   0.6 1 nio pbb dc1    ;# discharge stack's nio end
    dev MTN   nmos 2   0.6 1 nio pb pio     ;# transfer switch (NMOS half), next to the well edge and its PMOS half
    dev MON   nmos 2   0.6 1 pio pa out     ;# output switch (NMOS half), facing its PMOS half across the well edge
    dev dumn5 nmos 1   0.6 1 vss vss vss    ;# row end
}] [region p vdd {
    dev dump4 pmos 1   0.5 1 vdd vdd vdd    ;# well end
    dev MOP   pmos 4   0.5 1 out pab pio    ;# output switch (PMOS half), mirror of MON across the well edge
    dev MTP   pmos 4   0.5 1 pio pbb nio    ;# transfer switch (PMOS half), mirror of MTN
    dev MPP2  pmos 4   0.5 4 ppm qb pio     ;# pio hold pair 16u/0.5u, as MPC2 on nio: four fingers, pio on the shared strips, next to MTP
    dev MPP1  pmos 4   0.5 4 vp pa ppm      ;# its vp half, as MPC1
    dev MPC2  pmos 4   0.5 4 pcm qb nio     ;# precharge pair 16u/0.5u, four fingers, nio on the shared strips
    dev MIP   pmos 4   0.5 1 nio pab in     ;# input switch (PMOS half)
    dev MPC1  pmos 4   0.5 4 vp pa pcm      ;# precharge pair's vp half
    dev MQP   pmos 0.5 0.5 1 qb psd vdd     ;# qb pull-up
    dev MQK   pmos 0.5 0.5 1 qb pd33b vdd   ;# qb parking
    dev MKI1  pmos 0.5 0.5 1 pd33b pd33 vdd ;# pd33 inverter (PMOS half), at the far end
    dev dump5 pmos 1   0.5 1 vdd vdd vdd    ;# well end
}]] {vss in clamp out pio vss nio vn vp pa pab pb pbb qb dc1 dc2 pcm ppm psd pd33 pd33b vdd}]

# Row 2: the two boot drives, identical and mirrored about the row's centre:
# the NMOS cell's (xbn, clock pae) at the left, the PMOS cell's (xbp, clock
# pbe) at the right, each with its NMOS devices outside, its vdd n-well next
# and its floating-well (top) PMOS devices at the centre.  The mirrored copy
# has its devices in reverse order with drain and source exchanged.
proc boot_regions {p ph vc vl sg sd} {
    set n [region n vss {
        dev ${p}dumn0 nmos 1   0.6 1 vss vss vss       ;# row end
        dev ${p}MI2   nmos 0.5 0.6 1 ${p}phb $ph vss   ;# clock inverter, at the outer end where ph enters
        dev ${p}MDL2  nmos 0.3 0.6 1 ${p}sdb ${p}phb vss ;# delay chain, in signal order
        dev ${p}MDL4  nmos 0.5 0.6 1 $sd ${p}sdb $vl   ;#
        dev ${p}MD2   nmos 1   0.6 1 $vl ${p}phb ${p}mid ;# sg pull-down stack, sharing mid
        dev ${p}MD1   nmos 1   0.6 1 ${p}mid vdd $sg   ;#
        dev ${p}MB2   nmos 1   0.6 1 vr $ph ${p}bot    ;# bottom-plate devices under the boot capacitor
        dev ${p}MG3   nmos 1   0.6 1 ${p}gx $ph ${p}bot ;#
        dev ${p}MB1   nmos 1   0.6 1 ${p}bot ${p}phb $vc ;#
        dev ${p}dumn1 nmos 1   0.6 1 vss vss vss       ;# row end
    }]
    set v [region p vdd {
        dev ${p}dump0 pmos 1   0.5 1 vdd vdd vdd       ;# well end
        dev ${p}MI1   pmos 1   0.5 1 ${p}phb $ph vdd   ;# clock inverter (PMOS half)
        dev ${p}MDL1  pmos 0.5 0.5 1 ${p}sdb ${p}phb vdd ;# delay chain (PMOS halves)
        dev ${p}MDL3  pmos 1   0.5 1 $sd ${p}sdb vdd   ;#
        dev ${p}dump1 pmos 1   0.5 1 vdd vdd vdd       ;# well end
    }]
    set t [region p ${p}top {
        dev ${p}MT1   pmos 1   0.5 1 ${p}top $sg vdd   ;# top-plate devices in their own well on top
        dev ${p}MT2   pmos 1   0.5 1 $sg ${p}gx ${p}top ;#
        dev ${p}MG1   pmos 0.5 0.5 1 ${p}gx $sg ${p}top ;#
    }]
    return [list $n $v $t]
}
proc mirror_regions {regs} {
    set out {}
    foreach r [lreverse $regs] {
        lassign $r kind bulk devs
        set nd {}
        foreach d [lreverse $devs] {
            lassign $d name type w l nf D G S
            lappend nd [list $name $type $w $l $nf $S $G $D]
        }
        lappend out [list $kind $bulk $nd]
    }
    return $out
}
set bootn [boot_regions bn. pae vl vss nsg nsd]
set bootp [mirror_regions [boot_regions bp. pbe vss vl psg psd]]
lappend rows [list boot 2 [concat $bootn $bootp] \
  {vss {bn.bot bp.bot} {bn.top bp.top} {bn.gx bp.gx} vss vr vl {bn.phb bp.phb} {bn.sdb bp.sdb} {bn.mid bp.mid} {pae pbe} vdd pd33 {nsd psd} vss {nsg psg} pd33b}]

# Row 3: the boot reference and the replica levels.  Each diode-connected
# stack sits next to the device it biases; the reservoir capacitors lie
# over this row (vr, vl) and the io row (vn; vp at its right end, raised).
lappend rows [list bref 3 [list [region n vss {
    dev dumn6     nmos 1   2   1 vss vss vss   ;# row end, long like its neighbours
    dev xref.MR3  nmos 3.2 2   1 vss xref.ne xref.ne ;# vr replica stack, diodes in series order
    dev xref.MR2  nmos 3.2 2   1 xref.ne xref.nd xref.nd ;#
    dev xref.MR4  nmos 6   2   1 vr xref.nd vdd ;# vr follower, beside the diode it copies
    dev xref.MR5  nmos 2   2   1 vr vbn vss    ;# its bias
    dev xref.MR6  nmos 1   0.6 1 vr pd33 vss   ;# its parking
    dev xref.MR7  nmos 1   0.6 1 vss pd33 xref.nd ;# nd's parking, so MR4 stops at once in power-down
    dev xref.ML2  nmos 3.2 2   1 xref.na xref.na vl ;# vl diode
    dev xref.ML3  nmos 2   2   1 vl vbn vss    ;# its bias
    dev xref.ML4  nmos 1   0.6 1 vl pd33 vss   ;# its parking
    dev xref.MP2  nmos 4   2   1 vp vbn vss    ;# vp bias, 4u/2u
    dev dumn7     nmos 1   2   1 vss vss vss   ;# row end
}] [region p vdd {
    dev dump6     pmos 1   0.5 1 vdd vdd vdd   ;# well end
    dev xref.MR1  pmos 2   2   1 xref.nd vbp vdd ;# vr stack's bias
    dev xref.MLS  pmos 8   0.5 1 vdd pd33 xref.nls ;# vl stack's enable
    dev xref.ML1  pmos 5.6 1   1 xref.nls xref.na xref.na ;# vl stack's PMOS diode
    dev xref.MN2  pmos 1   2   1 vn vbp vdd    ;# vn bias
    dev dump7     pmos 1   0.5 1 vdd vdd vdd   ;# well end
}]] {vss xref.ne xref.nd xref.na xref.nls vbn vbp pd33 vr vl vp vn vdd}]

# The sampling switches and their dummies take their gates (nsg, nsd, psg,
# psd: boot-driven clocks), and the memory gates' parking devices theirs
# (pd33, pd33b), from below, so no wire runs beside a memory gate's wires
# above the row.  They land in the boot row's channel, which lies right
# under the memory row: the boot outputs reach the switches in a few microns.
set gatedown {xn.MS xn.MDM xp.MS xp.MDM MKNG MKPG}
# switches whose io and memory-gate stubs a grounded stub separates
set switchshield {xn.MS xp.MS}
set downto(cells) boot
# the memory row is shifted so that its two switches stand centred over the
# two mirrored boot drives (0.3 um to the right, where no wire from a boot
# device meets one coming down from the memory row): nsg and psg run equal
# lengths
set rowshift(cells) -1.98
# the io row is shifted so that its well edge, where the nio and pio devices
# stand, lies under the memory row's switches and their columns
set rowshift(io) 27.26

# Rows from the bottom: the boot drives, the memory cells right above them
# (switch gates straight down into the boot channel), the io devices above
# the memory cells (nio and pio over a short Metal4 column each), then the
# boot reference, whose levels are static.
set rows [list [lindex $rows 2] [lindex $rows 0] [lindex $rows 1] [lindex $rows 3]]

# MIM capacitors: {name size top bottom row anchor dx mirror ?dy?}.  The top
# plate (TopMetal1) is the first terminal, as in the schematic; it leaves on
# the left (right when mirrored), the bottom plate on the other side.
set caps {
  {xn.C1  5.7 ngate vss   cells xn.M1   4.5 0}
  {xn.CC  5   ncg   vss   cells xn.MA   0   0}
  {xp.C1  4   vdd   pgate cells xp.M1  -3.0 0}
  {xp.CC  6   vdd   pcg   cells xp.MA   0   0}
  {bn.CB  15  bn.top bn.bot boot/ch bn.MB2 0   0}
  {bn.CK  3   bn.phb bn.gx  boot bn.MI1 0   0}
  {bp.CB  15  bp.top bp.bot boot/ch bp.MB2 0   1}
  {bp.CK  3   bp.phb bp.gx  boot bp.MI1 0   1}
  {xref.CR 25 vr vss bref @bref 18.2  0 0.8}
  {xref.CL 25 vl vss bref @bref 51.8  0 0.8}
  {xref.CN 25 vn vss io   @io   45.5  0 -1.0}
  {xref.CP 35 vp vss io   @io   95    1 22.0}
}
# Anchor "@ROW": over that row and its channel, centred at the x given,
# raised by the last field.  The boot reference's reservoir capacitors lie
# so, each with its grounded bottom plate between the rows' wiring and its
# top plate: vr and vl (25 um) over the reference row; vn (25 um) over the
# io row's NMOS half, where the discharge stack ends on vn; vp (35 um,
# 1.84 pF: vp now holds pio as well as nio) at the io row's right end, in
# line with the hold and precharge pairs that draw on it.  At 35 um it is
# taller than the io row (28 um): centred on that row it would reach over
# the memory row's channel below and into CR and CL above, so it stands
# past the reference row's end, raised 22 um, over the io channel's upper
# tracks (clear of nio and pio, which lie low in it) and the free space
# beside the reference row; mirrored, its top plate leaves on the right,
# inside the span of vp's track.
# Row "boot/ch": over the row's channel rather than the row, which keeps
# the boot row (1 um devices) low and its stubs short.
# Why there: xn.C1 lies over the NMOS memory device with its grounded bottom
# plate under the gate plate; xp.C1 over the PMOS memory device, vdd on top;
# the compensation capacitors over their amplifiers; each boot capacitor
# over its own bottom-plate switches, the two mirrored.

# Nets that join rows run on Metal4 columns at the right edge, in this order
# from the left (supplies first, 1.2 um wide), unless drawn locally below.
set columns {vss vdd nio pio psd pd33 pd33b vbp vbn vr vl vp vn}
# Columns drawn where their nets' terminals are, not at the edge:
# {net anchor dx}.  nio rises from the NMOS switch's io terminal, pio from
# the PMOS switch's, psd from the PMOS dummy's gate.
set localcols {{nio xn.MS 0.49} {pio xp.MS -0.49} {psd xp.MDM 0}}
set ports {in out pa pab pae pb pbb pbe pd33 vbp vbn vdd vss}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
set devgap 1.2      ;# between device outlines in a region
set reggap 3.0      ;# between regions (n-well to N+ and well to well)
set tapw 1.0        ;# tap strips: 1 um of diffusion
# supplies: wider tracks and columns
proc netw {net} { return [expr {$net in {vss vdd} ? 0.6 : 0.2}] }
proc colw {net} { return [expr {$net in {vss vdd} ? 1.2 : 0.2}] }
set rowx0 2.0

proc pitch {type l w} {
    if {$w < 0.3} { return [expr {$l / 2.0 + 0.22}] }
    return [expr {$l / 2.0 + 0.19}]
}

array set term {}    ;# term(row,net) -> list of {x y layer}
set y 0.0
set devcount 0
set rowinfo {}
set maxx 0
foreach row $rows {
    lassign $row rname rindex regions tracks gatelevel
    # height of the tallest device, and the capacitor over this row
    set maxh 0
    foreach reg $regions {
        foreach d [lindex $reg 2] {
            lassign $d name type w l nf
            set h [expr {$type eq "nmos" ? $w + 0.74 : $w + 1.24}]
            if {$h > $maxh} { set maxh $h }
        }
    }
    foreach c $caps {
        lassign $c cname s ct cb crow
        if {$crow eq $rname && ![string match @* [lindex $c 5]]} {
            set h [expr {$s + 1.2}]
            if {$h > $maxh} { set maxh $h }
        }
    }
    set ytap0 $y
    set rowbase($rname) $y
    set ydev [expr {$y + $tapw + 1.0}]
    set ydtop [expr {$ydev + $maxh}]
    set rowmid($rname) [expr {$ydev + $maxh / 2.0}]
    set ytap1 [expr {$ydtop + 0.8}]
    set ych [expr {$ytap1 + $tapw + 1.0}]
    set x [expr {$rowx0 + ([info exists rowshift($rname)] ? $rowshift($rname) : 0.0)}]
    foreach reg $regions {
        lassign $reg kind bulk devs
        set rx0 $x
        set x [expr {$x + 1.0}]
        foreach d $devs {
            lassign $d name type w l nf D G S
            set down [expr {$name in $::gatedown}]
            set gc [expr {$down ? {topc 0 botc 1} : {topc 1 botc 0}}]
            box values [g5 $x]um [g5 $ydev]um [g5 $x]um [g5 $ydev]um
            set inst [magic::gencell sg13g2::sg13_hv_$type \
                      [string map {. _} $name] w $w l $l nf $nf m 1 \
                      viasrc 0 viadrn 0 viagate 0 {*}$gc]
            select cell [string map {. _} $name]
            lassign [box values] bx0 by0 bx1 by1
            select clear
            incr devcount
            set cx [expr {($bx0 + $bx1) / 2.0}]
            # device centre: the outline ends at the poly end over the gate
            # contact (NMOS, 0.37 um beyond the diffusion) or at the n-well
            # edge (PMOS, 0.62 um); one gate contact only, top or bottom
            set ext [expr {$type eq "nmos" ? 0.37 : 0.62}]
            if {$down} {
                set cy [expr {$by0 + $w / 2.0 + $ext}]
            } else {
                set cy [expr {$by1 - $w / 2.0 - $ext}]
            }
            set db [expr {$cy - $w / 2.0}]
            set p [pitch $type $l $w]
            set dt [expr {$cy + $w / 2.0}]
            # fingers' gates joined by a Metal1 bar over their contacts; one
            # stub leaves from the middle finger, so the gate does not run
            # beside every drain and source up to the channel
            set kg [expr {$nf % 2 == 1 ? $nf : $nf - 1}]
            if {$nf > 1} {
                set gx0 [expr {$cx + (1 - $nf) * $p - 0.13}]
                set gx1 [expr {$cx + ($nf - 1) * $p + 0.13}]
                if {$down} {
                    rect metal1 $gx0 [expr {$db - 0.62}] $gx1 [expr {$db - 0.14}]
                } else {
                    rect metal1 $gx0 [expr {$dt + 0.14}] $gx1 [expr {$dt + 0.62}]
                }
            }
            for {set k 0} {$k <= 2 * $nf} {incr k} {
                set tx [expr {$cx + ($k - $nf) * $p}]
                set key $rname
                if {$k % 2 == 1 && $k != $kg} { continue }
                if {$k % 2 == 1 && $down} {
                    set net $G
                    # gate from below: drop the poly contact's Metal1 to a via
                    rect metal1 [expr {$tx - 0.13}] [expr {$db - 0.62}] \
                                [expr {$tx + 0.13}] [expr {$db - 0.14}]
                    set ty [expr {$db - 0.47}]
                    set key $::downto($rname)
                } elseif {$k % 2 == 1} {
                    set net $G
                    # gate: lift the poly contact's Metal1 to take a via
                    rect metal1 [expr {$tx - 0.13}] [expr {$dt + 0.14}] \
                                [expr {$tx + 0.13}] [expr {$dt + 0.62}]
                    set ty [expr {$dt + 0.47}]
                } else {
                    set net [expr {$k % 4 == 0 ? $D : $S}]
                    # a narrow device's pad keeps clear of its gate contact
                    set ty [expr {$w < 0.3 ? $cy + ($down ? 0.02 : -0.02) : $cy}]
                    rect metal1 [expr {$tx - 0.21}] [expr {$ty - 0.11}] \
                                [expr {$tx + 0.21}] [expr {$ty + 0.11}]
                }
                rect via1 [expr {$tx - 0.1}] [expr {$ty - 0.1}] \
                          [expr {$tx + 0.1}] [expr {$ty + 0.1}]
                rect metal2 [expr {$tx - 0.1}] [expr {$ty - 0.15}] \
                            [expr {$tx + 0.1}] [expr {$ty + 0.15}]
                lappend term($key,$net) [list $tx $ty 2]
            }
            set devx($name) $cx
            set devy($name) $cy
            set x [expr {$bx1 + $::devgap}]
        }
        set rx1 [expr {$x - $::devgap + 1.0}]
        # tap strips under and over the region, joined at both ends on Metal1
        if {$kind eq "n"} { set tdiff hvpsd ; set tcont hvpsc } \
        else { set tdiff hvnsd ; set tcont hvnsc }
        foreach ty0 [list $ytap0 $ytap1] {
            rect $tdiff $rx0 $ty0 $rx1 [expr {$ty0 + $tapw}]
            rect $tcont [expr {$rx0 + 0.2}] [expr {$ty0 + 0.32}] \
                        [expr {$rx1 - 0.2}] [expr {$ty0 + $tapw - 0.32}]
            rect metal1 $rx0 [expr {$ty0 + 0.2}] $rx1 [expr {$ty0 + $tapw - 0.2}]
        }
        rect metal1 $rx0 $ytap0 [expr {$rx0 + 0.4}] [expr {$ytap1 + $tapw}]
        rect metal1 [expr {$rx1 - 0.4}] $ytap0 $rx1 [expr {$ytap1 + $tapw}]
        foreach tx [list [expr {$rx0 + 0.2}] [expr {$rx1 - 0.2}]] {
            set ty [expr {$ytap1 + $tapw / 2.0}]
            rect via1 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 0.1}] [expr {$ty + 0.1}]
            rect metal2 [expr {$tx - 0.1}] [expr {$ty - 0.15}] [expr {$tx + 0.1}] [expr {$ty + 0.15}]
            lappend term($rname,$bulk) [list $tx $ty 2]
        }
        if {$kind eq "p"} {
            rect nwell [expr {$rx0 - 0.7}] [expr {$ytap0 - 0.7}] \
                       [expr {$rx1 + 0.7}] [expr {$ytap1 + $tapw + 0.7}]
        }
        set x [expr {$rx1 + $::reggap}]
    }
    if {$x > $maxx} { set maxx $x }
    puts "row $rname: x to [format %.1f $x], y [format %.1f $ytap0] to [format %.1f [expr {$ych}]] (channel from there)"
    lappend rowinfo [list $rname $ych $tracks $gatelevel]
    set rowch($rname) $ych
    set chh 0.0
    foreach entry $tracks {
        set we 0.2
        foreach net $entry { set we [expr {max($we, [netw $net])}] }
        set chh [expr {$chh + $we + 0.5}]
    }
    set y [expr {$ych + $chh + 1.5}]
    if {$gatelevel ne ""} { set y [expr {$y + 3.0}] }
    set rowtop($rname) $y
    puts "row $rname: from [format %.2f $rowbase($rname)] to [format %.2f $y]"
}

# Capacitors.  Bottom plate (Metal5) leaves on the right through Via4, the top
# plate (TopMetal1) on the left through TopVia1 to a Metal5 pad and Via4.
foreach c $caps {
    lassign $c cname s ct cb crow anchor k mir dy
    if {[string match @* $anchor]} {
        set over [string range $anchor 1 end]
        set rname $crow
        set cx $k
        set cy [expr {($rowbase($over) + $rowtop($over)) / 2.0 + $dy}]
    } elseif {[string match */ch $crow]} {
        set rname [lindex [split $crow /] 0]
        set cx [expr {$devx($anchor) + $k}]
        set cy [expr {($rowbase($rname) + $rowtop($rname)) / 2.0}]
    } else {
        set rname $crow
        set cx [expr {$devx($anchor) + $k}]
        set cy $rowmid($rname)
    }
    # plates and tabs of two capacitors must stay 2 um apart
    set el [expr {$mir ? 2.3 : 3.1}]
    set er [expr {$mir ? 3.1 : 2.3}]
    set ext [list [expr {$cx - $s / 2.0 - $el}] [expr {$cy - $s / 2.0 - 0.6}] \
                  [expr {$cx + $s / 2.0 + $er}] [expr {$cy + $s / 2.0 + 0.6}]]
    foreach {on oe} [array get capext] {
        lassign $oe ox0 oy0 ox1 oy1
        lassign $ext nx0 ny0 nx1 ny1
        if {$nx0 < $ox1 + 2.0 && $ox0 < $nx1 + 2.0 && $ny0 < $oy1 + 2.0 && $oy0 < $ny1 + 2.0} {
            puts "error: capacitors $on and $cname overlap"
        }
    }
    set capext($cname) $ext
    box values [g5 [expr {$cx - $s / 2.0 - 0.6}]]um [g5 [expr {$cy - $s / 2.0 - 0.6}]]um \
               [g5 [expr {$cx - $s / 2.0 - 0.6}]]um [g5 [expr {$cy - $s / 2.0 - 0.6}]]um
    # the generator stops at 30 um unless told otherwise (and says so only on
    # stderr); the process allows 5625 um2 per device (MIM.g), 75 um square
    magic::gencell sg13g2::cap_cmim [string map {. _} $cname] w $s l $s wmax 75 lmax 75
    select cell [string map {. _} $cname]
    lassign [box values] bx0 by0 bx1 by1
    select clear
    if {abs($bx1 - $bx0 - $s - 1.2) > 0.01 || abs($by1 - $by0 - $s - 1.2) > 0.01} {
        puts "error: capacitor $cname drawn [format %.2f [expr {$bx1 - $bx0 - 1.2}]] um wide, not $s"
    }
    set sg [expr {$mir ? -1.0 : 1.0}]
    # bottom plate tab
    set bx [expr {$cx + $sg * ($s / 2.0 + 1.9)}]
    rect metal5 [expr {$cx + $sg * ($s / 2.0 + 0.5)}] [expr {$cy - 0.5}] [expr {$bx + $sg * 0.3}] [expr {$cy + 0.5}]
    via 4 $bx $cy
    lappend term($rname,$cb) [list $bx $cy 4]
    # top plate tab
    set tx [expr {$cx - $sg * ($s / 2.0 + 2.3)}]
    rect metal6 [expr {$tx - $sg * 0.75}] [expr {$cy - 0.82}] [expr {$cx - $sg * ($s / 2.0 - 0.2)}] [expr {$cy + 0.82}]
    rect metal5 [expr {$tx - 0.41}] [expr {$cy - 0.41}] [expr {$tx + 0.41}] [expr {$cy + 0.41}]
    rect via5 [expr {$tx - 0.31}] [expr {$cy - 0.31}] [expr {$tx + 0.31}] [expr {$cy + 0.31}]
    via 4 $tx $cy
    lappend term($rname,$ct) [list $tx $cy 4]
}

# Columns at the right
set colx0 [expr {$maxx + 2.0}]
set cx $colx0
foreach lc $localcols {
    lassign $lc net anchor dx
    set colx($net) [expr {$devx($anchor) + $dx}]
    set local($net) 1
}
foreach net $columns {
    if {[info exists local($net)]} { continue }
    set colx($net) [expr {$cx + [colw $net] / 2.0}]
    set cx [expr {$cx + [colw $net] + 0.6}]
}
# a via array where a supply track meets its column
proc colvia {net ty hw} {
    set cw [expr {max([colw $net] / 2.0 - 0.1, 0.1)}]
    rect via3 [expr {$::colx($net) - $cw}] [expr {$ty - $hw}] [expr {$::colx($net) + $cw}] [expr {$ty + $hw}]
}

# Channels: one Metal3 track per net, stubs on Metal2 (devices) or Metal4
# (capacitors), and the column where the net leaves the row.  In a row with a
# gate level the memory gates run on Metal2 under a Metal3 strip of the
# shield net; a terminal of another net under a memory gate's span climbs to
# Metal4 below the strip (hop) and crosses over it.
array set colspan {}
set m4segs {}
proc m4seg {x ya yb net} {
    lappend ::m4segs [list $x $ya $yb $net]
    rect metal4 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
}
set m2segs {}
proc m2seg {x ya yb net} {
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    lappend ::m2segs [list $x $ya $yb $net]
    rect metal2 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
}
proc inspans {x spans} {
    foreach sp $spans {
        if {$x >= [lindex $sp 0] - 0.32 && $x <= [lindex $sp 1] + 0.32} { return 1 }
    }
    return 0
}
foreach ri $rowinfo {
    lassign $ri rname ych tracks gatelevel
    set spans {}
    set trackbase $ych
    if {$gatelevel ne ""} {
        lassign $gatelevel shnet gnets
        set y0 [expr {$ych + 1.4}]
        set cuts {}
        foreach g $gnets {
            set xs {}
            foreach pt $term($rname,$g) {
                lassign $pt px py lay
                lappend xs $px
                if {$lay == 2} {
                    m2seg $px $py $y0 $g
                } else {
                    m4seg $px [expr {min($py, $y0) - 0.15}] [expr {max($py, $y0) + 0.15}] $g
                    lappend cuts $px
                }
            }
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            rect metal2 $xa [expr {$y0 - 0.1}] $xb [expr {$y0 + 0.1}]
            lappend spans [list $xa $xb]
            set used($rname,$g) 1
        }
        # the shield strip, cut where a capacitor drops onto a gate
        set xs {}
        foreach sp $spans { lappend xs {*}$sp }
        foreach pt $term($rname,$shnet) {
            lassign $pt px py lay
            lappend xs $px
            if {$lay == 2} {
                m2seg $px $py [expr {$y0 - 0.55}] $shnet
                rect via2 [expr {$px - 0.1}] [expr {$y0 - 0.8}] [expr {$px + 0.1}] [expr {$y0 - 0.6}]
            } else {
                m4seg $px [expr {min($py, $y0) - 0.15}] [expr {max($py, $y0) + 0.15}] $shnet
                rect via3 [expr {$px - 0.1}] [expr {$y0 - 0.1}] [expr {$px + 0.1}] [expr {$y0 + 0.1}]
            }
        }
        if {[info exists colx($shnet)]} {
            lappend xs $colx($shnet)
            colvia $shnet $y0 0.7
            lappend colspan($shnet) $y0
        }
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect metal3 $xa [expr {$y0 - 0.9}] $xb [expr {$y0 + 0.9}]
        # a window in the strip where a capacitor drops onto a gate; the
        # strip stays whole around it
        foreach c $cuts {
            box values [g5 [expr {$c - 0.5}]]um [g5 [expr {$y0 - 0.5}]]um [g5 [expr {$c + 0.5}]]um [g5 [expr {$y0 + 0.5}]]um
            erase metal3
            rect via3 [expr {$c - 0.1}] [expr {$y0 - 0.1}] [expr {$c + 0.1}] [expr {$y0 + 0.1}]
            rect metal3 [expr {$c - 0.15}] [expr {$y0 - 0.25}] [expr {$c + 0.15}] [expr {$y0 + 0.25}]
            rect via2 [expr {$c - 0.1}] [expr {$y0 - 0.1}] [expr {$c + 0.1}] [expr {$y0 + 0.1}]
        }
        # between each sampling switch's two stubs (memory gate and io) a
        # stub of the shield net rises over the switch's gate to the strip
        foreach sw $::switchshield {
            if {![info exists devy($sw)]} { continue }
            m2seg $devx($sw) [expr {$devy($sw) - 0.4}] [expr {$y0 - 0.55}] $shnet
            rect via2 [expr {$devx($sw) - 0.1}] [expr {$y0 - 0.8}] [expr {$devx($sw) + 0.1}] [expr {$y0 - 0.6}]
        }
        set used($rname,$shnet) 1
        set trackbase [expr {$y0 + 1.6}]
        # hop levels alternate from left to right so neighbouring hops clear
        set hx {}
        foreach net $tracks {
            if {[info exists used($rname,$net)] || ![info exists term($rname,$net)]} { continue }
            foreach pt $term($rname,$net) {
                if {[lindex $pt 2] == 2 && [inspans [lindex $pt 0] $spans]} { lappend hx [lindex $pt 0] }
            }
        }
        set lev 0
        foreach hxv [lsort -real $hx] {
            set hop([format %.3f $hxv]) [expr {$lev % 2 == 0 ? $y0 - 1.4 : $y0 - 2.2}]
            incr lev
        }
    }
    set ycur $trackbase
    set lastspan {}
    # A track entry is one net, or several nets side by side at one height
    # (the mirrored boot drives' nets); a net met a second time is a shield
    # track over the span of the track below it, tied to its column.
    foreach entry $tracks {
        set hwe 0.1
        foreach net $entry { set hwe [expr {max($hwe, [netw $net] / 2.0)}] }
        set ty [expr {$ycur + $hwe}]
        set drawn 0
        set espans {}
        foreach net $entry {
            set hw [expr {[netw $net] / 2.0}]
            set pts {}
            set xs {}
            if {[info exists used($rname,$net)]} {
                if {[llength $lastspan] == 0} { continue }
                lappend xs {*}$lastspan
            } else {
                if {[info exists term($rname,$net)]} { set pts $term($rname,$net) }
                if {[llength $pts] == 0} { puts "warning: row $rname has no terminal on $net"; continue }
            }
            set drawn 1
            set used($rname,$net) 1
            foreach pt $pts {
                lassign $pt px py lay
                lappend xs $px
                if {$lay == 2 && [inspans $px $spans]} {
                    set yh $hop([format %.3f $px])
                    m2seg $px $py [expr {$yh + 0.15}] $net
                    rect via2 [expr {$px - 0.1}] [expr {$yh - 0.1}] [expr {$px + 0.1}] [expr {$yh + 0.1}]
                    rect metal3 [expr {$px - 0.15}] [expr {$yh - 0.25}] [expr {$px + 0.15}] [expr {$yh + 0.25}]
                    rect via3 [expr {$px - 0.1}] [expr {$yh - 0.1}] [expr {$px + 0.1}] [expr {$yh + 0.1}]
                    m4seg $px [expr {$yh - 0.15}] [expr {$ty + 0.15}] $net
                    rect via3 [expr {$px - 0.1}] [expr {$ty - 0.1}] [expr {$px + 0.1}] [expr {$ty + 0.1}]
                } elseif {$lay == 2} {
                    m2seg $px [expr {min($py, $ty - 0.15)}] [expr {max($py, $ty + 0.15)}] $net
                    rect via2 [expr {$px - 0.1}] [expr {$ty - 0.1}] [expr {$px + 0.1}] [expr {$ty + 0.1}]
                } else {
                    m4seg $px [expr {min($py, $ty) - 0.15}] [expr {max($py, $ty) + 0.15}] $net
                    rect via3 [expr {$px - 0.1}] [expr {$ty - 0.1}] [expr {$px + 0.1}] [expr {$ty + 0.1}]
                    rect metal3 [expr {$px - 0.15}] [expr {$ty - 0.1}] [expr {$px + 0.15}] [expr {$ty + 0.1}]
                }
            }
            if {[info exists colx($net)]} {
                lappend xs $colx($net)
                colvia $net $ty [expr {max($hw - 0.1, 0.1)}]
                lappend colspan($net) $ty
            }
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set xb [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $xa + 0.8)}]
            rect metal3 $xa [expr {$ty - $hw}] $xb [expr {$ty + $hw}]
            foreach sp $espans {
                if {$xa < [lindex $sp 1] + 0.3 && [lindex $sp 0] < $xb + 0.3} {
                    puts "error: row $rname: tracks of $entry overlap"
                }
            }
            lappend espans [list $xa $xb]
            if {[lsearch $ports $net] >= 0 && ![info exists colx($net)] && ![info exists pinned($net)]} {
                pin $net metal3 $xa [expr {$ty - $hw}] $xb [expr {$ty + $hw}]
                set pinned($net) 1
            }
        }
        if {$drawn} {
            set ycur [expr {$ty + $hwe + 0.5}]
            set lastspan {}
            foreach sp $espans {
                lappend lastspan [expr {[lindex $sp 0] + 0.15}] [expr {[lindex $sp 1] - 0.15}]
            }
        }
    }
}
foreach key [array names term] {
    lassign [split $key ,] rname net
    if {![info exists used($rname,$net)]} { puts "error: row $rname: net $net has no track" }
    set inrow($net,$rname) 1
}
foreach key [array names inrow] {
    lassign [split $key ,] net rname
    lappend rowsof($net) $rname
}
foreach net [array names rowsof] {
    if {[llength $rowsof($net)] > 1 && ![info exists colx($net)]} {
        puts "error: net $net joins rows $rowsof($net) but has no column"
    }
}
foreach net $columns {
    if {![info exists colspan($net)]} { continue }
    set cw [expr {[colw $net] / 2.0}]
    set ya [expr {[tcl::mathfunc::min {*}$colspan($net)] - 0.8}]
    set yb [expr {[tcl::mathfunc::max {*}$colspan($net)] + 0.8}]
    if {[info exists local($net)]} {
        m4seg $colx($net) $ya $yb $net
    } else {
        rect metal4 [expr {$colx($net) - $cw}] $ya [expr {$colx($net) + $cw}] $yb
    }
    if {[lsearch $ports $net] >= 0} {
        pin $net metal4 [expr {$colx($net) - $cw}] $ya [expr {$colx($net) + $cw}] $yb
    }
}

# Metal2 and Metal4 stubs of different nets must clear each other
proc check_stubs {layer segs} {
    foreach a $segs {
        foreach b $segs {
            lassign $a xa ya0 ya1 na
            lassign $b xb yb0 yb1 nb
            if {$na eq $nb || $xa > $xb} { continue }
            if {abs($xa - $xb) < 0.41 && $ya0 < $yb1 + 0.21 && $yb0 < $ya1 + 0.21} {
                puts "error: $layer stubs of $na and $nb clash at x $xa $xb y $ya0 $yb0"
            }
        }
    }
}
check_stubs Metal2 $m2segs
check_stubs Metal4 $m4segs
puts "io well edge [format %.2f [expr {($devx(MON) + $devx(MOP)) / 2.0}]]"
puts "centres: boot [format %.2f [expr {($devx(bn.MG1) + $devx(bp.MG1)) / 2.0}]] switches [format %.2f [expr {($devx(xn.MS) + $devx(xp.MS)) / 2.0}]]"
puts "huitra_dcell: $devcount transistors drawn"
select top cell
puts "huitra_dcell: bounding box [box values]"

gds write $outgds
quit -noprompt
