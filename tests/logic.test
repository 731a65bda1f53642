# ----------------------------------------------------------------------------
# logic.test -- summaries and counts of the sequencer testbenches
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic.tcl]

proc case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc counts {result} {
    list [dict get $result frame] [dict get $result checks] [dict get $result failures] \
        [dict get $result unknowns] [llength [dict get $result misses]]
}

# known logs
test logic-1.1 {a passing run reads no failure} -body {
    counts [logic::summary [case logic_pass.log]]
} -result {24 804 0 0 0}

test logic-1.2 {two misses are counted and kept} -body {
    set result [logic::summary [case logic_misses.log]]
    list {*}[counts $result] [lindex [dict get $result misses] 0]
} -result {32 928 2 0 2 {FAIL 35250.0 ns  RST=0 expected 1 (cycle 1,  low)}}

test logic-1.3 {unknown outputs are counted apart from failures} -body {
    counts [logic::summary [case logic_unknowns.log]]
} -result {24 201416 0 3 2}

test logic-1.4 {totals add failures and unknowns over runs} -body {
    logic::totals [list a [logic::summary [case logic_misses.log]] \
                        b [logic::summary [case logic_unknowns.log]] \
                        c [logic::summary [case logic_pass.log]]]
} -result {2 3}

test logic-1.5 {totals do not swap failures and unknowns} -body {
    logic::totals [list b [logic::summary [case logic_unknowns.log]] \
                        a [logic::summary [case logic_misses.log]] \
                        a [logic::summary [case logic_misses.log]]]
} -result {4 3}

# frame lengths
test logic-3.1 {runs at the design frame and the other one pass} -body {
    logic::check_frames [list a [dict create frame 24] a_other [dict create frame 32] \
                             b [dict create frame 24] b_other [dict create frame 32]] 32
} -result 24

test logic-3.2 {a run at the wrong other frame fails} -body {
    logic::check_frames [list a [dict create frame 24] a_other [dict create frame 24]] 32
} -returnCodes error -match glob -result {*a_other ran at a frame of 24 cycles, not 32*}

test logic-3.3 {design runs at two frame lengths fail} -body {
    logic::check_frames [list a [dict create frame 24] b [dict create frame 28] \
                             a_other [dict create frame 32]] 32
} -returnCodes error -match glob -result {*b ran at a frame of 28*}

test logic-3.4 {a design frame equal to the other one fails} -body {
    logic::check_frames [list a [dict create frame 32] a_other [dict create frame 32]] 32
} -returnCodes error -match glob -result {*apart from 32*}

# broken logs
test logic-2.1 {a run that stopped before its summary fails} -body {
    logic::summary [case logic_cut.log]
} -returnCodes error -match glob -result {*no summary line*}

test logic-2.2 {a garbled summary line fails} -body {
    logic::summary [string map {checks=804 checks=8O4} [case logic_pass.log]]
} -returnCodes error -match glob -result {*garbled summary line*}

test logic-2.3 {a summary with a field missing fails} -body {
    logic::summary [string map {" unknowns=0" ""} [case logic_pass.log]]
} -returnCodes error -match glob -result {*garbled summary line*}

test logic-2.4 {two summary lines fail} -body {
    set text [case logic_pass.log]
    logic::summary "$text\nsummary frame=24 checks=804 failures=0 unknowns=0\n"
} -returnCodes error -match glob -result {*2 summary lines*}

test logic-2.5 {misses printed under a clean count fail} -body {
    logic::summary [string map {failures=2 failures=0} [case logic_misses.log]]
} -returnCodes error -match glob -result {*counted none*}

test logic-2.6 {a count without a printed miss fails} -body {
    logic::summary [string map {failures=0 failures=1} [case logic_pass.log]]
} -returnCodes error -match glob -result {*printed none*}

test logic-2.7 {a run without checks fails} -body {
    logic::summary [string map {checks=804 checks=0} [case logic_pass.log]]
} -returnCodes error -match glob -result {*no checks*}

test logic-2.8 {an empty log fails} -body {
    logic::summary ""
} -returnCodes error -match glob -result {*no summary line*}

cleanupTests
