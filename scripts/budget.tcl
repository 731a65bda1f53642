# ----------------------------------------------------------------------------
# budget.tcl -- worked noise budget against the .noise estimate
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] first_stage.tcl]

namespace eval budget {
    variable boltzmann  1.380649e-23
    variable carrier    1e6
    variable number     {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
    variable quantities {ids gm gmb gds sid sfl sig cigid sigs sigd cgg cgd cgsol cgdol cjs cjd cds}
    variable ota        xafe.xota

    # devices of the cells drawn from schematics, by their schematic names
    variable named_mos {
        reset_sp      xafe.xfb.xxm9.nsg13_lv_nmos
        reset_sn      xafe.xfb.xxm11.nsg13_lv_nmos
        reset_outn    xafe.xfb.xxm10.nsg13_lv_nmos
        reset_outp    xafe.xfb.xxm12.nsg13_lv_nmos
        hold_rmp      xafe.xfb.xxm13.nsg13_lv_nmos
        hold_rmn      xafe.xfb.xxm14.nsg13_lv_nmos
        clamp_sp      xafe.xfb.xxm15.nsg13_lv_nmos
        clamp_sn      xafe.xfb.xxm16.nsg13_lv_nmos
        demod_a_p     xafe.xdemod.xxm35.nsg13_lv_nmos
        demod_a_n     xafe.xdemod.xxm36.nsg13_lv_nmos
        demod_b_p     xafe.xdemod.xxm37.nsg13_lv_nmos
        demod_b_n     xafe.xdemod.xxm38.nsg13_lv_nmos
        test_up_p     xafe.xtest.xxm7.nsg13_lv_pmos
        test_down_p   xafe.xtest.xxm8.nsg13_lv_nmos
        test_up_n     xafe.xtest.xxm15.nsg13_lv_pmos
        test_down_n   xafe.xtest.xxm16.nsg13_lv_nmos
        cancel_up     xafe.xdriver.xxm11.nsg13_lv_pmos
        cancel_down   xafe.xdriver.xxm12.nsg13_lv_nmos
        vocm_source   xafe.xbias.xmpv.nsg13_lv_pmos
        vcl_source    xafe.xbias.xmpc.nsg13_lv_pmos
        ib_source     xafe.xbias.xmib.nsg13_lv_nmos
    }
    variable named_res {
        demod_p       xafe.xdemod.xxr1.nr1
        demod_n       xafe.xdemod.xxr2.nr1
        vocm          xafe.xbias.xrocm.nr1
        vcl           xafe.xbias.xrocl.nr1
    }
    variable named_cap {
        feedback_sp   xafe.xfb.xxc1.c1
        feedback_sn   xafe.xfb.xxc2.c1
        stator_sp     xsen.c1
        stator_sn     xsen.c2
        frame_sp      xsen.csp
        frame_sn      xsen.csn
        cancel_sp     xafe.xdriver.xxc1.c1
        cancel_sn     xafe.xdriver.xxc2.c1
        cancel_mid_sp xafe.xdriver.xxc3.c1
        cancel_mid_sn xafe.xdriver.xxc4.c1
        test_sp       xafe.xtest.xxc1.c1
        test_sn       xafe.xtest.xxc2.c1
        wire_sp       xafe.cwsp
        wire_sn       xafe.cwsn
        vocm          xafe.xbias.xcocm.c1
        vcl           xafe.xbias.xcocl.c1
        demod_1       xafe.xdemod.xxc1.c1
        demod_2       xafe.xdemod.xxc2.c1
        demod_3       xafe.xdemod.xxc3.c1
        demod_4       xafe.xdemod.xxc4.c1
    }
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

proc budget::decimal {value what} {
    variable number
    if {![regexp "^$number\$" $value]} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# SPICE value with an optional scale suffix
proc budget::spice_value {text} {
    variable number
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase "^($number)(meg|\[tgkmunpfa\])?\[a-z\]*\$" $text -> mantissa - - suffix]} {
        error "not a SPICE value: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc budget::rss {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

proc budget::error_pct {estimate reference} {
    if {$reference <= 0} {
        error "reference noise is $reference"
    }
    return [expr {100.0 * abs($estimate - $reference) / $reference}]
}

# the largest of name-value pairs
proc budget::largest {pairs} {
    if {![llength $pairs]} {
        error "nothing to compare"
    }
    set best {}
    foreach {name value} $pairs {
        if {$best eq {} || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Amplifier netlist
# ----------------------------------------------------------------------------

# MOS, cap_cmim, rppd and plain capacitors of one subcircuit, nets lower-cased
proc budget::read_cell {path cell} {
    set inside 0
    set found 0
    set elements {}
    foreach entry [first_stage::logical_lines [first_stage::read_text $path]] {
        lassign $entry number line
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$inside} {
                error "$path line $number: .subckt inside .subckt $cell"
            }
            if {[string equal -nocase [lindex $words 1] $cell]} {
                if {$found} {
                    error "$path line $number: a second .subckt $cell"
                }
                set inside 1
                set found 1
            }
            continue
        }
        if {!$inside} continue
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                lappend positional $word
            }
        }
        set nodes [string tolower [lrange $positional 0 end-1]]
        set last [string tolower [lindex $positional end]]
        switch -- [string index $keyword 0] {
            x {
                if {[regexp {^sg13_(lv|hv)_(nmos|pmos)$} $last -> flavour polarity]} {
                    if {[llength $nodes] != 4} {
                        error "$path line $number: a MOS needs four nodes in '$line'"
                    }
                    lassign $nodes drain gate source bulk
                    lappend elements [dict create kind mos name $keyword model $last \
                        type $polarity drain $drain gate $gate source $source bulk $bulk]
                } elseif {$last in {cap_cmim cap_rfcmim}} {
                    lappend elements [dict create kind cmim name $keyword model $last \
                        nodes [lrange $nodes 0 1]]
                } elseif {$last eq "rppd"} {
                    lappend elements [dict create kind rppd name $keyword model $last \
                        nodes [lrange $nodes 0 1]]
                } else {
                    error "$path line $number: unknown device '$last' in '$line'"
                }
            }
            c {
                if {[llength $positional] < 3} {
                    error "$path line $number: too few fields in '$line'"
                }
                lappend elements [dict create kind wire name $keyword \
                    nodes [string tolower [lrange $positional 0 1]] \
                    value [spice_value [lindex $positional 2]]]
            }
        }
    }
    if {!$found} {
        error "$path holds no .subckt $cell"
    }
    if {$inside} {
        error "$path: .subckt $cell has no .ends"
    }
    return $elements
}

proc budget::terminals {device} {
    list [dict get $device drain] [dict get $device source]
}

proc budget::touches {device nets} {
    foreach net [terminals $device] {
        if {$net in $nets} {
            return 1
        }
    }
    return 0
}

# side of a device from the first net of each pair that it touches
proc budget::side {device p_nets n_nets} {
    if {[touches $device $p_nets]} {
        return p
    }
    if {[touches $device $n_nets]} {
        return n
    }
    error "[dict get $device name] is on neither side"
}

# The amplifier's devices sorted into classes by their nets. Every MOS must
# land in one class, so a changed circuit stops the bench.
proc budget::classify {elements} {
    set classes [dict create wire_sp {} wire_sn {}]
    foreach element $elements {
        set kind [dict get $element kind]
        set name [dict get $element name]
        if {$kind eq "wire"} {
            lassign [dict get $element nodes] first second
            foreach {input other} [list $first $second $second $first] {
                if {$input in {sp sn}} {
                    dict lappend classes wire_$input [list $other [dict get $element value]]
                }
            }
            continue
        }
        if {$kind eq "cmim"} {
            set nodes [lsort [dict get $element nodes]]
            switch -- $nodes {
                {dn sp}   { dict lappend classes neutral_p $name }
                {dp sn}   { dict lappend classes neutral_n $name }
                {outp zp} { dict lappend classes miller_p $name }
                {outn zn} { dict lappend classes miller_n $name }
                default   { error "cap_cmim $name on [join $nodes { and }] is in no class" }
            }
            continue
        }
        if {$kind eq "rppd"} {
            set nodes [lsort [dict get $element nodes]]
            switch -- $nodes {
                {fp zp}   { dict lappend classes rz_p $name }
                {fn zn}   { dict lappend classes rz_n $name }
                default   { error "rppd $name on [join $nodes { and }] is in no class" }
            }
            continue
        }

        if {[first_stage::dummy $element]} continue
        set gate [dict get $element gate]
        set type [dict get $element type]
        set pins [lsort [terminals $element]]
        if {$gate in {sp sn}} {
            set class pair_[string index $gate 1]
        } elseif {$type eq "nmos" && $gate eq "nbias" && [touches $element {dp dn}]} {
            set class fold_[side $element dp dn]
        } elseif {$type eq "nmos" && $gate eq "cmi" && [touches $element {dp dn}]} {
            set class cmsink_[side $element dp dn]
        } elseif {$type eq "nmos" && $gate eq "ncas" && $pins in {{dp fp} {dn fn}}} {
            set class cascode_[side $element dp dn]
        } elseif {$type eq "pmos" && $gate eq "plb" && [touches $element {fp fn}]} {
            set class load_[side $element fp fn]
        } elseif {$type eq "pmos" && $gate in {fp fn} && [touches $element {outp outn}]} {
            set class driver_[side $element outp outn]
        } elseif {$type eq "nmos" && $gate eq "nbias" && [touches $element {outp outn}]} {
            set class sink_[side $element outp outn]
        } elseif {$type eq "pmos" && [touches $element tail]} {
            set class tail
        } elseif {$pins eq {ib vdd} && $gate eq "ib"} {
            set class ib_diode
        } elseif {$pins eq {nbias vdd}} {
            set class nbias_source
        } elseif {$pins eq {nby vss} && $gate eq "nbias"} {
            set class nbias_diode
        } elseif {$pins eq {nbias nby}} {
            set class nbias_cascode
        } elseif {$pins eq {ncas vdd}} {
            set class ncas_source
        } elseif {$pins eq {ncas nx} || ($pins eq {nx vss} && $gate eq "ncas")} {
            set class ncas_diode
        } elseif {$pins eq {plb vdd} && $gate eq "plb"} {
            set class plb_diode
        } elseif {$pins eq {plb vss}} {
            set class plb_source
        } elseif {$pins in {{cmta vdd} {cmtb vdd}}} {
            set class cmfb_tail
        } elseif {[touches $element cmo] && $type eq "pmos"} {
            set class cmfb_input
        } elseif {$pins eq {cmy vss} && $gate eq "cmo"} {
            set class cmfb_diode
        } elseif {[touches $element {cmo cmy cmr cry}] || [touches $element {cmta cmtb}]} {
            set class cmfb_other
        } else {
            error "MOS $name ([dict get $element drain] [dict get $element gate] [dict get $element source]) is in no class"
        }
        dict lappend classes $class $element
    }

    set needed {pair_p pair_n fold_p fold_n cmsink_p cmsink_n cascode_p cascode_n
        load_p load_n driver_p driver_n sink_p sink_n tail ib_diode nbias_source
        nbias_diode ncas_source ncas_diode plb_diode plb_source cmfb_input
        cmfb_diode cmfb_tail neutral_p neutral_n miller_p miller_n rz_p rz_n}
    foreach class $needed {
        if {![dict exists $classes $class]} {
            error "no device of class $class in the amplifier"
        }
    }
    return $classes
}

# ngspice names inside the front end
proc budget::mos_name {device} {
    variable ota
    return "$ota.[dict get $device name].n[dict get $device model]"
}

proc budget::element_name {name suffix} {
    variable ota
    return "$ota.$name.$suffix"
}

# ----------------------------------------------------------------------------
# Simulation log
# ----------------------------------------------------------------------------

# operating point lines: mos NAME QUANTITY VALUE ..., res NAME r VALUE, cap NAME c VALUE
proc budget::read_op {log mos res cap} {
    variable quantities
    set op [dict create]
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {$kind ni {mos res cap}} continue
        set name [lindex $words 1]
        if {[dict exists $op $name]} {
            error "$name reported twice"
        }
        set fields [lrange $words 2 end]
        if {[llength $fields] % 2} {
            error "$name: garbled line '$line'"
        }
        set values [dict create]
        foreach {quantity value} $fields {
            dict set values $quantity [decimal $value "$quantity of $name"]
        }
        dict set op $name $values
    }
    foreach {names wanted} [list $mos $quantities $res r $cap c] {
        foreach name $names {
            if {![dict exists $op $name]} {
                error "no operating point of $name"
            }
            foreach quantity $wanted {
                if {![dict exists $op $name $quantity]} {
                    error "no $quantity of $name"
                }
            }
        }
    }
    return $op
}

# the last "NAME = VALUE" line of the log
proc budget::printed {log name} {
    variable number
    set value {}
    foreach line [split $log \n] {
        regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value
    }
    if {$value eq {}} {
        error "$name not printed"
    }
    return [decimal $value $name]
}

# device totals of an ascii noise plot with one point, with the output total
proc budget::read_noise {raw_path} {
    set section header
    set names {}
    set values {}
    foreach line [split [first_stage::read_text $raw_path] \n] {
        switch -regexp -- $line {
            {^Variables:} { set section variables; continue }
            {^Values:}    { set section values; continue }
        }
        if {$section eq "variables" && [string trim $line] ne ""} {
            set fields [split [string trim $line] \t]
            if {[llength $fields] != 3} {
                error "$raw_path: garbled variable line '$line'"
            }
            lappend names [string tolower [lindex $fields 1]]
        } elseif {$section eq "values" && [string trim $line] ne ""} {
            lappend values [lindex [split [string trim $line] \t] end]
        }
    }
    if {![llength $names] || [llength $names] != [llength $values]} {
        error "$raw_path: [llength $names] names and [llength $values] values, expected one point"
    }
    set all [dict create]
    foreach name $names value $values {
        dict set all $name [decimal $value "$name in $raw_path"]
    }
    if {![dict exists $all onoise_spectrum]} {
        error "$raw_path holds no onoise_spectrum"
    }

    # A source of a device is named by the device, an underscore and more.
    # Names inside subcircuits lose their one-letter prefix (n., r., c.).
    set devices [dict create]
    set sources [dict create]
    dict for {name value} $all {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} continue
        set whole [string range $name 7 end]
        set part 0
        set start 0
        while {[set at [string first _ $whole $start]] >= 0} {
            if {[dict exists $all onoise_[string range $whole 0 [expr {$at - 1}]]]} {
                set part 1
                break
            }
            set start [expr {$at + 1}]
        }
        regsub {^[a-z]\.} $whole {} whole
        if {$part} {
            dict set sources $whole $value
        } else {
            dict set devices $whole $value
        }
    }
    if {![dict size $devices]} {
        error "$raw_path holds no device contributions"
    }
    return [dict create total [dict get $all onoise_spectrum] devices $devices sources $sources]
}

# ----------------------------------------------------------------------------
# Budget equations
# ----------------------------------------------------------------------------

# drain current noise at f, A^2/Hz; the kit's flicker exponent is 1
proc budget::drain_noise {device frequency} {
    expr {[dict get $device sid] + [dict get $device sfl] / $frequency}
}

proc budget::sum {devices quantity} {
    set total 0.0
    foreach device $devices {
        set total [expr {$total + [dict get $device $quantity]}]
    }
    return $total
}

proc budget::noise_sum {devices frequency} {
    set total 0.0
    foreach device $devices {
        set total [expr {$total + [drain_noise $device $frequency]}]
    }
    return $total
}

# charge in C/rtHz to zF/rtHz of sensor capacitance at carrier amplitude vc
proc budget::zf {charge vc} {
    expr {1e21 * $charge / $vc}
}

# Input pair fingers: drain noise through ctot / gm, and the induced gate
# noise, which PSP correlates with the drain noise through one source. PSP
# reports the gate noise at 1 kHz; it rises as f^2, so its charge sig/omega^2
# is the same at every frequency.
proc budget::pair_charge {fingers gm ctot frequency} {
    set power 0.0
    foreach finger $fingers {
        set sid [dict get $finger sid]
        set correlation [dict get $finger cigid]
        set apart [expr {$sid * (1.0 - $correlation ** 2) + [dict get $finger sfl] / $frequency}]
        set together [expr {$correlation * sqrt($sid) * $ctot / $gm
            + sqrt([dict get $finger sig]) / (2.0 * acos(-1) * 1e3)}]
        set power [expr {$power + $apart * ($ctot / $gm) ** 2 + $together ** 2}]
    }
    return [expr {sqrt($power)}]
}

# current noise into the input node, C/rtHz
proc budget::input_charge {power frequency} {
    expr {sqrt($power) / (2.0 * acos(-1) * $frequency)}
}

# current noise into a fold node, referred through the pair
proc budget::fold_charge {power gm ctot} {
    expr {sqrt($power) * $ctot / $gm}
}

# Current noise into an output node. With the Miller capacitor the output
# stage is a diode of gm2 at the carrier, and the first stage reaches it
# with gm1 / (j omega Cc).
proc budget::output_charge {power gm1 gm2 miller ctot frequency} {
    expr {sqrt($power) * 2.0 * acos(-1) * $frequency * $miller / ($gm1 * $gm2) * $ctot}
}

# Small-signal gain from an input to its own fold node: the pair's gm over
# what the fold node sees, the cascode's source and the other conductances.
proc budget::fold_gain {gm cascode rest capacitance frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    expr {$gm / hypot($cascode + $rest, $omega * $capacitance)}
}

# share of a current at the fold node that leaves through the cascode
proc budget::cascode_share {cascode rest capacitance frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    expr {$cascode / hypot($cascode + $rest, $omega * $capacitance)}
}

# The cascode's own noise leaves its source node and enters its drain node,
# so the pair cancels one part through ctot and the other through ctot_moved
# over the cascode's share.
proc budget::cascode_charge {power gm ctot ctot_moved through} {
    expr {sqrt($power) / $gm * abs($ctot_moved / $through - $ctot)}
}

# Capacitance that an input node presents to the amplifier in differential
# drive: each capacitor weighted by 1 - (its far node's move / the input's).
proc budget::node_capacitance {pieces} {
    set total 0.0
    foreach {capacitance gain} $pieces {
        set total [expr {$total + $capacitance * (1.0 - $gain)}]
    }
    return $total
}

# noise voltage of a node held by a conductance and a capacitance
proc budget::node_voltage {power conductance capacitance frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    expr {sqrt($power) / hypot($conductance, $omega * $capacitance)}
}

proc budget::thermal {temperature resistance} {
    variable boltzmann
    expr {4.0 * $boltzmann * $temperature / $resistance}
}

# the two low-pass resistors at baseband, sqrt(8kTR) across VOP - VON
proc budget::rc_nv {temperature resistance} {
    variable boltzmann
    expr {1e9 * sqrt(8.0 * $boltzmann * $temperature * $resistance)}
}

proc budget::nv_to_zf {nv cfb vc} {
    expr {1e-9 * $nv * $cfb / $vc * 1e21}
}

# ----------------------------------------------------------------------------
# Worked budget
# ----------------------------------------------------------------------------

proc budget::ops {op devices} {
    set result {}
    foreach device $devices {
        lappend result [dict get $op [mos_name $device]]
    }
    return $result
}

proc budget::named {op kind key} {
    variable named_$kind
    dict get $op [dict get [set named_$kind] $key]
}

# capacitance at one terminal of a MOS: junction and overlap
proc budget::terminal_capacitance {device_op at_source} {
    if {$at_source} {
        expr {[dict get $device_op cjs] + [dict get $device_op cgsol]}
    } else {
        expr {[dict get $device_op cjd] + [dict get $device_op cgdol]}
    }
}

# Each cancellation plate is two cap_cmim in series, and its middle node is
# held only by switches that are open in operation.
proc budget::cancel_plate {op input} {
    set near [dict get [named $op cap cancel_$input] c]
    set far [dict get [named $op cap cancel_mid_$input] c]
    expr {$near * $far / ($near + $far)}
}

# capacitance of the cap_cmim of a class, as ngspice reports it
proc budget::named_cmim {op classes class} {
    set total 0.0
    foreach name [dict get $classes $class] {
        set total [expr {$total + [dict get $op [element_name $name c1] c]}]
    }
    return $total
}

proc budget::gm_difference {op classes p n} {
    expr {abs([sum [ops $op [dict get $classes $p]] gm] - [sum [ops $op [dict get $classes $n]] gm])}
}

# wiring capacitance from an input to a net
proc budget::wire_sum {classes input net} {
    set total 0.0
    foreach piece [dict get $classes wire_$input] {
        if {[lindex $piece 0] eq $net} {
            set total [expr {$total + [lindex $piece 1]}]
        }
    }
    return $total
}

# Capacitance of one input node in differential drive, with the fold nodes
# at gain_p and gain_n times their own side's input, in antiphase.
proc budget::input_capacitance {op classes side gain_p gain_n} {
    set input s$side
    set other [expr {$side eq "p" ? "n" : "p"}]
    set gain(p) $gain_p
    set gain(n) $gain_n
    set pieces {}
    foreach key [list feedback_$input stator_$input frame_$input test_$input wire_$input] {
        lappend pieces [dict get [named $op cap $key] c] 0.0
    }
    lappend pieces [cancel_plate $op $input] 0.0
    foreach piece [dict get $classes wire_$input] {
        lassign $piece net capacitance
        switch -- $net {
            sp - sn   { set move -1.0 }
            dp        { set move [expr {$side eq "p" ? -$gain(p) : $gain(p)}] }
            dn        { set move [expr {$side eq "n" ? -$gain(n) : $gain(n)}] }
            outp - outn {
                error "wiring capacitance from [string toupper $input] to [string toupper $net] is not handled"
            }
            default   { set move 0.0 }
        }
        lappend pieces $capacitance $move
    }
    foreach device [ops $op [dict get $classes pair_$side]] {
        set drain [expr {[dict get $device cgd] + [dict get $device cgdol]}]
        lappend pieces [expr {[dict get $device cgg] + [dict get $device cgsol] - [dict get $device cgd]}] 0.0
        lappend pieces $drain [expr {-$gain($side)}]
    }
    lappend pieces [named_cmim $op $classes neutral_$side] $gain($other)
    foreach key [list reset_$input clamp_$input] {
        lappend pieces [terminal_capacitance [named $op mos $key] 1] 0.0
    }
    return [node_capacitance $pieces]
}

# Returns a dict of contributors in zF/rtHz and the intermediate figures.
proc budget::work {classes op figures temperature} {
    variable carrier
    set f $carrier
    set omega [expr {2.0 * acos(-1) * $f}]
    set vc [dict get $figures vc]
    set result [dict create]
    set worked [dict create]

    foreach side {p n} other {n p} {
        set pair [ops $op [dict get $classes pair_$side]]
        set fold [ops $op [dict get $classes fold_$side]]
        set cmsink [ops $op [dict get $classes cmsink_$side]]
        set cascode [ops $op [dict get $classes cascode_$side]]
        set gm1($side) [sum $pair gm]
        set gcas($side) [expr {[sum $cascode gm] + [sum $cascode gmb] + [sum $cascode gds]}]
        set grest($side) [expr {[sum $pair gds] + [sum $fold gds] + [sum $cmsink gds]}]

        # Fold node capacitance: the neutralisation capacitor, and the
        # junctions and overlaps of the devices on the node. PSP reports them
        # by the conducting drain and source, whatever the netlist's order.
        set cdp [named_cmim $op $classes neutral_$other]
        foreach device [concat $pair $fold $cmsink] {
            set cdp [expr {$cdp + [terminal_capacitance $device 0]}]
        }
        foreach device $cascode {
            set cdp [expr {$cdp + [terminal_capacitance $device 1]}]
        }
        set gain($side) [fold_gain $gm1($side) $gcas($side) $grest($side) $cdp $f]
        set through($side) [cascode_share $gcas($side) $grest($side) $cdp $f]
    }

    # Total capacitance of each input node, twice. A current into a fold
    # node is cancelled by the pair at once, so the fold nodes stay still and
    # the pair's gate-drain and neutralisation capacitors count once. A
    # current into a first-stage output must pass the cascode, which moves
    # the fold nodes by the fold gain against the inputs.
    foreach side {p n} {
        set ctot($side) [input_capacitance $op $classes $side 0.0 0.0]
        set cmoved($side) [input_capacitance $op $classes $side $gain(p) $gain(n)]
    }
    dict set worked ctot_ff [expr {1e15 * ($ctot(p) + $ctot(n)) / 2}]
    dict set worked ctot_moved_ff [expr {1e15 * ($cmoved(p) + $cmoved(n)) / 2}]
    dict set worked fold_gain [expr {($gain(p) + $gain(n)) / 2}]
    dict set worked gm1_ms [expr {1e3 * ($gm1(p) + $gm1(n)) / 2}]

    # per side, then root sum of squares over both sides
    foreach name {pair pair_gate fold_sinks cmfb_sinks cascodes loads second_stage
                  reset clamp demod drivers resistors} {
        set charge($name) {}
    }
    foreach side {p n} input {sp sn} output {outn outp} {
        set c $ctot($side)
        set cm $cmoved($side)
        set g $gm1($side)
        set pair [ops $op [dict get $classes pair_$side]]
        lappend charge(pair) [pair_charge $pair $g $c $f]
        lappend charge(pair_gate) [input_charge [expr {[sum $pair sigs] + [sum $pair sigd]}] $f]
        lappend charge(fold_sinks) [fold_charge [noise_sum [ops $op [dict get $classes fold_$side]] $f] $g $c]
        lappend charge(cmfb_sinks) [fold_charge [noise_sum [ops $op [dict get $classes cmsink_$side]] $f] $g $c]
        lappend charge(cascodes) [cascode_charge [noise_sum [ops $op [dict get $classes cascode_$side]] $f] \
            $g $c $cm $through($side)]
        lappend charge(loads) [expr {[fold_charge [noise_sum [ops $op [dict get $classes load_$side]] $f] $g $cm] / $through($side)}]

        # second stage, into the output that this side's first stage drives
        set stage [concat [ops $op [dict get $classes driver_$side]] [ops $op [dict get $classes sink_$side]]]
        set gm2($side) [sum [ops $op [dict get $classes driver_$side]] gm]
        set cc($side) [named_cmim $op $classes miller_$side]
        set gout [expr {$g * $through($side)}]
        lappend charge(second_stage) [output_charge [noise_sum $stage $f] $gout $gm2($side) $cc($side) $cm $f]

        # reset: the input-side switch into the input, the output-side one
        # into the output, and the middle holder's noise through the
        # input-side switch's drain-source capacitance
        set switch [named $op mos reset_$input]
        set outer [named $op mos reset_$output]
        set holder [named $op mos hold_[expr {$side eq "p" ? "rmp" : "rmn"}]]
        set middle [node_voltage [drain_noise $holder $f] [dict get $holder gds] 0.0 $f]
        lappend charge(reset) [rss [list \
            [input_charge [drain_noise $switch $f] $f] \
            [output_charge [drain_noise $outer $f] $gout $gm2($side) $cc($side) $cm $f] \
            [expr {$middle * abs([dict get $switch cds])}]]]
        lappend charge(clamp) [input_charge [drain_noise [named $op mos clamp_$input] $f] $f]

        # demodulator switches: the closed one through its own resistance and
        # the low-pass, the open one as a current
        set closed [named $op mos demod_a_$side]
        set open [named $op mos demod_b_$side]
        set resistor [dict get [named $op res demod_$side] r]
        set lowpass 0.0
        foreach key {demod_1 demod_2 demod_3 demod_4} {
            set lowpass [expr {$lowpass + [dict get [named $op cap $key] c]}]
        }
        set ron [expr {1.0 / [dict get $closed gds]}]
        set branch [expr {hypot($ron + $resistor, 1.0 / ($omega * 2.0 * $lowpass))}]
        set switch_current [expr {[drain_noise $closed $f] * ($ron / $branch) ** 2 + [drain_noise $open $f]}]
        lappend charge(demod) [output_charge $switch_current $gout $gm2($side) $cc($side) $cm $f]

        # resistors: the nulling resistor in series with Cc into the first
        # stage's output, and the low-pass resistor through its branch
        if {[llength [dict get $classes rz_$side]] != 1} {
            error "expected one nulling resistor on side $side"
        }
        set rz [dict get $op [element_name [lindex [dict get $classes rz_$side] 0] nr1] r]
        set rz_current [expr {[thermal $temperature $rz] * ($rz * $omega * $cc($side)) ** 2
            / (1.0 + ($omega * $rz * $cc($side)) ** 2)}]
        set lowpass_current [expr {[thermal $temperature $resistor] * ($resistor / $branch) ** 2}]
        lappend charge(resistors) [rss [list \
            [expr {[fold_charge $rz_current $g $cm] / $through($side)}] \
            [output_charge $lowpass_current $gout $gm2($side) $cc($side) $cm $f]]]

        # test plates, each held by its own inverter
        set up [named $op mos test_up_$side]
        set down [named $op mos test_down_$side]
        set plate [node_voltage [expr {[drain_noise $up $f] + [drain_noise $down $f]}] \
            [expr {[dict get $up gds] + [dict get $down gds]}] 0.0 $f]
        lappend charge(drivers) [expr {$plate * [dict get [named $op cap test_$input] c]}]
    }

    # the cancellation plates share one driver, so only their difference counts
    set up [named $op mos cancel_up]
    set down [named $op mos cancel_down]
    set plate [node_voltage [expr {[drain_noise $up $f] + [drain_noise $down $f]}] \
        [expr {[dict get $up gds] + [dict get $down gds]}] 0.0 $f]
    lappend charge(drivers) [expr {$plate * abs([cancel_plate $op sp] - [cancel_plate $op sn])}]
    foreach name [array names charge] {
        dict set result $name [zf [rss $charge($name)] $vc]
    }

    # Shared nodes reach the differential output only through differences
    # between the two sides: wiring to each input, and the transconductance
    # of the devices that each node drives on either side.
    set c [expr {($ctot(p) + $ctot(n)) / 2}]
    set g [expr {($gm1(p) + $gm1(n)) / 2}]
    set coupling [dict create]
    foreach net {vocm ib nbias ncas plb cmo cmi} {
        dict set coupling $net [expr {abs([wire_sum $classes sp $net] - [wire_sum $classes sn $net])}]
    }

    # references: VOCM and VCL from the bias cell, each a resistor, a
    # capacitor and a PMOS source
    set references {}
    foreach key {vocm vcl} source {vocm_source vcl_source} {
        set mos [named $op mos $source]
        set resistance [dict get [named $op res $key] r]
        set voltage [node_voltage [expr {[thermal $temperature $resistance] + [drain_noise $mos $f]}] \
            [expr {1.0 / $resistance + [dict get $mos gds]}] [dict get [named $op cap $key] c] $f]
        if {$key eq "vocm"} {
            set asymmetry [dict get $coupling vocm]
        } else {
            set asymmetry [expr {abs([terminal_capacitance [named $op mos clamp_sp] 1]
                - [terminal_capacitance [named $op mos clamp_sn] 1])
                + abs([dict get [named $op mos reset_sp] cds] - [dict get [named $op mos reset_sn] cds])}]
        }
        dict set worked ${key}_nv [expr {1e9 * $voltage}]
        lappend references [expr {$voltage * $asymmetry}]
    }
    dict set result references [zf [rss $references] $vc]

    # bias nets inside the amplifier, each set by a source into a diode
    set ib_source [named $op mos ib_source]
    set ib_diode [ops $op [dict get $classes ib_diode]]
    set v_ib [expr {sqrt([drain_noise $ib_source $f] + [noise_sum $ib_diode $f]) / [sum $ib_diode gm]}]
    set source [ops $op [dict get $classes nbias_source]]
    set diode [ops $op [dict get $classes nbias_diode]]
    set v_nbias [expr {sqrt([noise_sum $source $f] + [noise_sum $diode $f]
        + ([sum $source gm] * $v_ib) ** 2) / [sum $diode gm]}]
    set source [ops $op [dict get $classes ncas_source]]
    set diode [ops $op [dict get $classes ncas_diode]]
    set v_ncas [expr {sqrt([noise_sum $source $f] + [noise_sum $diode $f]
        + ([sum $source gm] * $v_ib) ** 2) / [sum $diode gm]}]
    set source [ops $op [dict get $classes plb_source]]
    set diode [ops $op [dict get $classes plb_diode]]
    set v_plb [expr {sqrt([noise_sum $source $f] + [noise_sum $diode $f]
        + ([sum $source gm] * $v_nbias) ** 2) / [sum $diode gm]}]
    set tail [ops $op [dict get $classes tail]]
    set i_tail [expr {sqrt([noise_sum $tail $f] + ([sum $tail gm] * $v_ib) ** 2)}]
    set pair_split [expr {[gm_difference $op $classes pair_p pair_n] / ($gm1(p) + $gm1(n))}]
    set bias [list \
        [expr {$v_ib * [dict get $coupling ib]}] \
        [expr {$v_nbias * ([gm_difference $op $classes fold_p fold_n] / $g * $c + [dict get $coupling nbias])}] \
        [expr {$v_ncas * [dict get $coupling ncas]}] \
        [expr {$v_plb * ([gm_difference $op $classes load_p load_n] / $g * $c + [dict get $coupling plb])}] \
        [expr {$i_tail * $pair_split / $g * $c}]]
    dict set result bias [zf [rss $bias] $vc]

    # common-mode loop: its devices' noise at CMO, which drives both CMFB sinks
    set cmfb [concat [ops $op [dict get $classes cmfb_input]] [ops $op [dict get $classes cmfb_diode]]]
    set cmfb_tail [ops $op [dict get $classes cmfb_tail]]
    set cmo_diode [ops $op [dict get $classes cmfb_diode]]
    set v_cmo [expr {sqrt([noise_sum $cmfb $f] + [noise_sum $cmfb_tail $f] / 4.0) / [sum $cmo_diode gm]}]
    dict set result cmfb [zf [expr {$v_cmo * ([gm_difference $op $classes cmsink_p cmsink_n] / $g * $c
        + [dict get $coupling cmo] + [dict get $coupling cmi])}] $vc]

    dict set worked cc_ff [expr {1e15 * ($cc(p) + $cc(n)) / 2}]
    dict set worked gm2_ms [expr {1e3 * ($gm2(p) + $gm2(n)) / 2}]
    dict set worked cascode_through [expr {($through(p) + $through(n)) / 2}]
    return [dict create contributors $result worked $worked]
}


# ----------------------------------------------------------------------------
# Cross-check from the noise plot
# ----------------------------------------------------------------------------

# noise plot device names of each contributor
proc budget::check_groups {classes} {
    set groups [dict create]
    foreach {name members} {
        pair         {pair_p pair_n}
        fold_sinks   {fold_p fold_n}
        cmfb_sinks   {cmsink_p cmsink_n}
        cascodes     {cascode_p cascode_n}
        loads        {load_p load_n}
        second_stage {driver_p driver_n sink_p sink_n}
        cmfb         {cmfb_input cmfb_diode cmfb_tail cmfb_other}
        bias         {tail ib_diode nbias_source nbias_diode nbias_cascode ncas_source ncas_diode plb_diode plb_source}
    } {
        dict set groups $name {}
        foreach class $members {
            if {![dict exists $classes $class]} continue
            foreach device [dict get $classes $class] {
                dict lappend groups $name [mos_name $device]
            }
        }
    }
    foreach side {p n} {
        dict lappend groups resistors [element_name [lindex [dict get $classes rz_$side] 0] nr1]
    }
    dict lappend groups bias xafe.xbias.xmib.nsg13_lv_nmos
    return $groups
}

# the group that a noise plot device falls in, by its cell where not listed
proc budget::check_group {device groups} {
    dict for {name members} $groups {
        if {$device in $members} {
            return $name
        }
    }
    switch -glob -- $device {
        xafe.xdemod.xxr*           { return resistors }
        xafe.xdemod.x*             { return demod }
        xafe.xfb.xxm1.* - xafe.xfb.xxm2.* - xafe.xfb.xxm3.* - xafe.xfb.xxm4.* -
        xafe.xfb.xxm9.* - xafe.xfb.xxm1?.* {
            if {[string match xafe.xfb.xxm1\[56\].* $device]} {
                return clamp
            }
            return reset
        }
        xafe.xfb.xxm*              { return clamp }
        xafe.xtest.* - xafe.xdriver.* { return drivers }
        xafe.xbias.*               { return references }
    }
    return other
}

# contributors of the noise plot in zF/rtHz; the pair's gate tunnelling
# sources (igs, igd) are split off as pair_gate
proc budget::cross_check {noise groups cfb vc} {
    set power [dict create]
    dict for {device value} [dict get $noise devices] {
        set group [check_group $device $groups]
        dict set power $group [expr {([dict exists $power $group] ? [dict get $power $group] : 0.0) + $value ** 2}]
    }
    set gate 0.0
    dict for {name value} [dict get $noise sources] {
        foreach device [dict get $groups pair] {
            if {$name in [list ${device}_igs ${device}_igd]} {
                set gate [expr {$gate + $value ** 2}]
            }
        }
    }
    dict set power pair [expr {max(0.0, [dict get $power pair] - $gate)}]
    dict set power pair_gate $gate
    set result [dict create]
    dict for {group value} $power {
        dict set result $group [zf [expr {sqrt($value) * $cfb}] $vc]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

# the deck with the header, the cells and the device lists ahead of its body
proc budget::write_deck {deck_path header netlist lists run_path} {
    set lines [split [first_stage::read_text $deck_path] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.(include|inc|lib)\s+("?)([^"\s]+)\2(.*)$} $line -> keyword quote file rest]
                && [file pathtype $file] eq "relative"} {
            set line ".$keyword [file normalize $file]$rest"
        }
        lappend body $line
    }
    set channel [open $run_path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".control"
    foreach {name names} $lists {
        puts $channel "set $name = ( $names )"
    }
    puts $channel ".endc"
    puts $channel [join $body \n]
    close $channel
}

# ngspice on the deck in its own folder; the log is returned
proc budget::simulate {run_path log_path} {
    set here [pwd]
    cd [file dirname $run_path]
    set status [catch {exec stdbuf -oL ngspice -b [file tail $run_path] >& $log_path} message]
    cd $here
    set log [first_stage::read_text $log_path]
    if {$status} {
        error "ngspice failed ($message); see $log_path"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M|simulation interrupted|no simulations run} $line]} {
            error "ngspice: [string trim $line]; see $log_path"
        }
    }
    return $log
}

proc budget::bench {deck_path} {
    variable named_mos
    variable named_res
    variable named_cap
    set header [first_stage::environment SIGNOFF_HEADER]
    set netlist [first_stage::environment SIGNOFF_NETLIST]
    set directory [first_stage::environment SIGNOFF_DIR]
    set temperature [expr {[decimal [first_stage::environment SIGNOFF_TEMP] SIGNOFF_TEMP] + 273.15}]

    set classes [classify [read_cell $netlist ota]]
    set mos [dict values $named_mos]
    set res [dict values $named_res]
    set cap [dict values $named_cap]
    dict for {class members} $classes {
        foreach member $members {
            switch -glob -- $class {
                wire_*                      {}
                neutral_* - miller_*        { lappend cap [element_name $member c1] }
                rz_*                        { lappend res [element_name $member nr1] }
                default                     { lappend mos [mos_name $member] }
            }
        }
    }

    set run_path [file join $directory run.sp]
    set log_path [file join $directory run.log]
    write_deck $deck_path $header $netlist \
        [list budget_mos $mos budget_res $res budget_cap $cap] $run_path
    set log [simulate $run_path $log_path]

    set op [read_op $log $mos $res $cap]
    set figures [dict create]
    foreach name {vc cfb_ff in_zf out_nv static_nv rc_ohm} {
        dict set figures $name [printed $log $name]
    }
    dict set figures cfb [expr {1e-15 * [dict get $figures cfb_ff]}]
    set vc [dict get $figures vc]
    set cfb [dict get $figures cfb]

    set budget [work $classes $op $figures $temperature]
    set carrier [read_noise [file join $directory noise_carrier.raw]]
    set baseband [read_noise [file join $directory noise_baseband.raw]]
    set check [cross_check $carrier [check_groups $classes] $cfb $vc]

    # the plot's own total must agree with the deck's in_zf
    set noise_zf [dict get $figures in_zf]
    set plot_zf [zf [expr {[dict get $carrier total] * $cfb}] $vc]
    if {abs($plot_zf - $noise_zf) > 1e-3 * $noise_zf} {
        error "noise plot total $plot_zf zF/rtHz against in_zf $noise_zf"
    }

    # low-pass at baseband: the demodulator cell's share of VOP - VON
    set demod_power 0.0
    dict for {device value} [dict get $baseband devices] {
        if {[string match xafe.xdemod.* $device]} {
            set demod_power [expr {$demod_power + $value ** 2}]
        }
    }
    set baseband_nv [expr {1e9 * sqrt($demod_power)}]
    set rc_ohm [dict get $figures rc_ohm]
    set rc_nv [rc_nv $temperature $rc_ohm]

    set contributors [dict get $budget contributors]
    set budget_zf [rss [dict values $contributors]]
    set results {}
    dict for {name value} [dict get $budget worked] {
        lappend results $name $value
    }
    foreach name [lsort [dict keys $contributors]] {
        lappend results $name [dict get $contributors $name]
        lappend results ${name}_check [expr {[dict exists $check $name] ? [dict get $check $name] : 0.0}]
    }
    foreach name [lsort [dict keys $check]] {
        if {![dict exists $contributors $name]} {
            lappend results ${name}_check [dict get $check $name]
        }
    }
    lassign [largest $contributors] top top_zf
    lappend results \
        budget_zf    $budget_zf \
        noise_zf     $noise_zf \
        error_pct    [error_pct $budget_zf $noise_zf] \
        largest_pct  [expr {100.0 * $top_zf ** 2 / $budget_zf ** 2}] \
        rc_ohm       $rc_ohm \
        rc_nv        $rc_nv \
        rc_zf        [nv_to_zf $rc_nv $cfb $vc] \
        static_nv    [dict get $figures static_nv] \
        baseband_nv  $baseband_nv \
        baseband_zf  [nv_to_zf $baseband_nv $cfb $vc] \
        total_zf     [rss [list $noise_zf [nv_to_zf $baseband_nv $cfb $vc]]]
    return [list $results $top]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc budget::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: budget.tcl DECK"
    }
    lassign [bench [lindex $arguments 0]] results top
    foreach {name value} $results {
        puts [format "%s = %.6g" $name $value]
    }
    puts "largest contributor: $top"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {budget::main $argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
