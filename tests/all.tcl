# ----------------------------------------------------------------------------
# all.tcl        Runs every test file, one process each
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch

# search.test, exhaustive.test and edges.test run beside the other files,
# each in a process of its own.  They are the longest files and run no
# ngspice, so the pool's two processes still hold.  A run that names its
# own files runs them all in turn.
set aside [expr {[llength $argv] ? {} : {search.test exhaustive.test edges.test}}]
set children {}
foreach name $aside {
    set out [file join $scratch $name.out]
    set err [file join $scratch $name.err]
    set channel [open |[list [info nameofexecutable] [file join $here $name] >$out 2>$err] w]
    lappend children [list $name $channel $out $err]
}
configure -testdir $here -tmpdir $scratch -singleproc 0 -notfile [list l.*.test {*}$aside] {*}$argv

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

# Files run aside count as tcltest counts a file: by its totals line, and
# any output on stderr or a missing totals line breaks the run.
foreach child $children {
    lassign $child name channel out err
    set status [catch {close $channel} message]
    set text [open $out r]
    set output [read $text]
    close $text
    puts -nonewline $output
    set text [open $err r]
    set errors [read $text]
    close $text
    if {$errors ne ""} {
        puts "$name wrote to stderr:\n$errors"
        set broken 1
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skip bad]} {
        puts "$name printed no totals line"
        set broken 1
        continue
    }
    if {$status && $bad == 0} {
        puts "$name ended with an error: $message"
        set broken 1
    }
    incr passed  $ok
    incr failed  $bad
    incr skipped $skip
}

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
