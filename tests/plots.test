# ----------------------------------------------------------------------------
# plots.test -- data reading of the datasheet plots
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]
set cases [file join $root tests cases]

test plots-1.1 {columns are read in order, comments skipped} -body {
    plots::read_columns [file join $cases plots_columns.dat] 2
} -result {{1e4 61.0} {1e5 25.5} {1e6 8.8}}

test plots-1.2 {a word that is not a number fails} -body {
    plots::read_columns [file join $cases plots_garbled.dat] 2 1
} -returnCodes error -match glob -result {*'x25' is not a number}

test plots-1.3 {a row short of columns fails} -body {
    plots::read_columns [file join $cases plots_short.dat] 2 1
} -returnCodes error -match glob -result {*1 columns, 2 expected}

test plots-1.4 {a missing file fails} -body {
    plots::read_columns [file join $cases no_such_file.dat] 2
} -returnCodes error -match glob -result {no data file *}

test plots-1.5 {too few rows fail} -body {
    plots::read_columns [file join $cases plots_columns.dat] 2 5
} -returnCodes error -match glob -result {*holds 3 rows, at least 5 expected}

test plots-1.6 {an unknown plot fails} -body {
    plots::draw histogram [file join $cases plots_columns.dat] out.png test
} -returnCodes error -result {unknown plot 'histogram'}

cleanupTests
