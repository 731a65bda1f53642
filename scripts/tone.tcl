# ----------------------------------------------------------------------------
# tone.tcl -- amplitude of one tone in a transient record
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/tone.tcl FILE FREQUENCY FROM TO
#
# FILE holds two columns, time and value, as ngspice's wrdata writes them.
# The amplitude is 2/T times the magnitude of the integral of v*exp(-jwt)
# over [FROM, TO], by the trapezoid rule on the record's own points. The
# window must hold a whole number of periods of the tone.

namespace eval tone {}

proc tone::read {path} {
    if {![file readable $path]} {
        error "tone: cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] < 2} {
            error "tone: $path line $number: expected time and value, got '$line'"
        }
        lassign $line time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "tone: $path line $number: not a number in '$line'"
        }
        if {[llength $times] && $time < [lindex $times end]} {
            error "tone: $path line $number: time runs backwards"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 3} {
        error "tone: $path holds fewer than three points"
    }
    return [list $times $values]
}

proc tone::amplitude {times values frequency from to} {
    if {$to <= $from} {
        error "tone: empty window $from to $to"
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "tone: the record does not cover $from to $to"
    }
    set periods [expr {($to - $from) * $frequency}]
    if {abs($periods - round($periods)) > 1e-3} {
        error "tone: the window holds $periods periods, not a whole number"
    }

    # trapezoid sums of v*cos and v*sin
    set omega [expr {2 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set previous {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        set c [expr {$value * cos($omega * $time)}]
        set s [expr {$value * sin($omega * $time)}]
        if {$previous ne {}} {
            lassign $previous time0 c0 s0
            set step [expr {$time - $time0}]
            set real [expr {$real + 0.5 * $step * ($c + $c0)}]
            set imaginary [expr {$imaginary + 0.5 * $step * ($s + $s0)}]
        }
        set previous [list $time $c $s]
    }
    return [expr {2.0 / ($to - $from) * hypot($real, $imaginary)}]
}

proc tone::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tone.tcl FILE FREQUENCY FROM TO"
    }
    lassign $arguments path frequency from to
    lassign [tone::read $path] times values
    set amplitude [tone::amplitude $times $values $frequency $from $to]
    puts [format "tone_uv = %.6g" [expr {1e6 * $amplitude}]]
    return $amplitude
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tone::main $argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
