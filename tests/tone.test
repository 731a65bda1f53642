# ----------------------------------------------------------------------------
# tone.test -- tone amplitude and the supply ripple figures
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tone.tcl]

# synthetic records on a 1 ns grid
proc record {from to generator} {
    set times {}
    set values {}
    for {set index 0} {$index <= round(($to - $from) / 1e-9)} {incr index} {
        set time [expr {$from + $index * 1e-9}]
        lappend times $time
        lappend values [apply $generator $time]
    }
    return [list $times $values]
}

proc write_record {path times values} {
    set channel [open $path w]
    foreach time $times value $values {
        puts $channel "$time $value"
    }
    close $channel
}

set pi [expr {acos(-1)}]
set chopped [list {time} [string map [list PI $pi] {
    expr {1e-3 * sin(2 * PI * 1.05e6 * $time) * (fmod($time, 1e-6) < 0.5e-6 ? 1 : -1)}
}]]

# known answers
test tone-1.1 {a 1 mV tone at 1.05 MHz chopped at 1 MHz reads 2/pi mV at 50 kHz} -body {
    lassign [record 8e-6 28e-6 $chopped] times values
    set amplitude [tone::amplitude $times $values 50e3 8e-6 28e-6]
    expr {abs($amplitude / (2e-3 / $pi) - 1) < 0.01}
} -result 1

test tone-1.2 {a plain 3 uV sine reads 3 uV, not half or twice} -body {
    lassign [record 0 20e-6 [list {time} "expr {3e-6 * sin(2 * $pi * 50e3 * \$time + 0.7)}"]] times values
    format %.3f [expr {1e6 * [tone::amplitude $times $values 50e3 0 20e-6]}]
} -result 3.000

test tone-1.3 {a tone at another frequency reads nearly nothing} -body {
    lassign [record 0 20e-6 [list {time} "expr {1e-3 * sin(2 * $pi * 100e3 * \$time)}"]] times values
    expr {[tone::amplitude $times $values 50e3 0 20e-6] < 1e-8}
} -result 1

test tone-1.4 {the sign of the tone does not matter} -body {
    lassign [record 0 20e-6 [list {time} "expr {-2e-6 * cos(2 * $pi * 50e3 * \$time)}"]] times values
    format %.3f [expr {1e6 * [tone::amplitude $times $values 50e3 0 20e-6]}]
} -result 2.000

# windows
test tone-2.1 {a window of a part period is refused} -body {
    lassign [record 0 20e-6 $chopped] times values
    tone::amplitude $times $values 50e3 0 15e-6
} -returnCodes error -match glob -result {*not a whole number*}

test tone-2.2 {a window beyond the record is refused} -body {
    lassign [record 0 10e-6 $chopped] times values
    tone::amplitude $times $values 50e3 0 20e-6
} -returnCodes error -match glob -result {*does not cover*}

# files
test tone-3.1 {a missing file fails} -body {
    tone::read [file join [temporaryDirectory] no-such-record.dat]
} -returnCodes error -match glob -result {*cannot read*}

test tone-3.2 {a garbled line fails} -setup {
    set path [makeFile "0 1e-3\n1e-9 garbage\n2e-9 1e-3\n" garbled.dat]
} -body {
    tone::read $path
} -cleanup {
    removeFile garbled.dat
} -returnCodes error -match glob -result {*line 2: not a number*}

test tone-3.3 {a record that runs backwards fails} -setup {
    set path [makeFile "0 1\n2e-9 1\n1e-9 1\n" backwards.dat]
} -body {
    tone::read $path
} -cleanup {
    removeFile backwards.dat
} -returnCodes error -match glob -result {*runs backwards*}

test tone-3.4 {the ripple script prints both figures from a record} -setup {
    lassign [record 8e-6 28e-6 $chopped] times values
    set path [file join [temporaryDirectory] ripple.dat]
    write_record $path $times $values
} -body {
    set output [exec [info nameofexecutable] [file join $root scripts ripple.tcl] $path]
    regexp {ripple_uv = ([0-9.e+-]+)\s+psrr_db = ([0-9.e+-]+)} $output -> ripple rejection
    list [expr {abs($ripple / (2e3 / $pi) - 1) < 0.01}] [expr {abs($rejection - 20 * log10(10e-3 / (2e-3 / $pi))) < 0.1}]
} -cleanup {
    file delete $path
} -result {1 1}

test tone-3.5 {the ripple script fails on an empty record} -setup {
    set path [makeFile "" empty.dat]
} -body {
    exec [info nameofexecutable] [file join $root scripts ripple.tcl] $path
} -cleanup {
    removeFile empty.dat
} -returnCodes error -match glob -result {*fewer than three points*}

cleanupTests
