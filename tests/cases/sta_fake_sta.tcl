#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sta_fake_sta.tcl        Stand-in OpenSTA for the timing failures
# ----------------------------------------------------------------------------

# Called as MODE -no_splash -exit SCRIPT.  The made-up report stands in
# for the timing, and each mode adds one fault to the run.

set mode [lindex $argv 0]
set here [file dirname [file normalize [info script]]]
set channel [open [file join $here sta_made_up_report.txt] r]
set report [read $channel]
close $channel

switch -- $mode {
    clean {
        puts -nonewline $report
    }
    warning {
        puts "Warning: rca8_mapped.v line 12, module sg13g2_nand2_1 not found, creating black box."
        puts -nonewline $report
    }
    error_exit {
        puts "Error: sta.tcl, 14 no paths found."
        exit 1
    }
    silent_exit {
        puts -nonewline $report
        exit 2
    }
    warning_on_stderr {
        puts stderr "Warning 1140: sg13g2_stdcell_typ_1p20V_25C.lib line 80, library already exists."
        puts -nonewline $report
    }
}
exit 0
