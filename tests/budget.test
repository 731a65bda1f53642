# ----------------------------------------------------------------------------
# budget.test -- worked noise budget equations and readers
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts budget.tcl]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ----------------------------------------------------------------------------
# Numbers and picks
# ----------------------------------------------------------------------------

test budget-1.1 {SPICE values with and without a scale} -body {
    list [budget::spice_value 2f] [budget::spice_value 3.53051e-15] \
        [budget::spice_value 1meg] [budget::spice_value 12.5K]
} -result {2e-15 3.53051e-15 1000000.0 12500.0}

test budget-1.2 {a value that is not a number fails} -body {
    budget::spice_value abc
} -returnCodes error -result {not a SPICE value: 'abc'}

test budget-1.3 {nan is not a decimal number} -body {
    budget::decimal nan gm
} -returnCodes error -result {gm is not a number: 'nan'}

test budget-1.4 {root sum of squares} -body {
    list [budget::rss {3 4}] [budget::rss {1 2 2}] [budget::rss {-5}]
} -result {5.0 3.0 5.0}

test budget-1.5 {error against the reference, above and below} -body {
    list [budget::error_pct 9.0 10.0] [budget::error_pct 11.0 10.0] [budget::error_pct 8.8 8.8]
} -result {10.0 10.0 0.0}

test budget-1.6 {a reference of zero fails} -body {
    budget::error_pct 1.0 0.0
} -returnCodes error -result {reference noise is 0.0}

test budget-1.7 {the largest contributor, first or last} -body {
    list [budget::largest {pair 8.0 loads 1.4}] [budget::largest {loads 1.4 pair 8.0}]
} -result {{pair 8.0} {pair 8.0}}

test budget-1.8 {nothing to pick fails} -body {
    budget::largest {}
} -returnCodes error -result {nothing to compare}

# ----------------------------------------------------------------------------
# Contributor equations
# ----------------------------------------------------------------------------

test budget-2.1 {drain noise adds flicker over f to the white part} -body {
    near [budget::drain_noise {sid 1e-24 sfl 1e-18} 1e6] 2e-24
} -result 1

test budget-2.2 {charge to zF at the carrier amplitude} -body {
    near [budget::zf 6e-22 0.6] 1.0
} -result 1

test budget-2.3 {a white drain noise through ctot over gm} -body {
    near [budget::pair_charge {{sid 1e-24 sfl 0 sig 0 cigid 0}} 1e-3 4e-13 1e6] 4e-22
} -result 1

test budget-2.4 {fully correlated gate noise adds in amplitude, not in power} -body {
    set sig [expr {(2 * acos(-1) * 1e3 * 4e-22) ** 2}]
    near [budget::pair_charge [list [list sid 1e-24 sfl 0 sig $sig cigid 1]] 1e-3 4e-13 1e6] 8e-22
} -result 1

test budget-2.5 {two fingers add in power} -body {
    set finger {sid 1e-24 sfl 1e-18 sig 0 cigid 0}
    near [budget::pair_charge [list $finger $finger] 1e-3 4e-13 1e6] [expr {4e-22 * 2}]
} -result 1

test budget-2.6 {a current into the input node} -body {
    near [budget::input_charge [expr {(2 * acos(-1) * 1e6 * 1e-21) ** 2}] 1e6] 1e-21
} -result 1

test budget-2.7 {a current into the fold node, through the pair} -body {
    near [budget::fold_charge 1e-22 1e-3 5e-13] 5e-21
} -result 1

test budget-2.8 {a current into the output, through both stages} -body {
    near [budget::output_charge 1e-22 1e-3 2e-3 1e-12 4e-13 1e6] [expr {1e-11 * acos(-1) * 4e-13}]
} -result 1

test budget-2.9 {fold gain and cascode share} -body {
    list [budget::fold_gain 1e-3 4e-4 1e-4 0 1e6] [budget::cascode_share 4e-4 1e-4 0 1e6]
} -result {2.0 0.8}

test budget-2.10 {a capacitance at the fold node lowers the gain} -body {
    set capacitance [expr {5e-4 / (2 * acos(-1) * 1e6)}]
    near [budget::fold_gain 1e-3 4e-4 1e-4 $capacitance 1e6] [expr {2.0 / sqrt(2)}]
} -result 1

test budget-2.11 {the cascode's noise leaves one node and enters the other} -body {
    near [budget::cascode_charge 1e-22 1e-3 4e-13 3.6e-13 0.8] 5e-22
} -result 1

test budget-2.12 {input capacitance with Miller multiplication and an inverting neighbour} -body {
    near [budget::node_capacitance {1e-13 0 1e-14 -1.0 2e-14 3.0}] 8e-14
} -result 1

test budget-2.13 {node voltage on a conductance, then on a capacitance} -body {
    list [near [budget::node_voltage 4e-24 1e-3 0 1e6] 2e-9] \
        [near [budget::node_voltage 4e-24 0 [expr {1e-6 / (2 * acos(-1) * 1e6)}] 1e6] 2e-6]
} -result {1 1}

test budget-2.14 {resistor thermal noise current} -body {
    near [budget::thermal 300 1000] 1.6567788e-23
} -result 1

test budget-2.15 {sqrt(8kTR) of the low-pass and its input-referred charge} -body {
    list [format %.4f [budget::rc_nv 300 12500]] [format %.4f [budget::nv_to_zf 20 1e-13 0.6]]
} -result {20.3518 3.3333}

# ----------------------------------------------------------------------------
# Amplifier netlist
# ----------------------------------------------------------------------------

proc class_names {classes class} {
    set names {}
    foreach device [dict get $classes $class] {
        lappend names [dict get $device name]
    }
    return $names
}

test budget-3.1 {devices sorted by their nets, swapped fingers and a dummy included} -body {
    set classes [budget::classify [budget::read_cell [file join $cases budget_ota.spice] ota]]
    list [class_names $classes pair_p] [class_names $classes pair_n] \
        [class_names $classes fold_p] [class_names $classes fold_n] \
        [class_names $classes cascode_n] [class_names $classes ncas_diode] \
        [class_names $classes cmfb_input] [class_names $classes cmfb_diode] \
        [dict get $classes neutral_p] [dict get $classes rz_n]
} -result {x1 x2 x4 x5 x9 {x27 x28} {x32 x35} x38 x20 x17}

test budget-3.2 {wiring capacitance to each input, by far net} -body {
    set classes [budget::classify [budget::read_cell [file join $cases budget_ota.spice] ota]]
    list [budget::wire_sum $classes sp sn] [budget::wire_sum $classes sp dp] \
        [budget::wire_sum $classes sn vocm] [budget::wire_sum $classes sn dp]
} -result {3.5e-15 1.65e-15 7e-16 0.0}

test budget-3.3 {a class left empty fails} -setup {
    set text [first_stage::read_text [file join $cases budget_ota.spice]]
    regsub -all -line {^X(8|9) .*$} $text {} text
    set path [makeFile $text nocascode.spice]
} -body {
    budget::classify [budget::read_cell $path ota]
} -cleanup {
    removeFile nocascode.spice
} -returnCodes error -result {no device of class cascode_p in the amplifier}

test budget-3.4 {a device on unknown nets fails} -setup {
    set path [makeFile ".subckt ota SP SN OUTP OUTN VOCM IB CMO CMI VDD VSS\nX0 odd1 odd2 odd3 VSS sg13_lv_nmos w=1u l=1u\n.ends ota\n" odd.spice]
} -body {
    budget::classify [budget::read_cell $path ota]
} -cleanup {
    removeFile odd.spice
} -returnCodes error -result {MOS x0 (odd1 odd2 odd3) is in no class}

test budget-3.5 {an unknown device model fails} -setup {
    set path [makeFile ".subckt ota SP SN OUTP OUTN VOCM IB CMO CMI VDD VSS\nX0 dp SP tail tail sg13_lv_pmo w=4u\n.ends ota\n" model.spice]
} -body {
    budget::read_cell $path ota
} -cleanup {
    removeFile model.spice
} -returnCodes error -match glob -result {*line 2: unknown device 'sg13_lv_pmo'*}

test budget-3.6 {a netlist without the amplifier fails} -body {
    budget::read_cell [file join $cases ota_missing.spice] ota
} -returnCodes error -match glob -result {*holds no .subckt ota}

test budget-3.7 {a garbled capacitor fails} -setup {
    set path [makeFile ".subckt ota SP SN OUTP OUTN VOCM IB CMO CMI VDD VSS\nCw1 SP SN x3f\n.ends ota\n" wire.spice]
} -body {
    budget::read_cell $path ota
} -cleanup {
    removeFile wire.spice
} -returnCodes error -result {not a SPICE value: 'x3f'}

# ----------------------------------------------------------------------------
# Operating point and figures from the log
# ----------------------------------------------------------------------------

set op_log [first_stage::read_text [file join $cases budget_op.log]]
set op_mos {xafe.xota.x1.nsg13_lv_pmos}
set op_res {xafe.xdemod.xxr1.nr1}
set op_cap {xafe.xfb.xxc1.c1}

test budget-4.1 {operating point lines are read} -body {
    set op [budget::read_op $op_log $op_mos $op_res $op_cap]
    list [dict get $op xafe.xota.x1.nsg13_lv_pmos gm] [dict get $op xafe.xota.x1.nsg13_lv_pmos cigid] \
        [dict get $op xafe.xdemod.xxr1.nr1 r] [dict get $op xafe.xfb.xxc1.c1 c]
} -result {8.6359e-5 0.496094 12504.8 9.99557e-14}

test budget-4.2 {a device without its line fails} -body {
    budget::read_op $op_log [list {*}$op_mos xafe.xota.x2.nsg13_lv_pmos] $op_res $op_cap
} -returnCodes error -result {no operating point of xafe.xota.x2.nsg13_lv_pmos}

test budget-4.3 {a quantity left empty by a failed read fails} -body {
    regsub { sfl 5.39723E-18} $op_log { sfl} garbled
    budget::read_op $garbled $op_mos $op_res $op_cap
} -returnCodes error -match glob -result {*garbled line*}

test budget-4.4 {a quantity missing from the line fails} -body {
    regsub { sig 4.90363E-39} $op_log {} short
    budget::read_op $short $op_mos $op_res $op_cap
} -returnCodes error -result {no sig of xafe.xota.x1.nsg13_lv_pmos}

test budget-4.5 {a value that is not a number fails} -body {
    regsub {gm 8.6359E-05} $op_log {gm nan} garbled
    budget::read_op $garbled $op_mos $op_res $op_cap
} -returnCodes error -result {gm of xafe.xota.x1.nsg13_lv_pmos is not a number: 'nan'}

test budget-4.6 {a device reported twice fails} -body {
    budget::read_op "$op_log\nres xafe.xdemod.xxr1.nr1 r 1\n" $op_mos $op_res $op_cap
} -returnCodes error -result {xafe.xdemod.xxr1.nr1 reported twice}

test budget-4.7 {printed figures, the last one counting} -body {
    list [budget::printed $op_log vc] [budget::printed "$op_log\nvc = 0.54\n" vc]
} -result {0.6 0.54}

test budget-4.8 {a figure not printed fails} -body {
    budget::printed $op_log out_nv
} -returnCodes error -result {out_nv not printed}

# ----------------------------------------------------------------------------
# Noise plots
# ----------------------------------------------------------------------------

test budget-5.1 {device totals and their sources from the noise plot} -body {
    set noise [budget::read_noise [file join $cases budget_noise.raw]]
    list [dict get $noise total] [lsort [dict keys [dict get $noise devices]]] \
        [dict exists $noise sources xafe.xota.x1.nsg13_lv_pmos_igs] \
        [dict exists $noise sources {xafe.xdemod.xxr1.nr1_body thermal noise}]
} -result {5e-8 {rsup xafe.xdemod.xxr1.nr1 xafe.xota.x1.nsg13_lv_pmos} 1 1}

test budget-5.2 {a plot with a value missing fails} -setup {
    set text [first_stage::read_text [file join $cases budget_noise.raw]]
    set path [makeFile [string range $text 0 [string last "\t1.0" $text]-1] short.raw]
} -body {
    budget::read_noise $path
} -cleanup {
    removeFile short.raw
} -returnCodes error -match glob -result {*9 names and 8 values, expected one point}

test budget-5.3 {a plot without the output total fails} -setup {
    set text [first_stage::read_text [file join $cases budget_noise.raw]]
    set path [makeFile [string map {onoise_spectrum onoise_other} $text] total.raw]
} -body {
    budget::read_noise $path
} -cleanup {
    removeFile total.raw
} -returnCodes error -match glob -result {*holds no onoise_spectrum}

test budget-5.4 {the cross-check splits the pair's gate tunnelling off} -body {
    set noise [budget::read_noise [file join $cases budget_noise.raw]]
    set groups [dict create pair {xafe.xota.x1.nsg13_lv_pmos}]
    set check [budget::cross_check $noise $groups 1e-13 0.6]
    list [format %.4f [dict get $check pair]] [format %.4f [dict get $check pair_gate]] \
        [format %.4f [dict get $check resistors]] [format %.6f [dict get $check other]]
} -result {6.3596 2.0000 5.0000 0.016667}

test budget-5.5 {the command line fails outside signoff} -body {
    array set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec [info nameofexecutable] [file join $root scripts budget.tcl] benches/budget.sp} message]
    array set ::env [array get saved]
    list $status $message
} -match glob -result {1 {Error: SIGNOFF_HEADER is not set*}}

# ----------------------------------------------------------------------------
# Whole budget on made-up operating points
# ----------------------------------------------------------------------------

# Every device gets the same operating point, every named capacitor 10 fF
# and every resistor 10 kOhm, so each contributor can be worked by hand.
proc made_up_op {classes} {
    set device {ids 1e-5 gm 1e-4 gmb 1e-5 gds 1e-6 sid 1e-24 sfl 0 sig 0 cigid 0
        sigs 0 sigd 0 cgg 1e-15 cgd 0 cgsol 0 cgdol 0 cjs 0 cjd 0 cds 0}
    set op [dict create]
    foreach name [dict values $budget::named_mos] {
        dict set op $name $device
    }
    foreach name [dict values $budget::named_res] {
        dict set op $name {r 1e4}
    }
    foreach name [dict values $budget::named_cap] {
        dict set op $name {c 1e-14}
    }
    dict for {class members} $classes {
        foreach member $members {
            switch -glob -- $class {
                wire_*               {}
                neutral_* - miller_* { dict set op [budget::element_name $member c1] {c 1e-14} }
                rz_*                 { dict set op [budget::element_name $member nr1] {r 1e3} }
                default              { dict set op [budget::mos_name $member] $device }
            }
        }
    }
    return $op
}

test budget-6.1 {every contributor is worked, and the pair by hand} -body {
    set classes [budget::classify [budget::read_cell [file join $cases budget_ota.spice] ota]]
    set budget [budget::work $classes [made_up_op $classes] {vc 0.5} 300.0]
    set contributors [dict get $budget contributors]
    # each input: five named 10 fF and the cancellation plate of two 10 fF
    # in series, one pair finger of 1 fF, a 10 fF neutralisation capacitor,
    # the wiring (3.5 fF twice, 1.65, 0.88 and 0.23 fF on SP; 3.5 fF twice
    # and 0.7 fF on SN), switches of 0 fF
    set ctot_sp [expr {55e-15 + 1e-15 + 10e-15 + 7e-15 + 1.65e-15 + 0.88e-15 + 0.23e-15}]
    set ctot_sn [expr {55e-15 + 1e-15 + 10e-15 + 7e-15 + 0.7e-15}]
    set pair [expr {1e21 * hypot(1e-12 * $ctot_sp / 1e-4, 1e-12 * $ctot_sn / 1e-4) / 0.5}]
    list [lsort [dict keys $contributors]] [near [dict get $contributors pair] $pair]
} -result {{bias cascodes clamp cmfb cmfb_sinks demod drivers fold_sinks loads pair pair_gate references reset resistors second_stage} 1}

cleanupTests
