#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fake_path_ngspice.tcl        Stand-in simulator for the supply search's
#                              tests: answers a path deck's measures from a
#                              made-up delay law
# ----------------------------------------------------------------------------

# Each stage takes 100 ps x Tox x 0.75 / (V - 0.45 - (dVtn + dVtp) / 4000),
# the falling launch 0.8 of that, and a seed scales every stage by
# 1 + 0.004 x ((seed x 7919) mod 101 - 50) / 29.  A deck whose point and
# seed match FAKE_PATH_FAIL ("SUPPLY SEED") exits with status 1.  Every
# run appends "pilot|deck SUPPLY DVTN DVTP TOX SEED" to FAKE_PATH_LOG.

if {[lindex $argv 0] eq "-v"} {
    puts "** ngspice-45 : Circuit level simulation program"
    exit 0
}

set channel [open [lindex $argv end] r]
set deck [read $channel]
close $channel

if {![regexp {^\* \S+ path deck, [0-9]+ cells, ([0-9]+) mV, dVtn (-?[0-9]+) mV, dVtp (-?[0-9]+) mV, Tox ([0-9.]+)} $deck -> supply dvtn dvtp tox]} {
    puts "error: not a path deck"
    exit 1
}
set seed ""
regexp -line {^\.options .*\mseed=([0-9]+)} $deck -> seed
set kind [expr {[regexp {rising launch only} $deck] ? "pilot" : "deck"}]
regexp -line {^vdd vdd 0 (\S+)} $deck -> vdd

if {[info exists ::env(FAKE_PATH_LOG)]} {
    set log [open $::env(FAKE_PATH_LOG) a]
    puts $log [list $kind $supply $dvtn $dvtp $tox $seed]
    close $log
}
if {[info exists ::env(FAKE_PATH_FAIL)] && $::env(FAKE_PATH_FAIL) eq "$supply $seed"} {
    puts "error: planted failure"
    exit 1
}

set overdrive [expr {$supply / 1000.0 - 0.45 - ($dvtn + $dvtp) / 4000.0}]
set stage [expr {100e-12 * $tox * 0.75 / $overdrive}]
if {$seed ne ""} {
    set stage [expr {$stage * (1 + 0.004 * ((($seed * 7919) % 101) - 50) / 29.0)}]
}

puts "Circuit: [lindex [split $deck \n] 0]"
puts "Note: Autostop after 2.0e-09 s, all measurement conditions are fulfilled."
set final [dict create]
foreach line [split $deck \n] {
    if {[regexp {^\.meas tran ((rise|fall)_t([0-9]+)) when v\(\S+\)=\S+ (rise|fall)=1 td=(\S+)} $line -> name launch index way td]} {
        set scale [expr {$launch eq "rise" ? 1.0 : 0.8}]
        puts "$name = [expr {$td + 41.7e-12 + $index * $stage * $scale}]"
        dict set final ${launch}_v$index [expr {$way eq "rise" ? $vdd : 0.0}]
    } elseif {[regexp {^\.meas tran ((rise|fall)_v[0-9]+) find} $line -> name]} {
        puts "$name = [dict get $final $name]"
    }
}
exit 0
