# ----------------------------------------------------------------------------
# first_stage.tcl -- amplifier first-stage devices, margins and pair noise
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/first_stage.tcl list NETLIST
#        tclsh scripts/first_stage.tcl bench DECK FIGURE...
#        tclsh scripts/first_stage.tcl noise RAWFILE NETLIST INSTANCE
#
# The devices are found by their nets, never by their names, because the
# extracted amplifier is flat, finger by finger, renumbered (X0, X1, ...) and
# lower-cased. The first stage is every MOS with its drain or source on TAIL,
# DP, DN, FP or FN, less the dummies (drain tied to source). Every device of
# the first stage is saturated by design, so none is left out for its region.
# The input pair is every MOS with its gate on SP or SN.
#
# bench runs a command bench. The deck gets the header and the cells that
# signoff supplies, and a control block ahead of its own that sets the lists
# first_stage and input_pair to the ngspice names of the devices inside the
# amplifier instance (xmp1.nsg13_lv_pmos). For a minimum figure the deck
# echoes "device_margin FIGURE DEVICE VALUE" once per device, and the smallest
# is printed under FIGURE. Any other figure is taken from the deck's own
# "FIGURE = VALUE" line.

namespace eval first_stage {
    variable stage_nets   {tail dp dn fp fn}
    variable pair_nets    {sp sn}
    variable mos_model    {^sg13_(lv|hv)_(nmos|pmos)$}
    variable other_models {cap_cmim cap_rfcmim rppd rsil rhigh}
    variable number       {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc first_stage::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# continuation lines joined, each with the number of its first line
proc first_stage::logical_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "line $number: continuation with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# MOS devices of the amplifier, as dicts of name, type, drain, gate, source, bulk
proc first_stage::read_ota {path {cell ota}} {
    variable mos_model
    variable other_models

    set inside 0
    set found 0
    set devices {}
    foreach entry [logical_lines [read_text $path]] {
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
        if {[string index $keyword 0] eq "."} continue

        # nodes and model first, then name=value parameters
        set positional {}
        set parameters 0
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                if {$parameters} {
                    error "$path line $number: '$word' after the parameters in '$line'"
                }
                lappend positional $word
            } elseif {[regexp {^[A-Za-z_]\w*=[^=]+$} $word]} {
                incr parameters
            } else {
                error "$path line $number: bad parameter '$word' in '$line'"
            }
        }
        if {[llength $positional] < 2} {
            error "$path line $number: too few fields in '$line'"
        }

        switch -- [string index $keyword 0] {
            x {
                set model [string tolower [lindex $positional end]]
                set nodes [lrange $positional 0 end-1]
            }
            m {
                set model [string tolower [lindex $positional 4]]
                set nodes [lrange $positional 0 3]
                if {[llength $positional] != 5} {
                    error "$path line $number: a MOS needs four nodes and a model in '$line'"
                }
            }
            default continue
        }
        if {![regexp $mos_model $model -> flavour polarity]} {
            if {$model ni $other_models} {
                error "$path line $number: unknown device '$model' in '$line'"
            }
            continue
        }
        if {[llength $nodes] != 4} {
            error "$path line $number: a MOS needs four nodes, got [llength $nodes] in '$line'"
        }
        lassign [string tolower $nodes] drain gate source bulk
        lappend devices [dict create name [string tolower [lindex $words 0]] \
            model $model type $polarity \
            drain $drain gate $gate source $source bulk $bulk]
    }
    if {!$found} {
        error "$path holds no .subckt $cell"
    }
    if {$inside} {
        error "$path: .subckt $cell has no .ends"
    }
    return $devices
}

# ----------------------------------------------------------------------------
# Selections
# ----------------------------------------------------------------------------

proc first_stage::dummy {device} {
    expr {[dict get $device drain] eq [dict get $device source]}
}

proc first_stage::stage {devices} {
    variable stage_nets
    set selected {}
    foreach device $devices {
        if {[dummy $device]} continue
        if {[dict get $device drain] in $stage_nets || [dict get $device source] in $stage_nets} {
            lappend selected $device
        }
    }
    if {![llength $selected]} {
        error "no first-stage device on nets [string toupper $stage_nets]"
    }
    return $selected
}

proc first_stage::pair {devices} {
    variable pair_nets
    set selected {}
    foreach device $devices {
        if {[dummy $device]} continue
        if {[dict get $device gate] in $pair_nets} {
            lappend selected $device
        }
    }
    if {![llength $selected]} {
        error "no input-pair device with its gate on [string toupper $pair_nets]"
    }
    return $selected
}

# name of the model's device inside the kit's subcircuit, from the instance
proc first_stage::spice_name {device} {
    return "[dict get $device name].n[dict get $device model]"
}

proc first_stage::spice_names {devices} {
    set names {}
    foreach device $devices {
        lappend names [spice_name $device]
    }
    return $names
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# smallest value of a list of device-value pairs
proc first_stage::worst {margins} {
    variable number
    if {![llength $margins]} {
        error "no margin to compare"
    }
    set lowest {}
    foreach {device value} $margins {
        if {![regexp "^$number\$" $value]} {
            error "margin of $device is not a number: '$value'"
        }
        if {$lowest eq {} || $value < [lindex $lowest 1]} {
            set lowest [list $device $value]
        }
    }
    return $lowest
}

# FIGURE from the deck's log, the smallest over the expected devices
proc first_stage::figure {log figure expected} {
    variable number
    set margins {}
    foreach line [split $log \n] {
        if {[regexp "^device_margin\\s+$figure\\s+(\\S+)\\s+(\\S+)\\s*$" [string trim $line] -> device value]} {
            if {[dict exists $margins $device]} {
                error "$figure: $device reported twice"
            }
            dict set margins $device $value
        }
    }
    if {[dict size $margins]} {
        set missing {}
        foreach device $expected {
            if {![dict exists $margins $device]} {
                lappend missing $device
            }
        }
        if {[llength $missing]} {
            error "$figure: no margin for [join $missing {, }]"
        }
        foreach device [dict keys $margins] {
            if {$device ni $expected} {
                error "$figure: margin of $device, which is not in the first stage"
            }
        }
        return [lindex [worst $margins] 1]
    }

    set value {}
    foreach line [split $log \n] {
        regexp "^\\s*$figure\\s*=\\s*($number)\\s*$" $line -> value
    }
    if {$value eq {}} {
        error "$figure not printed"
    }
    return $value
}

# share of the output noise power in the input pair, from an ascii rawfile
proc first_stage::pair_share {raw_path devices instance} {
    variable number
    set lines [split [read_text $raw_path] \n]
    set names {}
    set values {}
    set section header
    foreach line $lines {
        switch -regexp -- $line {
            {^Variables:} { set section variables; continue }
            {^Values:}    { set section values; continue }
        }
        if {$section eq "variables" && [llength $line] >= 3} {
            lappend names [string tolower [lindex $line 1]]
        } elseif {$section eq "values" && [llength $line]} {
            lappend values [lindex $line end]
        }
    }
    if {![llength $names] || [llength $names] != [llength $values]} {
        error "$raw_path: [llength $names] names and [llength $values] values, expected one point"
    }
    set noise [dict create]
    foreach name $names value $values {
        if {![regexp "^$number\$" $value]} {
            error "$raw_path: $name is not a number: '$value'"
        }
        dict set noise $name $value
    }
    if {![dict exists $noise onoise_spectrum]} {
        error "$raw_path holds no onoise_spectrum"
    }

    set pair_power 0.0
    foreach device $devices {
        set name "onoise_n.[string tolower $instance].[spice_name $device]"
        if {![dict exists $noise $name]} {
            error "$raw_path holds no $name"
        }
        set pair_power [expr {$pair_power + [dict get $noise $name] ** 2}]
    }
    set total [dict get $noise onoise_spectrum]
    if {$total <= 0} {
        error "$raw_path: output noise is $total"
    }
    return [expr {100.0 * $pair_power / $total ** 2}]
}

# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

proc first_stage::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# the deck with the header, the cells and the device lists ahead of its body
proc first_stage::write_deck {deck_path header netlist stage pair run_path} {
    set lines [split [read_text $deck_path] \n]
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
    puts $channel "set first_stage = ( [spice_names $stage] )"
    puts $channel "set input_pair = ( [spice_names $pair] )"
    puts $channel ".endc"
    puts $channel [join $body \n]
    close $channel
}

proc first_stage::bench {deck_path figures} {
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set directory [environment SIGNOFF_DIR]

    set devices [read_ota $netlist]
    set stage [stage $devices]
    set pair [pair $devices]
    set run_path [file join $directory run.sp]
    set log_path [file join $directory run.log]
    write_deck $deck_path $header $netlist $stage $pair $run_path

    # Line buffering keeps ngspice's notes on stderr from splitting a line of
    # the log, and the log is read for errors, which the exit code misses.
    set status [catch {exec stdbuf -oL ngspice -b $run_path >& $log_path} message]
    set log [read_text $log_path]
    if {$status} {
        error "ngspice failed ($message); see $log_path"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M|simulation interrupted|no simulations run} $line]} {
            error "ngspice: [string trim $line]; see $log_path"
        }
    }

    set results {}
    foreach figure $figures {
        lappend results $figure [figure $log $figure [spice_names $stage]]
    }
    return $results
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc first_stage::main {arguments} {
    set usage "usage: first_stage.tcl list NETLIST | bench DECK FIGURE... | noise RAWFILE NETLIST INSTANCE"
    set arguments [lassign $arguments command]
    switch -- $command {
        list {
            if {[llength $arguments] != 1} { error $usage }
            set devices [read_ota [lindex $arguments 0]]
            set stage [spice_names [stage $devices]]
            set pair [spice_names [pair $devices]]
            puts [format "%-12s %-5s %-10s %-10s %-10s %-10s %s" \
                name type drain gate source bulk role]
            foreach device $devices {
                set roles {}
                if {[dummy $device]} { lappend roles dummy }
                if {[spice_name $device] in $stage} { lappend roles stage }
                if {[spice_name $device] in $pair} { lappend roles pair }
                puts [format "%-12s %-5s %-10s %-10s %-10s %-10s %s" \
                    [dict get $device name] [dict get $device type] \
                    [dict get $device drain] [dict get $device gate] \
                    [dict get $device source] [dict get $device bulk] [join $roles ,]]
            }
        }
        bench {
            if {[llength $arguments] < 2} { error $usage }
            foreach {figure value} [bench [lindex $arguments 0] [lrange $arguments 1 end]] {
                puts [format "%s = %.6g" $figure $value]
            }
        }
        noise {
            if {[llength $arguments] != 3} { error $usage }
            lassign $arguments raw_path netlist instance
            set pair [pair [read_ota $netlist]]
            puts [format "pair_pct = %.6g" [pair_share $raw_path $pair $instance]]
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {first_stage::main $argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
