# ----------------------------------------------------------------------------
# ripple.tcl -- 50 kHz supply-ripple tone and its rejection
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/ripple.tcl FILE
#
# FILE is the demodulator record that the supply ripple bench writes. The
# tone is read over the last 20 us (one 50 kHz period) of a 28 us run.

source [file join [file dirname [info script]] tone.tcl]

set supply_ripple 10e-3
set tone_frequency 50e3
set window {8e-6 28e-6}

if {[llength $argv] != 1} {
    puts stderr "Error: usage: ripple.tcl FILE"
    exit 1
}
if {[catch {
    lassign [tone::read [lindex $argv 0]] times values
    set amplitude [tone::amplitude $times $values $tone_frequency {*}$window]
    if {$amplitude <= 0} {
        error "no tone at all, which a mismatched circuit never gives"
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}
puts [format "ripple_uv = %.6g" [expr {1e6 * $amplitude}]]
puts [format "psrr_db = %.4f" [expr {20 * log10($supply_ripple / $amplitude)}]]
