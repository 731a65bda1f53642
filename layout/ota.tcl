# ----------------------------------------------------------------------------
# ota.tcl -- layout of the amplifier core
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
#
# w is the width of one finger, so the schematic's w is w * nf. The input
# pair is one generated row of fingers, MP1 and MP2 interleaved with a dummy
# finger at each end.

set sizes {
    MP1   pmos  6.0   0.18  16
    MP2   pmos  6.0   0.18  16
    MP3   pmos  6.0   0.13  16
    MP4   pmos  6.0   0.13  16
    MP5   pmos  0.15  0.25  1
    MN13  nmos  0.4   2.0   1
    MP0   pmos  4.0   0.5   40
    MPB   pmos  4.0   0.5   2
    MN1   nmos  7.2   4.0   2
    MN2   nmos  7.2   4.0   2
    MN3   nmos  6.0   2.0   4
    MN4   nmos  6.0   2.0   4
    MN7   nmos  5.0   0.5   3
    MN8   nmos  5.0   0.5   3
    MP7   pmos  4.0   0.5   15
    MP8   pmos  4.0   0.5   15
    MP9   pmos  4.0   0.5   5
    MP10  pmos  4.0   0.5   5
    MC1   pmos  4.0   0.3   2
    MC2   pmos  4.0   0.3   2
    MC3   pmos  4.0   0.3   2
    MC4   pmos  4.0   0.3   2
    MNC   nmos  4.0   2.0   2
    MNR   nmos  3.0   2.0   2
    MP11  pmos  4.0   0.5   2
    MN9   nmos  4.8   4.0   1
}
set resistor {w 1.0 l 8.5}
set capacitor {w 28.0 l 28.0}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# the generators draw into a loaded cell, so cells of an earlier run go first
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]
units microns
set metal {metal1 metal2 metal3 metal4 metal5 metal6}
set via {via1 via2 via3 via4 via5}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# a wire between two points on one layer, horizontal or vertical
proc wire {level x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect metal$level [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# vias from metal $from up to metal $to, each with 0.4 um pads
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Devices, each in a cell of its own
# ----------------------------------------------------------------------------
#
# Every device gets its own guard ring, and since every source here is tied
# to its bulk, the source strips run down to the ring, which then carries
# the source net. Drains are reached through the generator's vias on the top
# part of the odd strips, and gates through its vias on the top gate row.

proc generate {cell model w l nf extra} {
    load $cell -force
    set base [dict create w $w l $l nf $nf guard 1 botc 0 conn_gates 1 \
                  viadrn 0 viasrc -40 viagate 100 set_y_to_guard 0.45]
    sg13g2::sg13_lv_${model}_draw [dict merge [sg13g2::sg13_lv_${model}_defaults] $base $extra]
    save $cell
    select top cell
    if {$nf == 1} {set first D; set second S} else {set first D0; set second S1}
    findlabel $first
    set x0 [lindex [box values] 0]
    set yc [lindex [box values] 1]
    findlabel $second
    set pitch [expr {[lindex [box values] 0] - $x0}]
    findlabel [expr {$nf == 1 || $cell ne "pair" ? "G" : "G0"}]
    set gate [lindex [box values] 1]
    return [dict create w $w nf $nf x0 $x0 yc $yc pitch $pitch gate $gate \
                ring [property FIXED_BBOX]]
}

# cells right of the axis are mirrored, so strip j of a right-hand device
# is the mirror image of strip j of its left-hand twin
proc place {name cell x y} {
    global geometry top
    load $top
    box 0um 0um 0um 0um
    set flip [expr {$x > 0 ? -1 : 1}]
    getcell $cell [expr {$flip < 0 ? "h" : "0"}] child 0 0 parent ${x}um ${y}um
    set geometry($name) [dict merge $geometry($cell) [dict create x $x y $y flip $flip]]
}

# absolute positions of a placed device
proc get {cell key} {
    global geometry
    set g $geometry($cell)
    set x [dict get $g x]
    set y [dict get $g y]
    switch $key {
        gate   {return [expr {$y + [dict get $g gate]}]}
        center {return [expr {$y + [dict get $g yc]}]}
        left   {return [expr {$x + [lindex [dict get $g ring] 0]}]}
        bottom {return [expr {$y + [lindex [dict get $g ring] 1]}]}
        right  {return [expr {$x + [lindex [dict get $g ring] 2]}]}
        top    {return [expr {$y + [lindex [dict get $g ring] 3]}]}
        default {return [dict get $g $key]}
    }
}

proc strip {cell j} {
    return [expr {[get $cell x] + [get $cell flip] * ([get $cell x0] + $j * [get $cell pitch])}]
}

# centre of the generator's drain vias on the odd strips
proc drain_y {cell} {
    set w [get $cell w]
    return [expr {[get $cell center] + $w / 2.0 - 0.175 - 0.2 * ($w - 0.14)}]
}

# even strips to the bottom of the ring
proc sources {cell} {
    set bottom [get $cell bottom]
    for {set j 0} {$j <= [get $cell nf]} {incr j 2} {
        set x [strip $cell $j]
        rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [get $cell center]
    }
}

# metal2 bar over the drain vias of the odd strips
proc drains {cell} {
    set nf [get $cell nf]
    if {$nf < 3} return
    set h [expr {min(0.4 * ([get $cell w] - 0.14), 0.6) / 2.0}]
    set y [drain_y $cell]
    rect metal2 [expr {[strip $cell 1] - 0.1}] [expr {$y - $h}] \
        [expr {[strip $cell [expr {$nf - ($nf % 2 == 0)}]] + 0.1}] [expr {$y + $h}]
}

# first-metal pad on the drain contact of a single narrow finger, which is
# under the minimum area on its own
proc drain_pad {cell} {
    set x [strip $cell 1]
    set y [get $cell center]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.26}] [expr {$x + 0.13}] [expr {$y + 0.1}]
}

# gate row and drain joined, for diodes; the metal spans both neighbouring
# gate vias, since a narrower one leaves notches beside their pads
proc diode {cell} {
    set y [drain_y $cell]
    set x [strip $cell 1]
    if {[get $cell nf] == 1} {
        rect metal2 [get $cell x] $y [expr {$x + 0.1 * [get $cell flip]}] [expr {[get $cell gate] + 0.15}]
    } else {
        set a [strip $cell 0.5]
        set b [strip $cell 1.5]
        rect metal2 [expr {min($a, $b) - 0.14}] $y [expr {max($a, $b) + 0.14}] [get $cell gate]
    }
}

# via stack on the gate row, offset upwards, away from the drain bar
proc gate_stack {cell x to} {
    stack $x [expr {[get $cell gate] + 0.1}] 2 $to
}

# via stack on the ring, with a first-metal pad out of the ring
proc ring_stack {cell side x to} {
    set y [get $cell $side]
    set out [expr {$side eq "top" ? 1 : -1}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.08 * $out}] [expr {$x + 0.2}] [expr {$y + 0.4 * $out}]
    stack $x [expr {$y + 0.2 * $out}] 1 $to
}

set top ota
foreach {name model w l nf} $sizes {
    set size($name) [list $model $w $l $nf]
}

# ----------------------------------------------------------------------------
# Generate
# ----------------------------------------------------------------------------
#
# The pair is one row of 2 * ng + 2 fingers: a dummy, ng units of two
# fingers in the order ABBA ABBA ... (A is MP1, so ng must be a multiple of
# four), and a dummy. Each unit shares its drain strip, and the strips
# between units are the tail. The dummies take the tail on every terminal.

lassign $size(MP1) model w l nf
set units $nf
set geometry(pair) [generate pair pmos $w $l [expr {2 * $nf + 2}] \
                        {conn_gates 0 viasrc 0 viadrn 0 viagate 0}]
foreach name {MP3 MP4 MP5 MN13 MP0 MPB MN1 MN2 MN3 MN4 MN7 MN8 MP7 MP8 MP9 MP10
              MC1 MC2 MC3 MC4 MNC MNR MP11 MN9} {
    lassign $size($name) model w l nf
    set extra [expr {$name eq "MP5" ? {viasrc 0} : {}}]
    set geometry($name) [generate $name $model $w $l $nf $extra]
}

load resistor -force
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] $resistor {bar 0 guard 1}]
save resistor
set geometry(resistor) [dict create ring [property FIXED_BBOX]]
findlabel R1
set resistor_top [lindex [box values] 1]
findlabel R2
set resistor_bottom [lindex [box values] 1]

load capacitor -force
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] $capacitor {guard 0}]
save capacitor
select top cell
set capacitor_half [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 2.0}]

load $top -force

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
#
# Rows from the top: the mirrors on VDD, the input pair between the two
# common-mode pairs, the cascodes, the loads on VSS, then the Miller
# capacitors and zero resistors. Every row is mirrored about x = 0, so each
# half of the signal path sees the same wiring. Cells of one row share
# their gate height, so a gate line can run straight along the row.

# a ring cell's width, with the 0.46 um of well or substrate outside the ring
proc width {cell} {
    global geometry
    return [expr {[lindex [dict get $geometry($cell) ring] 2] - [lindex [dict get $geometry($cell) ring] 0] + 0.92}]
}
proc y_for_gate {cell gate} {
    global geometry
    return [expr {$gate - [dict get $geometry($cell) gate]}]
}

# Row A: the IB mirrors, tail in the middle
set gap 1.0
place MP0 MP0 0 0
set x [expr {[width MP0] / 2.0}]
foreach {left right} {MPB MP11 MP9 MP10 MP7 MP8} {
    set x [expr {$x + $gap + [width $left] / 2.0}]
    place $left $left [expr {-$x}] 0
    place $right $right $x 0
    set x [expr {$x + [width $left] / 2.0}]
}
set xA $x

# Row B: the pair under the tail, each CMFB pair under its own tail source
set yB [expr {[get MP0 bottom] - 3.92 - [lindex [dict get $geometry(pair) ring] 3]}]
place pair pair 0 $yB
foreach {outer inner tail sign} {MC1 MC2 MP9 -1 MC3 MC4 MP10 1} {
    set offset [expr {([width $outer] + $gap) / 2.0}]
    place $outer $outer [expr {[get $tail x] + $sign * $offset}] $yB
    place $inner $inner [expr {[get $tail x] - $sign * $offset}] $yB
}

# Row C: the cascodes, each in its own well, with the cascode diode between.
# Wells on different nets keep 2 um apart (NW.b1).
set gC [expr {[get pair bottom] - 3.42 - ([lindex [dict get $geometry(MP3) ring] 3] - [dict get $geometry(MP3) gate])}]
set xC [expr {[width MP5] / 2.0 + 2.0 + [width MP3] / 2.0}]
place MP3 MP3 [expr {-$xC}] [y_for_gate MP3 $gC]
place MP4 MP4 $xC [y_for_gate MP4 $gC]
place MP5 MP5 0 [y_for_gate MP5 $gC]

# Row D: loads and second stage outside in, bias diodes in the middle
set track(CMI)   [expr {[get MP3 bottom] - 1.16}]
set track(NBIAS) [expr {$track(CMI) - 0.8}]
set track(F)     [expr {$track(NBIAS) - 0.8}]
set gD [expr {$track(F) - 1.43}]
set x [expr {-([width MNC] + [width MN9] + [width MN13] + [width MNR] + 3 * $gap) / 2.0}]
foreach name {MNC MN9 MN13 MNR} {
    set x [expr {$x + [width $name] / 2.0}]
    place $name $name $x [y_for_gate $name $gD]
    set x [expr {$x + [width $name] / 2.0 + $gap}]
}
set x [expr {$x - $gap}]
foreach {left right} {MN3 MN4 MN1 MN2 MN7 MN8} {
    set x [expr {$x + $gap + [width $left] / 2.0}]
    place $left $left [expr {-$x}] [y_for_gate $left $gD]
    place $right $right $x [y_for_gate $right $gD]
    set x [expr {$x + [width $left] / 2.0}]
}

# Rails
set vdd [expr {[get MP0 top] + 0.7}]
set vss $gD
foreach name {MN1 MN3 MN7 MNC MN9 MN13 MNR} {
    set vss [expr {min($vss, [get $name bottom])}]
}
set vss [expr {$vss - 0.6}]
rect metal1 [expr {-$xA}] $vdd $xA [expr {$vdd + 1.0}]
rect metal1 [expr {-$xA}] $vss $xA [expr {$vss - 1.0}]

# Miller capacitors, with the zero resistors outside them. The strip between
# the rail and the capacitors holds the top-plate vias.
set cap_top [expr {$vss - 4.0}]
set xcap [expr {$xA - 0.7 - [width resistor] - 1.0 - $capacitor_half}]
foreach sign {-1 1} {
    load $top
    box 0um 0um 0um 0um
    getcell capacitor child 0 0 parent [expr {$sign * $xcap}]um [expr {$cap_top - $capacitor_half}]um
}
set xres [expr {$xcap + $capacitor_half + 1.0 + [width resistor] / 2.0}]
set yres [expr {$vss - 1.8 - [lindex [dict get $geometry(resistor) ring] 3]}]
place RZP resistor [expr {-$xres}] $yres
place RZN resistor $xres $yres

# ----------------------------------------------------------------------------
# Supplies and wells
# ----------------------------------------------------------------------------

foreach name {MP0 MPB MP11 MP9 MP10 MP7 MP8 MC1 MC2 MC3 MC4 MP3 MP4 MP5
              MNC MN9 MN13 MNR MN3 MN4 MN1 MN2 MN7 MN8} {
    sources $name
}
foreach name {MP0 MPB MP11 MP9 MP10 MP7 MP8} {
    rect metal1 [get $name left] [get $name top] [get $name right] $vdd
}
foreach name {MNC MN9 MN13 MNR MN3 MN4 MN1 MN2 MN7 MN8} {
    rect metal1 [get $name left] [get $name bottom] [get $name right] $vss
}
foreach name {RZP RZN} {
    rect metal1 [get $name left] [get $name top] [get $name right] [expr {$vss - 1.0}]
}

foreach name {MP0 MP7 MP8 MP9 MP10 MP3 MP4 MN3 MN4 MN7 MN8} {
    drains $name
}
drain_pad MN13

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

set last [expr {2 * $units + 2}]
set yP [expr {[get pair center] + [get pair w] / 2.0 - 0.6}]
set yN [expr {$yP - 0.9}]
set sp [expr {[get pair top] + 0.7}]
set sn [expr {$sp + 0.8}]

# tail strips: every odd strip and both outer strips
set bottom [get pair bottom]
for {set j 0} {$j <= $last} {incr j} {
    if {$j % 2 == 1 || $j == 0 || $j == $last} {
        set x [strip pair $j]
        rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [get pair center]
    }
}

# dummy gates to the outer strips
set top_strip [expr {[get pair center] + [get pair w] / 2.0 - 0.1}]
foreach {j finger} [list 0 0 $last [expr {$last - 1}]] {
    set xs [strip pair $j]
    set xg [expr {[strip pair $finger] + [get pair pitch] / 2.0}]
    rect metal1 [expr {$xs - 0.13}] $top_strip [expr {$xs + 0.13}] [expr {[get pair gate] + 0.105}]
    rect metal1 $xs [expr {[get pair gate] - 0.105}] $xg [expr {[get pair gate] + 0.105}]
}

# units: ABBA repeated, A on SP and DP
set dp {}
set dn {}
for {set u 0} {$u < $units} {incr u} {
    set xd [strip pair [expr {2 * $u + 2}]]
    set xa [expr {$xd - [get pair pitch] / 2.0}]
    set xb [expr {$xd + [get pair pitch] / 2.0}]
    rect metal1 $xa [expr {[get pair gate] - 0.11}] $xb [expr {[get pair gate] + 0.11}]
    rect via1 [expr {$xd - 0.1}] [expr {[get pair gate] - 0.1}] [expr {$xd + 0.1}] [expr {[get pair gate] + 0.1}]
    rect metal2 [expr {$xd - 0.13}] [expr {[get pair gate] - 0.15}] [expr {$xd + 0.13}] [expr {[get pair gate] + 0.1}]
    if {$u % 4 == 0 || $u % 4 == 3} {
        set yg $sp; set yd $yP; lappend dp $xd
    } else {
        set yg $sn; set yd $yN; lappend dn $xd
    }
    wire 2 $xd [expr {[get pair gate] - 0.02}] $xd $yg 0.26
    stack $xd $yg 2 3
    rect via1 [expr {$xd - 0.1}] [expr {$yd - 0.1}] [expr {$xd + 0.1}] [expr {$yd + 0.1}]
}
set x_end [strip pair 2]
wire 3 $x_end $sp [strip pair [expr {$last - 2}]] $sp 0.4
wire 3 $x_end $sn [strip pair [expr {$last - 2}]] $sn 0.4

# drain bars, leaving on either side for the cascodes
set x_dp [expr {[get pair left] - 0.77}]
set x_dn [expr {[get pair right] + 0.77}]
wire 2 $x_dp $yP [lindex $dp end] $yP 0.4
wire 2 [lindex $dn 0] $yN $x_dn $yN 0.4
stack $x_dp $yP 2 3
stack $x_dn $yN 2 3
wire 3 $x_dp $yP $x_dp [expr {[get MP3 top] + 0.2}]
wire 3 $x_dn $yN $x_dn [expr {[get MP4 top] + 0.2}]
ring_stack MP3 top $x_dp 3
ring_stack MP4 top $x_dn 3

# ----------------------------------------------------------------------------
# Bias and tail
# ----------------------------------------------------------------------------

# IB along the gate row of row A
wire 2 [expr {-$xA}] [get MP0 gate] $xA [get MP0 gate] 0.2
diode MPB

# tail: MP0 to both ends of the pair and to the cascode diode
foreach sign {-1 1} {
    set x [expr {$sign * ([get pair right] - 0.35)}]
    stack $x [drain_y MP0] 2 3
    wire 3 $x [drain_y MP0] $x [expr {[get pair top] + 0.2}]
    ring_stack pair top $x 3
}
ring_stack pair bottom 0 3
ring_stack MP5 top 0 3
wire 3 0 [expr {[get pair bottom] - 0.2}] 0 [expr {[get MP5 top] + 0.2}]

# PCAS along the gate row of row C, fed by MP5 and MN13
wire 2 [get MP3 left] $gC [get MP4 right] $gC 0.2

# MP5 is too narrow for a drain via, so its drain meets the gate in metal1
set x [strip MP5 1]
rect metal1 [expr {$x - 0.13}] [get MP5 center] [expr {$x + 0.13}] [expr {$gC + 0.08}]
rect metal1 [get MP5 x] [expr {$gC - 0.08}] [expr {$x + 0.13}] [expr {$gC + 0.08}]
set x [strip MN13 1]
stack $x [expr {[get MN13 center] - 0.15}] 2 3
wire 3 $x [expr {[get MN13 center] - 0.15}] $x [expr {$gC + 0.1}]
stack $x [expr {$gC + 0.1}] 2 3

# CMFB tails, one via into each pair's ring
foreach {outer inner tail sign} {MC1 MC2 MP9 -1 MC3 MC4 MP10 1} {
    set xo [expr {$sign < 0 ? [get $outer right] - 0.3 : [get $outer left] + 0.3}]
    set xi [expr {$sign < 0 ? [get $inner left] + 0.3 : [get $inner right] - 0.3}]
    foreach x [list $xo $xi] cell [list $outer $inner] {
        stack $x [drain_y $tail] 2 3
        wire 3 $x [drain_y $tail] $x [expr {[get $cell top] + 0.2}]
        ring_stack $cell top $x 3
    }
}

# NBIAS: MP11 down to the load row, MN9 the diode
set x [strip MP11 1]
stack $x [drain_y MP11] 2 3
wire 3 $x [drain_y MP11] $x $track(NBIAS)
stack $x $track(NBIAS) 3 4
diode MN9
foreach {name x} [list MN9 [get MN9 x] MN13 [get MN13 x] \
                      MN1 [strip MN1 1.5] MN2 [strip MN2 1.5]] {
    gate_stack $name $x 3
    wire 3 $x [expr {[get $name gate] + 0.1}] $x $track(NBIAS)
    stack $x $track(NBIAS) 3 4
    lappend nbias $x
}
wire 4 [tcl::mathfunc::min {*}$nbias] $track(NBIAS) [tcl::mathfunc::max {*}$nbias] $track(NBIAS) 0.4

# ----------------------------------------------------------------------------
# Common-mode feedback
# ----------------------------------------------------------------------------

set track(OUT)  [expr {[get MP0 bottom] - 1.0}]
set track(VOCM) [expr {$track(OUT) - 0.8}]
set track(CMO)  [expr {[get pair bottom] - 1.0}]
set track(CMR)  [expr {$track(CMO) - 0.8}]

# VOCM to the inner gates, drains to CMO and CMR
foreach {outer inner sign} {MC1 MC2 -1 MC3 MC4 1} {
    set x [strip $inner 1.5]
    gate_stack $inner $x 3
    wire 3 $x [expr {[get $inner gate] + 0.1}] $x $track(VOCM)
    stack $x $track(VOCM) 3 4
    lappend vocm $x
    foreach cell [list $outer $inner] net {CMO CMR} {
        set x [strip $cell 1]
        stack $x [drain_y $cell] 2 3
        wire 3 $x [drain_y $cell] $x $track($net)
        stack $x $track($net) 3 4
        lappend ends($net) $x
    }
}
wire 4 [lindex $vocm 0] $track(VOCM) [lindex $vocm 1] $track(VOCM) 0.4
foreach net {CMO CMR} {
    wire 4 [lindex $ends($net) 0] $track($net) [lindex $ends($net) 1] $track($net) 0.4
}

# diodes of the common-mode amplifier, entered on the gate row
foreach {name net x} [list MNC CMO [strip MNC 1.5] MNR CMR [strip MNR 1.5]] {
    diode $name
    stack $x $track($net) 3 4
    wire 3 $x $track($net) $x [expr {[get $name gate] + 0.1}]
    gate_stack $name $x 3
}

# ----------------------------------------------------------------------------
# Loads, second stage and compensation
# ----------------------------------------------------------------------------

# CMI to MN3 and MN4
foreach name {MN3 MN4} {
    set x [strip $name 2.5]
    gate_stack $name $x 3
    wire 3 $x [expr {[get $name gate] + 0.1}] $x $track(CMI)
    stack $x $track(CMI) 3 4
    lappend cmi $x
}
wire 4 [lindex $cmi 0] $track(CMI) [lindex $cmi 1] $track(CMI) 0.4

foreach {cascode load fixed second source out zero sign} \
        {MP3 MN3 MN1 MN7 MP7 OUTP RZP -1 MP4 MN4 MN2 MN8 MP8 OUTN RZN 1} {
    # first-stage output: cascode drain, both loads, second-stage gate
    set f {}
    set x [strip $cascode 1]
    lappend f $x
    stack $x [drain_y $cascode] 2 3
    wire 3 $x [drain_y $cascode] $x $track(F)
    stack $x $track(F) 3 4
    foreach cell [list $load $fixed] {
        set x [strip $cell 1]
        lappend f $x
        stack $x [drain_y $cell] 2 3
        wire 3 $x [drain_y $cell] $x $track(F)
        stack $x $track(F) 3 4
    }
    set x [strip $second [expr {[get $second nf] - 0.5}]]
    lappend f $x
    gate_stack $second $x 3
    wire 3 $x [expr {[get $second gate] + 0.1}] $x $track(F)
    stack $x $track(F) 3 4

    # down to the zero resistor
    set x [get $zero x]
    lappend f $x
    set y [expr {[get $zero y] + $resistor_top}]
    stack $x $track(F) 3 4
    wire 3 $x $track(F) $x $y
    stack $x $y 2 3
    wire 4 [tcl::mathfunc::min {*}$f] $track(F) [tcl::mathfunc::max {*}$f] $track(F) 0.4

    # resistor to the bottom plate
    set y [expr {[get $zero y] + $resistor_bottom}]
    stack $x $y 2 5
    wire 5 $x $y [expr {$sign * ($xcap + $capacitor_half - 1.0)}] $y 1.0

    # output: MP7, MN7, the top plate and the CMFB input
    set x [strip $second 1]
    set pad [expr {$vss - 2.5}]
    stack $x [drain_y $source] 2 3
    stack $x [drain_y $second] 2 3
    wire 3 $x [drain_y $source] $x $pad
    stack $x $pad 3 5
    rect metal5 [expr {$x - 0.5}] [expr {$pad - 0.5}] [expr {$x + 0.5}] [expr {$pad + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$pad - 0.31}] [expr {$x + 0.31}] [expr {$pad + 0.31}]
    rect metal6 [expr {$x - 0.82}] [expr {$pad + 0.82}] [expr {$x + 0.82}] [expr {$cap_top - 3.0}]
    set port($out) [list metal3 $x [expr {$track(OUT) - 1.0}]]

    set cmfb [expr {$sign < 0 ? "MC1" : "MC3"}]
    set xg [strip $cmfb 0.5]
    gate_stack $cmfb $xg 3
    wire 3 $xg [expr {[get $cmfb gate] + 0.1}] $xg $track(OUT)
    stack $xg $track(OUT) 3 4
    stack $x $track(OUT) 3 4
    wire 4 $x $track(OUT) $xg $track(OUT) 0.4
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin SP   metal3 0 $sp
pin SN   metal3 0 $sn
pin OUTP {*}$port(OUTP)
pin OUTN {*}$port(OUTN)
pin VOCM metal4 0 $track(VOCM)
pin IB   metal2 0 [get MP0 gate]
pin CMO  metal4 0 $track(CMO)
pin CMI  metal4 0 $track(CMI)
pin VDD  metal1 0 [expr {$vdd + 0.5}]
pin VSS  metal1 0 [expr {$vss - 0.5}]

save $top
gds write $top.gds
quit -noprompt
