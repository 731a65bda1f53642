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
    MP0   pmos  4.0    0.5   31
    MP1   pmos  4.0    0.18  16
    MP2   pmos  4.0    0.18  16
    MP3   pmos  2.0    2.0   3
    MP4   pmos  2.0    2.0   3
    MP7   pmos  4.0    0.2   5
    MP8   pmos  4.0    0.2   5
    MP9   pmos  4.0    0.5   5
    MP10  pmos  4.0    0.5   5
    MC1   pmos  4.0    0.3   3
    MC2   pmos  4.0    0.3   3
    MC3   pmos  4.0    0.3   3
    MC4   pmos  4.0    0.3   3
    MPB   pmos  4.0    0.5   2
    MP11  pmos  4.0    0.5   2
    MP12  pmos  4.0    0.5   1
    MP5   pmos  2.0    2.0   1
    MN1   nmos  3.6    2.0   6
    MN2   nmos  3.6    2.0   6
    MN3   nmos  2.0    1.0   4
    MN4   nmos  2.0    1.0   4
    MN5   nmos  6.0    0.5   4
    MN6   nmos  6.0    0.5   4
    MN7   nmos  2.4    2.0   16
    MN8   nmos  2.4    2.0   16
    MNCC  nmos  6.0    0.5   4
    MNRC  nmos  6.0    0.5   4
    MNC   nmos  2.335  1.0   2
    MNR   nmos  2.335  1.0   2
    MN9C  nmos  5.0    0.5   2
    MN9   nmos  2.4    2.0   2
    MN10  nmos  2.4    0.5   2
    MN11  nmos  0.8    3.5   1
    MN13  nmos  2.4    2.0   1
}
set resistor {w 1.0 l 8.5}
set miller  23.0
set neutral 5.0

# sources off the ring, reached through vias on the lower part of the strips
set cascodes {MN5 MN6 MNCC MNRC MN9C MN10}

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
# Every device gets its own guard ring. Where the source is tied to the
# bulk, the source strips run down to the ring, which then carries the
# source net. Drains are reached through the generator's vias on the top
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

# centre of the generator's source vias on the even strips, drawn at the
# bottom for the cascodes, whose sources are not on the ring
proc source_y {cell} {
    set w [get $cell w]
    return [expr {[get $cell center] - $w / 2.0 + 0.175 + 0.2 * ($w - 0.14)}]
}

# metal2 bar over the vias of the odd (drain) or even (source) strips
proc bar {cell first y} {
    set nf [get $cell nf]
    set last [expr {$nf - (($nf - $first) % 2)}]
    if {$last - $first < 2} return
    set h [expr {min(0.4 * ([get $cell w] - 0.14), 0.6) / 2.0}]
    rect metal2 [expr {[strip $cell $first] - 0.1 * [get $cell flip]}] [expr {$y - $h}] \
        [expr {[strip $cell $last] + 0.1 * [get $cell flip]}] [expr {$y + $h}]
}
proc drains {cell} {bar $cell 1 [drain_y $cell]}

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

# metal3 riser from layer $from at y1 to layer $to at y2
proc link {x y1 from y2 to} {
    if {$from != 3} {stack $x $y1 [expr {min($from, 3)}] [expr {max($from, 3)}]}
    wire 3 $x $y1 $x $y2
    if {$to != 3} {stack $x $y2 [expr {min($to, 3)}] [expr {max($to, 3)}]}
}

# a track in metal4 through the given x positions
proc track {y xs} {
    wire 4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y 0.4
}

# via stack on the gate row, offset upwards, away from the drain bar
proc gate_stack {cell x to} {
    stack $x [expr {[get $cell gate] + 0.1}] 2 $to
}

# gate via stack on the strip next to the last finger; the metal2 tab
# swallows that finger's via pad, which would otherwise leave a notch
proc gate_tab {cell j to} {
    set x [strip $cell $j]
    set finger [strip $cell [expr {$j - 0.5}]]
    set gate [get $cell gate]
    rect metal2 [expr {$finger - 0.14 * ($x - $finger) / abs($x - $finger)}] [expr {$gate - 0.145}] \
        [expr {$x + 0.2 * ($x - $finger) / abs($x - $finger)}] [expr {$gate + 0.3}]
    stack $x [expr {$gate + 0.1}] 2 $to
    return $x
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
foreach {name model w l nf} $sizes {
    if {$name in {MP1 MP2}} continue
    set extra [expr {$name in $cascodes ? {viadrn +40} : $w < 1 ? {viasrc 0} : {}}]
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

foreach {cell side} [list miller $miller neutral $neutral] {
    load $cell -force
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side guard 0]]
    save $cell
    set half($cell) [expr {$side / 2.0 + 0.6}]
}

load $top -force

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
#
# Rows from the top: the PMOS sources on VDD, the input pair between the two
# common-mode pairs, the NMOS cascodes with the fixed fold sinks, then the
# CMFB sinks and second-stage sinks on VSS, and the Miller capacitors and
# zero resistors last. Every row is mirrored about x = 0, so each half of
# the signal path sees the same wiring. Cells of one row share their gate
# height, so a gate line can run straight along the row.

# a ring cell's width, with the 0.46 um of well or substrate outside the ring
proc width {cell} {
    global geometry
    return [expr {[lindex [dict get $geometry($cell) ring] 2] - [lindex [dict get $geometry($cell) ring] 0] + 0.92}]
}
proc y_for_gate {cell gate} {
    global geometry
    return [expr {$gate - [dict get $geometry($cell) gate]}]
}
proc ring_top {cell} {
    global geometry
    return [expr {[lindex [dict get $geometry($cell) ring] 3] - [dict get $geometry($cell) gate]}]
}

# mirrored pairs from half-width x outwards, gates at height gate
proc row {gate x pairs} {
    global gap
    foreach {left right} $pairs {
        set x [expr {$x + $gap + max([width $left], [width $right]) / 2.0}]
        place $left $left [expr {-$x}] [y_for_gate $left $gate]
        place $right $right $x [y_for_gate $right $gate]
        set x [expr {$x + max([width $left], [width $right]) / 2.0}]
    }
    return $x
}

# x for a cell whose first drain strip sits on that of a placed cell
proc above {cell under} {
    global geometry
    set flip [expr {[get $under x] > 0 ? -1 : 1}]
    set g $geometry($cell)
    return [expr {[strip $under 1] - $flip * ([dict get $g x0] + [dict get $g pitch])}]
}

# Row A: tail in the middle, then CMFB tails, loads and second stage
set gap 1.0
place MP0 MP0 0 0
set gA [get MP0 gate]
set xA [row $gA [expr {[width MP0] / 2.0}] {MP9 MP10 MP3 MP4 MP7 MP8}]

# Row B: the pair under the tail, each CMFB pair under its own tail source
set yB [expr {[get MP0 bottom] - 3.92 - [lindex [dict get $geometry(pair) ring] 3]}]
place pair pair 0 $yB
foreach {outer inner tail sign} {MC1 MC2 MP9 -1 MC3 MC4 MP10 1} {
    set offset [expr {([width $outer] + $gap) / 2.0}]
    place $outer $outer [expr {[get $tail x] + $sign * $offset}] $yB
    place $inner $inner [expr {[get $tail x] - $sign * $offset}] $yB
}

# Row C: cascodes in the middle, so the fold nodes stay short, then the
# CMFB cascodes and their diodes, the fixed sinks, and the bias stacks
# outside everything, where their risers from row A run clear of the rows
set gC [expr {[get pair bottom] - 4.6 - [ring_top MN5]}]
set xC [row $gC [expr {-$gap / 2.0}] {MN5 MN6 MNCC MNRC MNC MNR MN1 MN2}]
set xC [row $gC [expr {max($xC, $xA)}] {MN10 MN9C MN11 MN9}]
place MN13 MN13 [expr {$xC + $gap + [width MN13] / 2.0}] [y_for_gate MN13 $gC]

# bias feeds of row A over the devices they feed
place MP12 MP12 [above MP12 MN10] [y_for_gate MP12 $gA]
place MP11 MP11 [above MP11 MN9C] [y_for_gate MP11 $gA]
place MP5 MP5 [above MP5 MN13] [y_for_gate MP5 $gA]
place MPB MPB [expr {[get MP12 left] - $gap - 0.46 - [width MPB] / 2.0}] [y_for_gate MPB $gA]

# Row D: CMFB fold sinks in the middle, second-stage sinks outside
set rowC [lindex [lsort -real [lmap name {MN5 MNCC MNC MN1 MN10 MN11 MN13} {get $name bottom}]] 0]
set busC [expr {$rowC - 0.8}]
set track(F)     [expr {$busC - 1.2}]
set track(NBIAS) [expr {$track(F) - 0.8}]
set track(CMI)   [expr {$track(NBIAS) - 0.8}]
set gD [expr {$track(CMI) - 1.43}]
row $gD [expr {-$gap / 2.0}] {MN3 MN4 MN7 MN8}

# Rails
set left  [tcl::mathfunc::min {*}[lmap name {MPB MN11 MN7} {get $name left}]]
set right [tcl::mathfunc::max {*}[lmap name {MP5 MN13 MN8} {get $name right}]]
set vdd [expr {[tcl::mathfunc::max {*}[lmap name {MP0 MPB MP12 MP5} {get $name top}]] + 0.7}]
set vss [expr {[tcl::mathfunc::min {*}[lmap name {MN3 MN7} {get $name bottom}]] - 0.6}]
rect metal1 $left $vdd $right [expr {$vdd + 1.0}]
rect metal1 $left $vss $right [expr {$vss - 1.0}]

# Miller capacitors under the sinks, zero resistors outside them. The
# resistor's lower end sits level with the capacitor, for the top plate.
set cap_top [expr {$vss - 3.0}]
set xcap [expr {$gap / 2.0 + 1.0 + $half(miller)}]
set ycap [expr {$cap_top - $half(miller)}]
set xres [expr {$xcap + $half(miller) + 1.5 + [width resistor] / 2.0}]
set yres [expr {$ycap - $resistor_bottom}]
foreach sign {-1 1} zero {RZP RZN} {
    load $top
    box 0um 0um 0um 0um
    getcell miller child 0 0 parent [expr {$sign * $xcap}]um ${ycap}um
    place $zero resistor [expr {$sign * $xres}] $yres
}

# Neutralisation capacitors over the pair, one on each side of its centre.
# They sit 1.4 um low, so their plates keep clear of the input line vias.
set y_neutral [expr {[get pair center] - 1.4}]
foreach sign {-1 1} {
    load $top
    box 0um 0um 0um 0um
    getcell neutral child 0 0 parent [expr {$sign * [get pair right] / 2.0}]um ${y_neutral}um
}

# ----------------------------------------------------------------------------
# Supplies and wells
# ----------------------------------------------------------------------------

set rowA {MP0 MP9 MP10 MP3 MP4 MP7 MP8 MP12 MP11 MP5 MPB}
set rowC {MN5 MN6 MNCC MNRC MNC MNR MN1 MN2 MN10 MN9C MN11 MN9 MN13}
foreach name [concat $rowA MC1 MC2 MC3 MC4 MNC MNR MN1 MN2 MN11 MN9 MN13 MN3 MN4 MN7 MN8] {
    sources $name
}
foreach name $rowA {
    rect metal1 [get $name left] [get $name top] [get $name right] $vdd
}
foreach name {MN3 MN4 MN7 MN8} {
    rect metal1 [get $name left] [get $name bottom] [get $name right] $vss
}
foreach name {RZP RZN} {
    rect metal1 [get $name left] [get $name top] [get $name right] [expr {$vss - 1.0}]
}

# The row C rings share a bar, which reaches the VSS rail past row D.
foreach name $rowC {
    rect metal1 [get $name left] [get $name bottom] [get $name right] $busC
}
rect metal1 [get MN11 left] $busC [get MN13 right] [expr {$busC + 0.5}]
foreach x [list [get MN11 left] [get MN13 right]] {
    rect metal1 [expr {$x - 0.25}] $busC [expr {$x + 0.25}] $vss
}

foreach name {MP0 MP7 MP8 MP9 MP10 MP3 MP4 MC1 MC2 MC3 MC4 MN1 MN2 MN3 MN4 MN7 MN8 MN5 MN6 MNCC MNRC} {
    drains $name
}
foreach name $cascodes {
    bar $name 0 [source_y $name]
}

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

# drain bars, leaving on either side for the fold
set x_dp [expr {[get pair left] - 0.77}]
set x_dn [expr {[get pair right] + 0.77}]
wire 2 $x_dp $yP [lindex $dp end] $yP 0.4
wire 2 [lindex $dn 0] $yN $x_dn $yN 0.4

# Neutralisation capacitors: the bottom plate takes the drain on its own
# side, the top plate the opposite input, in TopMetal1 from the end of the
# input line
foreach {x_drain y_drain x_input y_input sign} \
        [list $x_dp $yP $x_end $sn -1 $x_dn $yN [strip pair [expr {$last - 2}]] $sp 1] {
    set x_cap [expr {$sign * [get pair right] / 2.0}]
    stack $x_drain $y_drain 2 5
    wire 5 $x_drain $y_drain $x_cap $y_drain 0.4
    stack $x_input $y_input 3 5
    rect metal5 [expr {$x_input - 0.5}] [expr {$y_input - 0.5}] [expr {$x_input + 0.5}] [expr {$y_input + 0.5}]
    rect via5 [expr {$x_input - 0.31}] [expr {$y_input - 0.31}] [expr {$x_input + 0.31}] [expr {$y_input + 0.31}]
    rect metal6 [expr {min($x_input, $x_cap) - 0.82}] [expr {$y_input + 0.82}] \
        [expr {max($x_input, $x_cap) + 0.82}] [expr {$y_input - 0.82}]
    rect metal6 [expr {$x_cap - 0.82}] [expr {$y_input + 0.82}] [expr {$x_cap + 0.82}] $y_neutral
}

# ----------------------------------------------------------------------------
# Tail, bias and cascode gates
# ----------------------------------------------------------------------------

# tail: MP0 to both ends of the pair's ring
foreach sign {-1 1} {
    set x [expr {$sign * ([get pair right] - 0.35)}]
    stack $x [drain_y MP0] 2 3
    wire 3 $x [drain_y MP0] $x [expr {[get pair top] + 0.2}]
    ring_stack pair top $x 3
}

# IB runs along the gate row of the inner cells of row A and above the
# rail to the outer ones. PLB runs above the rail too, below IB.
set track(PLB) [expr {$vdd + 0.5}]
set track(IB)  [expr {$vdd + 1.3}]
wire 2 [get MP9 left] $gA [get MP10 right] $gA 0.2
diode MPB
diode MP5
set ib {}
foreach {name x} [list MPB [strip MPB 0.5] MP12 [strip MP12 0.5] MP11 [strip MP11 0.5] MP9 [strip MP9 0.5]] {
    gate_stack $name $x 3
    link $x [expr {$gA + 0.1}] 3 $track(IB) 4
    lappend ib $x
}
track $track(IB) $ib
set plb {}
foreach {name x} [list MP3 [strip MP3 0.5] MP4 [strip MP4 0.5] MP5 [strip MP5 0.5]] {
    gate_stack $name $x 3
    link $x [expr {$gA + 0.1}] 3 $track(PLB) 4
    lappend plb $x
}
track $track(PLB) $plb

# PLB sink, NBIAS and NCAS feeds: straight down from row A to row C
foreach {feed sink} {MP5 MN13 MP11 MN9C MP12 MN10} {
    set x [strip $sink 1]
    link $x [drain_y $feed] 2 [drain_y $sink] 2
}

# NCAS along the gate row of the cascodes, fed by the MN10 diode
set track(CMO)  [expr {[get pair bottom] - 1.0}]
set track(CMR)  [expr {$track(CMO) - 0.8}]
set track(DP)   [expr {$track(CMR) - 0.8}]
set track(NCAS) [expr {$track(DP) - 0.8}]
wire 2 [get MNC right] $gC [get MNR left] $gC 0.2
diode MN10
set ncas [list [strip MN10 1]]
stack [strip MN10 1] $track(NCAS) 3 4
gate_tab MN9C 2 3
foreach {name x} [list MN11 [strip MN11 0.5] MN9C [strip MN9C 2] MN5 0] {
    if {$name ne "MN9C"} {gate_stack $name $x 3}
    link $x [expr {$gC + 0.1}] 3 $track(NCAS) 4
    lappend ncas $x
}
track $track(NCAS) $ncas

# NX and NBY: cascode source to the drain of the device below it in the
# stack. MN11's finger is too narrow for a drain via, so it is entered in
# metal1 at its centre.
foreach {cascode device} {MN10 MN11 MN9C MN9} {
    set xs [strip $cascode 0]
    set xd [strip $device 1]
    set y [source_y $cascode]
    stack $xs $y 2 3
    wire 3 $xs $y $xd $y
    if {[get $device w] < 1} {
        link $xd $y 3 [get $device center] 1
    } else {
        link $xd $y 3 [drain_y $device] 2
    }
}

# NBIAS: the MN9C drain, the gates of MN9, MN13, MN1, MN2 and the sinks
set nbias {}
foreach {name x} [list MN9C [strip MN9C 1] MN9 [strip MN9 0.5] MN13 [strip MN13 0.5] \
                      MN1 [strip MN1 5.5] MN2 [strip MN2 5.5] MN7 [strip MN7 15.5] MN8 [strip MN8 15.5]] {
    if {$name eq "MN9C"} {
        set y [drain_y $name]
    } else {
        set y [expr {[get $name gate] + 0.1}]
        gate_stack $name $x 3
    }
    link $x $y 3 $track(NBIAS) 4
    lappend nbias $x
}
track $track(NBIAS) $nbias

# ----------------------------------------------------------------------------
# Common-mode feedback
# ----------------------------------------------------------------------------

set track(OUT)  [expr {[get MP0 bottom] - 1.0}]
set track(VOCM) [expr {$track(OUT) - 0.8}]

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

# VOCM to the inner gates, drains to CMO and CMR
set vocm {}
foreach {outer inner} {MC1 MC2 MC3 MC4} {
    set x [strip $inner 1.5]
    gate_stack $inner $x 3
    link $x [expr {[get $inner gate] + 0.1}] 3 $track(VOCM) 4
    lappend vocm $x
    foreach cell [list $outer $inner] net {CMO CMR} {
        set x [strip $cell 1]
        link $x [drain_y $cell] 2 $track($net) 4
        lappend ends($net) $x
    }
}
track $track(VOCM) $vocm

# cascoded diodes of the common-mode amplifier: the cascode drain takes
# the track and the diode gate, the source the diode drain. The drain is
# entered on its inner strip, clear of the pair's drain riser.
foreach {cascode diode net} {MNCC MNC CMO MNRC MNR CMR} {
    set x [strip $cascode 3]
    link $x $track($net) 4 [drain_y $cascode] 2
    lappend ends($net) $x
    set xg [strip $diode 1.5]
    gate_stack $diode $xg 3
    stack $x [drain_y $cascode] 2 3
    wire 3 $x [drain_y $cascode] $xg [drain_y $cascode]
    wire 3 $xg [drain_y $cascode] $xg [expr {[get $diode gate] + 0.1}]
    set xs [strip $cascode 0]
    set y [source_y $cascode]
    stack $xs $y 2 3
    set xd [strip $diode 1]
    wire 3 $xs $y $xd $y
    link $xd $y 3 [drain_y $diode] 2
}
foreach net {CMO CMR} {
    track $track($net) $ends($net)
}

# CMI to MN3 and MN4
set cmi {}
foreach name {MN3 MN4} {
    set x [strip $name 2.5]
    gate_stack $name $x 3
    link $x [expr {[get $name gate] + 0.1}] 3 $track(CMI) 4
    lappend cmi $x
}
track $track(CMI) $cmi

# ----------------------------------------------------------------------------
# Fold, second stage and compensation
# ----------------------------------------------------------------------------

set out [expr {$vss - 0.5}]
foreach {cascode fixed load mirror second sink zero input out_name sign} \
        {MN5 MN1 MN3 MP3 MP7 MN7 RZP x_dp OUTP -1 MN6 MN2 MN4 MP4 MP8 MN8 RZN x_dn OUTN 1} {
    # fold node: pair drain, fixed sink and cascode source on the DP track,
    # which drops on through the cascode to the CMFB sink in row D
    set x_in [set $input]
    link $x_in [expr {$input eq "x_dp" ? $yP : $yN}] 3 $track(DP) 4
    set fold [list $x_in]
    set x [strip $fixed 1]
    link $x $track(DP) 4 [drain_y $fixed] 2
    lappend fold $x
    set x [strip $cascode 4]
    link $x $track(DP) 4 [source_y $cascode] 2
    link $x [source_y $cascode] 3 [drain_y $load] 2
    rect metal2 $x [expr {[drain_y $load] - 0.2}] [strip $load 1] [expr {[drain_y $load] + 0.2}]
    lappend fold $x
    track $track(DP) $fold

    # first-stage output: cascode drain, load, second-stage gate, resistor
    set f {}
    foreach {x y} [list [strip $cascode 1] [drain_y $cascode] \
                       [strip $mirror 1] [drain_y $mirror] \
                       [strip $second [expr {[get $second nf] - 0.5}]] [expr {[get $second gate] + 0.1}]] {
        link $x $y 2 $track(F) 4
        lappend f $x
    }
    set x [get $zero x]
    link $x $track(F) 4 [expr {[get $zero y] + $resistor_top}] 2
    lappend f $x
    track $track(F) $f

    # resistor to the top plate
    set y [expr {[get $zero y] + $resistor_bottom}]
    stack $x $y 2 5
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$x + $sign * 0.82}] [expr {$y - 0.82}] [expr {$sign * $xcap}] [expr {$y + 0.82}]

    # output: second stage and sink drains, the bottom plate, the CMFB input
    set x_source [strip $second 1]
    set x_sink [strip $sink 1]
    link $x_source [drain_y $second] 2 $out 4
    link $x_sink [drain_y $sink] 2 $out 4
    set x_plate [expr {$sign * ($xcap + $half(miller) - 0.3)}]
    track $out [list $x_source $x_sink $x_plate]
    wire 4 $x_plate $out $x_plate [expr {$cap_top - 0.3}] 0.4
    stack $x_plate [expr {$cap_top - 0.3}] 4 5
    set port($out_name) [list metal4 $x_source $out]

    set cmfb [expr {$sign < 0 ? "MC1" : "MC3"}]
    set xg [strip $cmfb 0.5]
    gate_stack $cmfb $xg 3
    link $xg [expr {[get $cmfb gate] + 0.1}] 3 $track(OUT) 4
    stack $x_source $track(OUT) 3 4
    wire 4 $x_source $track(OUT) $xg $track(OUT) 0.4
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin SP   metal3 0 $sp
pin SN   metal3 0 $sn
pin OUTP {*}$port(OUTP)
pin OUTN {*}$port(OUTN)
pin VOCM metal4 0 $track(VOCM)
pin IB   metal2 0 $gA
pin CMO  metal4 [lindex $ends(CMO) 0] $track(CMO)
pin CMI  metal4 0 $track(CMI)
pin VDD  metal1 0 [expr {$vdd + 0.5}]
pin VSS  metal1 0 [expr {$vss - 0.5}]

save $top
gds write $top.gds
quit -noprompt
