# ----------------------------------------------------------------------------
# flow.test -- slack and violation counts of the sequencer flow
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]

proc case {name} {
    flow::slurp [file join $::root tests cases $name] "test case"
}

# report with the given endpoint slacks in one setup and one hold section
proc report {setup hold} {
    set lines {"== setup" "max_delay/setup group carrier" ""}
    set index 0
    foreach slack $setup {
        lappend lines [format "flop%d/D (sg13g2_dfrbpq_1)  999.5000  %9.4f  %9.4f (%s)" \
                           [incr index] [expr {999.5 - $slack}] $slack \
                           [expr {$slack < 0 ? "VIOLATED" : "MET"}]]
    }
    lappend lines "== hold" "min_delay/hold group carrier" ""
    foreach slack $hold {
        lappend lines [format "flop%d/D (sg13g2_dfrbpq_1)  0.1000  %9.4f  %9.4f (%s)" \
                           [incr index] [expr {0.1 + $slack}] $slack \
                           [expr {$slack < 0 ? "VIOLATED" : "MET"}]]
    }
    set worst_setup [tcl::mathfunc::min {*}$setup]
    set worst_hold  [tcl::mathfunc::min {*}$hold]
    lappend lines "== worst" "worst slack max $worst_setup" "worst slack min $worst_hold" "== end"
    join $lines \n
}

# known answers
test flow-1.1 {the recorded report gives its worst setup and hold slack} -body {
    set text [case flow_timing.log]
    list [flow::worst_slack $text setup] [flow::worst_slack $text hold]
} -result {496.9756 0.9799}

test flow-1.2 {the worst setup slack is found first or last} -body {
    list [flow::worst_slack [report {12.5 3.25} {1.0}] setup] \
         [flow::worst_slack [report {3.25 12.5} {1.0}] setup]
} -result {3.2500 3.2500}

test flow-1.3 {the worst hold slack is found first or last, negative kept} -body {
    list [flow::worst_slack [report {5.0} {0.75 -0.125}] hold] \
         [flow::worst_slack [report {5.0} {-0.125 0.75}] hold]
} -result {-0.1250 -0.1250}

test flow-1.4 {setup and hold are not swapped} -body {
    set text [report {400.0} {2.0}]
    list [flow::worst_slack $text setup] [flow::worst_slack $text hold]
} -result {400.0000 2.0000}

# broken reports
test flow-2.1 {a report cut short fails} -body {
    flow::worst_slack [string map {"== end" ""} [case flow_timing.log]] setup
} -returnCodes error -match glob -result {*cut short*}

test flow-2.2 {a missing hold section fails} -body {
    flow::worst_slack [string map {"== hold" "== other"} [case flow_timing.log]] hold
} -returnCodes error -match glob -result {*0 hold sections*}

test flow-2.3 {a garbled endpoint line fails} -body {
    flow::worst_slack [string map {"496.9756 (MET)" "49x.9756 (MET)"} [case flow_timing.log]] setup
} -returnCodes error -match glob -result {*unreadable endpoint line*}

test flow-2.4 {a section without endpoints fails} -body {
    flow::worst_slack [report {} {1.0}] setup
} -returnCodes error -match glob -result {*}

test flow-2.5 {endpoints that disagree with the worst slack line fail} -body {
    flow::worst_slack [string map {"worst slack max 496.9756" "worst slack max 1.0"} \
                           [case flow_timing.log]] setup
} -returnCodes error -match glob -result {*differs from OpenSTA*}

test flow-2.6 {a worst slack that is not a number fails} -body {
    flow::worst_slack [string map {"worst slack min 0.9799" "worst slack min INF"} \
                           [case flow_timing.log]] hold
} -returnCodes error -match glob -result {*not a number*}

test flow-2.7 {a negative slack marked as met fails} -body {
    flow::worst_slack [string map {"0.9799    0.9799 (MET)" "0.9799   -0.9799 (MET)"} \
                           [case flow_timing.log]] hold
} -returnCodes error -match glob -result {*marked MET*}

# detailed router
test flow-3.1 {the last count of the router is taken} -body {
    flow::route_violations [case flow_route.log] ""
} -result 0

test flow-3.2 {two violations left are counted} -body {
    flow::route_violations [case flow_route_open.log] [case flow_route_open.rpt]
} -result 2

test flow-3.3 {a report that lists fewer violations than the log fails} -body {
    flow::route_violations [case flow_route_open.log] ""
} -returnCodes error -match glob -result {*counts 2 violations and its report lists 0*}

test flow-3.4 {a log without a count fails} -body {
    flow::route_violations "\[INFO DRT-0198\] Complete detail routing." ""
} -returnCodes error -match glob -result {*no violation count*}

test flow-3.5 {a log that stops before the end of routing fails} -body {
    flow::route_violations [string map {"Complete detail routing" "Start"} [case flow_route.log]] ""
} -returnCodes error -match glob -result {*does not reach the end*}

# KLayout report database
test flow-4.1 {a clean database has no marker} -body {
    flow::drc_markers [case flow_drc_clean.lyrdb]
} -result 0

test flow-4.2 {two markers are counted} -body {
    flow::drc_markers [case flow_drc_two.lyrdb]
} -result 2

test flow-4.3 {a cut database fails} -body {
    flow::drc_markers [case flow_drc_cut.lyrdb]
} -returnCodes error -match glob -result {*not a whole*}

test flow-4.4 {a missing database fails} -body {
    flow::slurp [file join [temporaryDirectory] no-such.lyrdb] "KLayout report database"
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
