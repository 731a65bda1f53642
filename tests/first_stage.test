# ----------------------------------------------------------------------------
# first_stage.test -- amplifier device selection, margins and pair noise
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts first_stage.tcl]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc names {devices} {
    set result {}
    foreach device $devices {
        lappend result [dict get $device name]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Selections
# ----------------------------------------------------------------------------

test first_stage-1.1 {schematic netlist: first stage by its nets} -body {
    names [first_stage::stage [first_stage::read_ota [file join $cases ota_schematic.spice]]]
} -result {xmp0 xmp1 xmp2 xmn1 xmn3 xmn2 xmn4 xmn5 xmn6 xmp3 xmp4}

test first_stage-1.2 {schematic netlist: input pair by its gates} -body {
    names [first_stage::pair [first_stage::read_ota [file join $cases ota_schematic.spice]]]
} -result {xmp1 xmp2}

test first_stage-1.3 {extracted netlist: swapped fingers kept, dummies and the bias cell left out} -body {
    names [first_stage::stage [first_stage::read_ota [file join $cases ota_extracted.spice]]]
} -result {x0 x1 x2 x3 x4 x5 x7 x8 x9 x10 x11 x12 x13 x14}

test first_stage-1.4 {extracted netlist: input pair by its gates} -body {
    names [first_stage::pair [first_stage::read_ota [file join $cases ota_extracted.spice]]]
} -result {x2 x3 x4 x5}

test first_stage-1.5 {a continuation line and the kit's device names} -body {
    set devices [first_stage::read_ota [file join $cases ota_extracted.spice]]
    set last [lindex $devices end]
    list [dict get $last name] [dict get $last source] [dict get $last bulk] \
        [first_stage::spice_name [lindex $devices 0]] [llength $devices]
} -result {x24 vdd vdd x0.nsg13_lv_pmos 22}

test first_stage-1.6 {nets left unnamed give no first stage} -setup {
    set path [makeFile ".subckt ota SP SN OUTP OUTN VOCM IB CMO CMI VDD VSS\nXMP0 net1 IB VDD VDD sg13_lv_pmos w=124u l=0.5u ng=31 m=1\nXMP1 net2 SP net1 net1 sg13_lv_pmos w=64u l=0.18u ng=16 m=1\n.ends\n" unnamed.spice]
} -body {
    first_stage::stage [first_stage::read_ota $path]
} -cleanup {
    removeFile unnamed.spice
} -returnCodes error -match glob -result {no first-stage device*}

test first_stage-1.7 {a pair gated elsewhere gives no input pair} -setup {
    set path [makeFile ".subckt ota SP SN OUTP OUTN VOCM IB CMO CMI VDD VSS\nX0 dp INP tail tail sg13_lv_pmos w=4u l=0.18u\n.ends ota\n" nopair.spice]
} -body {
    first_stage::pair [first_stage::read_ota $path]
} -cleanup {
    removeFile nopair.spice
} -returnCodes error -match glob -result {no input-pair device*}

# ----------------------------------------------------------------------------
# Netlists that must fail
# ----------------------------------------------------------------------------

test first_stage-2.1 {a missing file fails} -body {
    first_stage::read_ota [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {cannot read*}

test first_stage-2.2 {a netlist without the ota subcircuit fails} -body {
    first_stage::read_ota [file join $cases ota_missing.spice]
} -returnCodes error -match glob -result {*holds no .subckt ota}

test first_stage-2.3 {a garbled finger line fails} -body {
    first_stage::read_ota [file join $cases ota_garbled.spice]
} -returnCodes error -match glob -result {*line 12: a MOS needs four nodes, got 2*}

test first_stage-2.4 {a broken parameter fails} -setup {
    set path [makeFile ".subckt ota SP SN OUTP OUTN VOCM IB CMO CMI VDD VSS\nX0 dp SP tail tail sg13_lv_pmos w=4u l=\n.ends ota\n" parameter.spice]
} -body {
    first_stage::read_ota $path
} -cleanup {
    removeFile parameter.spice
} -returnCodes error -match glob -result {*line 2: bad parameter 'l='*}

test first_stage-2.5 {an unknown device inside the amplifier fails} -setup {
    set path [makeFile ".subckt ota SP SN OUTP OUTN VOCM IB CMO CMI VDD VSS\nX0 dp SP tail tail sg13_lv_pmo w=4u l=0.18u\n.ends ota\n" unknown.spice]
} -body {
    first_stage::read_ota $path
} -cleanup {
    removeFile unknown.spice
} -returnCodes error -match glob -result {*unknown device 'sg13_lv_pmo'*}

test first_stage-2.6 {the command line fails on a missing file} -body {
    exec [info nameofexecutable] [file join $root scripts first_stage.tcl] list [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {Error: cannot read*}

# ----------------------------------------------------------------------------
# Worst margin
# ----------------------------------------------------------------------------

test first_stage-3.1 {the smaller margin is taken when it comes first} -body {
    first_stage::worst {xmp0.nsg13_lv_pmos 50.5 xmn4.nsg13_lv_nmos 66.2}
} -result {xmp0.nsg13_lv_pmos 50.5}

test first_stage-3.2 {the smaller margin is taken when it comes last} -body {
    first_stage::worst {xmn4.nsg13_lv_nmos 66.2 xmp0.nsg13_lv_pmos 50.5}
} -result {xmp0.nsg13_lv_pmos 50.5}

test first_stage-3.3 {a negative margin wins over a positive one} -body {
    first_stage::worst {a 12 b -3.5 c 0}
} -result {b -3.5}

test first_stage-3.4 {the log's device lines give the smallest, in both orders} -body {
    set expected {x0.nsg13_lv_pmos x7.nsg13_lv_nmos}
    list \
        [first_stage::figure "low = 1\ndevice_margin range_mv x0.nsg13_lv_pmos 80.25\ndevice_margin range_mv x7.nsg13_lv_nmos 44.5\n" range_mv $expected] \
        [first_stage::figure "device_margin range_mv x7.nsg13_lv_nmos 80.25\ndevice_margin range_mv x0.nsg13_lv_pmos 44.5\n" range_mv $expected]
} -result {44.5 44.5}

test first_stage-3.5 {a device without its margin fails} -body {
    first_stage::figure "device_margin range_mv x0.nsg13_lv_pmos 80\n" range_mv {x0.nsg13_lv_pmos x7.nsg13_lv_nmos}
} -returnCodes error -match glob -result {range_mv: no margin for x7.nsg13_lv_nmos}

test first_stage-3.6 {a margin that is not a number fails} -body {
    first_stage::figure "device_margin range_mv x0.nsg13_lv_pmos nan\n" range_mv {x0.nsg13_lv_pmos}
} -returnCodes error -match glob -result {margin of x0.nsg13_lv_pmos is not a number*}

test first_stage-3.7 {a figure that is neither a margin nor printed fails} -body {
    first_stage::figure "cm_mv = 2\n" range_mv {x0.nsg13_lv_pmos}
} -returnCodes error -result {range_mv not printed}

test first_stage-3.8 {a printed figure is passed on} -body {
    first_stage::figure "cm_mv = 2\n   cm_mv   = -1.5e+01\n" cm_mv {x0.nsg13_lv_pmos}
} -result -1.5e+01

# ----------------------------------------------------------------------------
# Input pair noise
# ----------------------------------------------------------------------------

proc write_raw {path names values} {
    set channel [open $path w]
    puts $channel "Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real"
    puts $channel "No. Variables: [llength $names]\nNo. Points: 1\nVariables:"
    set index 0
    foreach name $names {
        puts $channel "\t$index\t$name\tvoltage-density"
        incr index
    }
    puts $channel "Values:"
    set first 1
    foreach value $values {
        puts $channel [expr {$first ? " 0\t$value" : "\t$value"}]
        set first 0
    }
    close $channel
}

test first_stage-4.1 {the pair's share of the output noise power} -setup {
    set path [file join [temporaryDirectory] pair.raw]
    write_raw $path {frequency onoise_spectrum onoise_n.xafe.xota.x2.nsg13_lv_pmos onoise_n.xafe.xota.x2.nsg13_lv_pmos_flicker onoise_n.xafe.xota.x3.nsg13_lv_pmos onoise_n.xafe.xota.x4.nsg13_lv_pmos onoise_n.xafe.xota.x5.nsg13_lv_pmos onoise_n.xafe.xota.x0.nsg13_lv_pmos} \
        {1e6 10e-9 3e-9 2e-9 3e-9 3e-9 3e-9 5e-9}
} -body {
    set pair [first_stage::pair [first_stage::read_ota [file join $cases ota_extracted.spice]]]
    format %.3f [first_stage::pair_share $path $pair xafe.xota]
} -cleanup {
    file delete $path
} -result 36.000

test first_stage-4.2 {a pair device missing from the noise plot fails} -setup {
    set path [file join [temporaryDirectory] short.raw]
    write_raw $path {frequency onoise_spectrum onoise_n.xafe.xota.x2.nsg13_lv_pmos} {1e6 10e-9 3e-9}
} -body {
    set pair [first_stage::pair [first_stage::read_ota [file join $cases ota_extracted.spice]]]
    first_stage::pair_share $path $pair xafe.xota
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*holds no onoise_n.xafe.xota.x3.nsg13_lv_pmos}

# ----------------------------------------------------------------------------
# Command bench through ngspice
# ----------------------------------------------------------------------------

# The decks hold no MOS, so they run without the kit's models.
proc run_bench {body figures} {
    set directory [file join [temporaryDirectory] bench]
    file delete -force $directory
    file mkdir $directory
    set header [file join $directory header.spice]
    set deck [file join $directory deck.sp]
    set channel [open $header w]
    puts $channel "* test\n.param vdd=1.2"
    close $channel
    set channel [open $deck w]
    puts $channel "first-stage script test\nV1 a 0 {vdd}\nR1 a 0 1k\n.control\nop\n$body\n.endc\n.end"
    close $channel
    array set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [file join $::cases ota_schematic.spice]
    set ::env(SIGNOFF_DIR) $directory
    set status [catch {first_stage::bench $deck $figures} result]
    file delete -force $directory
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        unset ::env($name)
    }
    array set ::env [array get saved]
    return -code $status $result
}

test first_stage-5.1 {the deck's margins over the device list give the smallest} -constraints ngspice -body {
    run_bench {let value = 40
foreach device $first_stage
  echo "device_margin test_mv $device $&value"
  let value = value - 7.5
end
let value = 10
foreach device $input_pair
  echo "device_margin pair_mv $device $&value"
  let value = value + 5
end
let other_mv = v(a) * 1000
print other_mv} {test_mv other_mv}
} -match glob -result {test_mv -35 other_mv 1.2*e+03}

test first_stage-5.2 {an error echoed by the deck fails the bench} -constraints ngspice -body {
    run_bench {echo "Error: operating point off"} {other_mv}
} -returnCodes error -match glob -result {ngspice: Error: operating point off*}

test first_stage-5.3 {devices left out by the deck fail the bench} -constraints ngspice -body {
    run_bench {foreach device $input_pair
  echo "device_margin test_mv $device 50"
end} {test_mv}
} -returnCodes error -match glob -result {test_mv: no margin for xmp0.nsg13_lv_pmos, xmn1.nsg13_lv_nmos, *}

test first_stage-5.4 {the bench fails outside signoff} -body {
    array set saved [array get ::env SIGNOFF_*]
    foreach name [array names saved] { unset ::env($name) }
    set status [catch {first_stage::bench [file join $root benches range.sp] range_margin_mv} result]
    array set ::env [array get saved]
    list $status $result
} -match glob -result {1 {SIGNOFF_* is not set*}}

cleanupTests
