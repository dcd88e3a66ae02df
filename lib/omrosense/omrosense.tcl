# ----------------------------------------------------------------------------
# omrosense.tcl        Package loader
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::omrosense {
    variable libdir [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $libdir]]
}

foreach part {kit deck pool measure calibrate rings mismatch sizing points study grid unseen fit model search extract choice histograms netlist sta adder supply report} {
    source [file join $::omrosense::libdir $part.tcl]
}
unset part

package provide omrosense 0.1
