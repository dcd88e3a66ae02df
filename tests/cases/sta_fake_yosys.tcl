#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sta_fake_yosys.tcl        Stand-in Yosys for the mapping failures
# ----------------------------------------------------------------------------

# Called as MODE -q -l LOG -c SCRIPT, with the netlist path in
# OMROSENSE_NETLIST.  Every mode but "clean" damages one part of a run.

lassign $argv mode quiet option log
set netlist $::env(OMROSENSE_NETLIST)

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set statistics "5. Printing statistics.\n\n=== rca8 ===\n\n        2 cells\n        1   sg13g2_inv_1\n        1   sg13g2_nand2_1\n"
set design "module rca8(a, b, s);\n  sg13g2_inv_1 _1_ (\n    .A(a),\n    .Y(n)\n  );\n  sg13g2_nand2_1 _2_ (\n    .A(n),\n    .B(b),\n    .Y(s)\n  );\nendmodule\n"

switch -- $mode {
    clean {
        write $log $statistics
        write $netlist $design
    }
    status {
        write $log "ERROR: Can't open input file `rca8.v' for reading\n"
        exit 3
    }
    error_line {
        write $log "${statistics}ERROR: ABC: execution of command failed\n"
        write $netlist $design
    }
    no_netlist {
        write $log $statistics
    }
    no_count {
        write $log "5. Executing Verilog backend.\n"
        write $netlist $design
    }
    miscount {
        write $log [string map {"2 cells" "3 cells"} $statistics]
        write $netlist $design
    }
    no_log {
        write $netlist $design
    }
}
exit 0
