# ----------------------------------------------------------------------------
# rings.test        Rings bench arithmetic and time step rule
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

# ----------------------------------------------------------------------------
# Worst error
# ----------------------------------------------------------------------------

test rings-worst-1 {worst error, larger one last} -body {
    format %.4f [::omrosense::rings::worst_error_pct {100.05 100.0 99.0 100.0}]
} -result 1.0000

test rings-worst-2 {worst error, larger one first} -body {
    format %.4f [::omrosense::rings::worst_error_pct {99.0 100.0 100.05 100.0}]
} -result 1.0000

test rings-worst-3 {an error of 2x reads 100 %} -body {
    format %.1f [::omrosense::rings::worst_error_pct {200.0 100.0}]
} -result 100.0

test rings-worst-4 {a garbled value is refused} -body {
    ::omrosense::rings::worst_error_pct {98.x 100.0}
} -returnCodes error -result {cannot compare '98.x' with '100.0'}

test rings-worst-5 {nothing to compare is refused} -body {
    ::omrosense::rings::worst_error_pct {}
} -returnCodes error -result {no pairs to compare}

# ----------------------------------------------------------------------------
# Time step
# ----------------------------------------------------------------------------

# Hand value: 100 ps / 44 = 2.2727 ps, rounded down to 2.27 ps.
test rings-step-1 {main step from the pilot delay} -body {
    ::omrosense::rings::main_step_ps 100.0
} -result 2.27

test rings-step-2 {a step of exactly T/40 passes} -body {
    ::omrosense::rings::check_step 2.5 100.0
} -result {}

test rings-step-3 {a step just past T/40 fails} -body {
    ::omrosense::rings::check_step 2.501 100.0
} -returnCodes error -result {time step 2.501 ps exceeds T/40 of the measured 100.0 ps}

test rings-step-4 {a pilot delay that is not positive is refused} -body {
    ::omrosense::rings::main_step_ps 0
} -returnCodes error -result {expected stage delay '0' ps is not positive}

# ----------------------------------------------------------------------------
# One real ring
# ----------------------------------------------------------------------------

# The sizing study measured 392.9 ps here, so a factor of 2 either way
# falls outside the range.
test rings-run-1 {base ring at nominal: period formula against the direct delay} -constraints ngspice -body {
    set point [dict create ring base supply_mv 1200 dvtn_mv 0 dvtp_mv 0 tox 1.00 stages 9]
    set result [lindex [::omrosense::rings::measure $::shipped_root [list $point]] 0]
    set formula [::omrosense::measure::stage_delay_ps 9 [dict get $result frequency_hz]]
    list [expr {abs($formula / [dict get $result direct_ps] - 1) < 1e-3}] \
        [expr {[dict get $result step_ps] * 40 <= [dict get $result direct_ps]}] \
        [expr {[dict get $result direct_ps] > 200 && [dict get $result direct_ps] < 800}]
} -result {1 1 1}

cleanupTests
