# ----------------------------------------------------------------------------
# all.tcl -- runs every measurement script test
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {$numTests(Failed) > 0}]
}
runAllTests
exit $failed
