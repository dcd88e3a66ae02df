# ----------------------------------------------------------------------------
# all.tcl        Runs every test file, one process each
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 0 {*}$argv

# tcltest prints each file's totals and a summary; the closing line is
# taken from its counters before they are reset.
set totals {Total 0 Passed 0 Skipped 0 Failed 0}
rename ::tcltest::cleanupTests ::tcltest::cleanupTestsBase
proc ::tcltest::cleanupTests {args} {
    foreach key {Total Passed Skipped Failed} {
        dict set ::totals $key $::tcltest::numTests($key)
    }
    uplevel 1 [list ::tcltest::cleanupTestsBase {*}$args]
}

set broken [runAllTests]

set passed  [dict get $totals Passed]
set failed  [dict get $totals Failed]
set skipped [dict get $totals Skipped]

# A skipped test never counts as a pass.
if {$skipped > 0} {
    puts "$skipped skipped, counted as failed"
}
set failed [expr {$failed + $skipped}]
if {$failed == 0 && $broken} {
    set failed 1
    puts "a test file stopped with an error or wrote to stderr, counted as one failure"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
