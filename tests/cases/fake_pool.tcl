#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fake_pool.tcl        One pool on the fake simulator, for the limit tests
# ----------------------------------------------------------------------------

# Arguments: runs folder, tag, run count, seconds a run.  Each run's deck
# carries the tag, so pools with other tags share no cache entry.
lassign $argv runs tag count seconds
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require omrosense

::omrosense::pool::configure -dir $runs -jobs 2 -progress stdout
set ::omrosense::ngspice [list [info nameofexecutable] [file join $here fake_ngspice.tcl]]

set jobs {}
for {set i 0} {$i < $count} {incr i} {
    set deck [join [list "* fake deck $tag $i" ".options num_threads=1 autostop" "* fake: sleep $seconds" \
        ".tran 1p 1n" ".meas tran delay trig v(a) val=0.6 rise=1 targ v(b) val=0.6 fall=1" ".end"] \n]
    lappend jobs [dict create deck $deck label "$tag $i"]
}
::omrosense::pool::run $jobs
puts "pool $tag done"
