#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fake_ngspice.tcl        Stand-in simulator for the pool tests
# ----------------------------------------------------------------------------

# Lines "* fake: WORD ARG" in the deck choose the behaviour.  Otherwise a
# crossing riseN prints N x 1.5e-10, so a ring's period is 1.5e-10, every
# other .meas prints 1.5e-10, and a transient deck ends by autostop.

proc note {word} {
    if {[info exists ::env(FAKE_NGSPICE_LOG)]} {
        set channel [open $::env(FAKE_NGSPICE_LOG) a]
        puts $channel "$word [pid] [clock microseconds]"
        close $channel
    }
}

if {[lindex $argv 0] eq "-v"} {
    puts "** ngspice-45 : Circuit level simulation program"
    exit 0
}

set channel [open [lindex $argv end] r]
set deck [read $channel]
close $channel

set actions {}
foreach line [split $deck \n] {
    if {[regexp {^\*\s*fake:\s*(\S+)\s*(.*)$} $line -> word argument]} {
        lappend actions $word [string trim $argument]
    }
}

# A run whose reader has gone dies on its next write, as ngspice does, and
# its end is still logged, so the limit tests see when it stopped.
note start
if {[catch {
    puts "Circuit: [lindex [split $deck \n] 0]"
    foreach {word argument} $actions {
        switch -- $word {
            sleep { after [expr {int($argument * 1000)}] }
            say   { puts $argument }
            kill  { flush stdout; exec kill -9 [pid] }
        }
    }

    set measures {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.meas(?:ure)?\s+\w+\s+(\w+)} $line -> name]} {
            lappend measures [string tolower $name]
        }
    }
    if {[regexp -nocase -line {^\s*\.tran} $deck] && ![dict exists $actions no-autostop]} {
        puts "Note: Autostop after 2.0e-09 s, all measurement conditions are fulfilled."
    }
    foreach name $measures {
        if {[dict exists $actions drop] && [dict get $actions drop] eq $name} {
            continue
        }
        if {[dict exists $actions failed] && [dict get $actions failed] eq $name} {
            puts "$name = failed"
            continue
        }
        if {[regexp {^rise([0-9]+)$} $name -> count]} {
            puts "$name = [expr {$count * 1.5e-10}]"
            continue
        }
        puts "$name = 1.5e-10"
    }
    flush stdout
} message]} {
    note end
    puts stderr $message
    exit 1
}
note end
if {[dict exists $actions exit]} {
    exit [dict get $actions exit]
}
exit 0
