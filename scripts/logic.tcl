# ----------------------------------------------------------------------------
# logic.tcl -- sequencer testbenches in Icarus, failures and unknowns
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/logic.tcl bench
#
# Runs the cycle testbench with the sequencer driving the real-number model
# and the power-up reset test, each at the design's frame length and at
# OTHER_FRAME, and prints failures (cycle testbench) and unknowns (reset
# test). Every testbench ends on one line
#   summary frame=F checks=C failures=N unknowns=U
# and prints each miss on a line of its own that starts with FAIL.

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable other_frame 32
}

# ----------------------------------------------------------------------------
# Log of one testbench run
# ----------------------------------------------------------------------------

proc logic::summary {text} {
    set lines [regexp -all -inline -line {^summary.*$} $text]
    if {[llength $lines] == 0} {
        error "logic: the run printed no summary line"
    }
    if {[llength $lines] > 1} {
        error "logic: the run printed [llength $lines] summary lines"
    }
    set line [lindex $lines 0]
    if {![regexp {^summary frame=([0-9]+) checks=([0-9]+) failures=([0-9]+) unknowns=([0-9]+)$} \
              $line -> frame checks failures unknowns]} {
        error "logic: garbled summary line '$line'"
    }
    if {$checks == 0} {
        error "logic: the run made no checks"
    }

    # The cycle testbench closes on "FAIL N errors", which is no miss.
    set misses {}
    foreach line [regexp -all -inline -line {^FAIL.*$} $text] {
        if {![regexp {^FAIL [0-9]+ errors$} $line]} {
            lappend misses $line
        }
    }
    set counted [expr {$failures + $unknowns}]
    if {$counted == 0 && [llength $misses]} {
        error "logic: the run printed [llength $misses] misses but counted none"
    }
    if {$counted > 0 && ![llength $misses]} {
        error "logic: the run counted $counted misses but printed none"
    }
    return [dict create frame $frame checks $checks failures $failures \
                unknowns $unknowns misses $misses]
}

# Totals over several runs, each given as a name and its summary
proc logic::totals {runs} {
    set failures 0
    set unknowns 0
    foreach {name result} $runs {
        incr failures [dict get $result failures]
        incr unknowns [dict get $result unknowns]
    }
    return [list $failures $unknowns]
}

# Runs named *_other must be at the other frame length, and every other run
# at one design length that differs from it.
proc logic::check_frames {runs other_frame} {
    set design {}
    foreach {name result} $runs {
        set frame [dict get $result frame]
        if {[string match *_other $name]} {
            if {$frame != $other_frame} {
                error "logic: $name ran at a frame of $frame cycles, not $other_frame"
            }
        } elseif {$design eq ""} {
            set design $frame
        } elseif {$frame != $design} {
            error "logic: $name ran at a frame of $frame cycles, the others at $design"
        }
    }
    if {$design eq "" || $design == $other_frame} {
        error "logic: no run at the design's own frame length apart from $other_frame"
    }
    return $design
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Signoff runs the bench at every corner at once, so each run works in its
# own folder.
proc logic::simulate {name sources defines plusargs} {
    variable root
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR)
                    : [file join $root build logic]}]
    file mkdir $work
    set image [file join $work $name.vvp]
    set log   [file join $work $name.log]

    set flags {}
    foreach define $defines {
        lappend flags -D$define
    }
    if {[catch {exec iverilog -g2012 {*}$flags -o $image {*}$sources 2>@1} message]} {
        error "logic: $name does not compile: $message"
    }
    if {[catch {exec vvp -n $image {*}$plusargs > $log 2>@1} message]} {
        error "logic: $name stopped: [string trim $message], see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc logic::bench {} {
    variable root
    variable other_frame
    cd $root

    # Model parameters from the block runs at this corner
    uplevel #0 [list source [file join $root scripts model.tcl]]
    set plusargs [::model::plusargs [::model::parameters]]

    set rtl   [file join $root rtl sequencer.sv]
    set model {}
    foreach file $::model::sources {
        lappend model [file join $root $file]
    }
    set cycle [list {*}$model [file join $root tb sequencer_tb.sv] $rtl]
    set reset [list [file join $root tb sequencer_reset_tb.sv] $rtl]

    set bench_runs {}
    set reset_runs {}
    foreach {suffix defines} [list "" {MODEL} _other [list MODEL OTHER_FRAME=$other_frame]] {
        lappend bench_runs sequencer_tb$suffix \
            [summary [simulate sequencer_tb$suffix $cycle $defines $plusargs]]
    }
    foreach {suffix defines} [list "" {} _other [list OTHER_FRAME=$other_frame]] {
        lappend reset_runs sequencer_reset_tb$suffix \
            [summary [simulate sequencer_reset_tb$suffix $reset $defines {}]]
    }

    check_frames [concat $bench_runs $reset_runs] $other_frame

    foreach {name result} [concat $bench_runs $reset_runs] {
        puts [format "%-24s frame %3d, checks %7d, failures %d, unknowns %d" $name \
                  [dict get $result frame] [dict get $result checks] \
                  [dict get $result failures] [dict get $result unknowns]]
        foreach miss [dict get $result misses] {
            puts "  $miss"
        }
    }

    # The reset test counts a start that never finished as a failure, which
    # voids its unknowns count.
    lassign [totals $reset_runs] reset_failures unknowns
    if {$reset_failures > 0} {
        error "logic: the reset test did not run as planned ($reset_failures failures)"
    }
    # An unknown output in the cycle testbench is also one of its failures.
    lassign [totals $bench_runs] failures bench_unknowns
    puts "failures = $failures"
    puts "unknowns = [expr {$unknowns + $bench_unknowns}]"
}

if {[info exists argv0] && [file tail $argv0] eq "logic.tcl"} {
    if {$argv ne "bench"} {
        puts stderr "usage: tclsh scripts/logic.tcl bench"
        exit 2
    }
    if {[catch {logic::bench} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
