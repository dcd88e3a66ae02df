# ----------------------------------------------------------------------------
# calibrate.test  Threshold and oxide knob calibration
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Oxide capacitance of a 10/10 um gate, eps_ox / tox x W x L, with the
# kit's toxo of each type and a relative permittivity of 3.9
set epsilon_ox [expr {3.9 * 8.8541878128e-12}]
set cox [dict create \
    nmos [expr {$epsilon_ox / 2.2404e-9 * 10e-6 * 10e-6}] \
    pmos [expr {$epsilon_ox / 1.9704e-9 * 10e-6 * 10e-6}]]

# Strong inversion puts the inversion layer in series with the oxide, so
# the gate capacitance lies below Cox, and a factor of 2 either way shows
proc within_cox {capacitance cox} {
    return [expr {$capacitance < $cox && $capacitance > $cox / 2.0}]
}

# Measured values of a calibration with ideal knobs, changed by the caller
proc thresholds {args} {
    set values [dict create \
        nmos {-200 0.2531840 0 0.4531840 200 0.6531840} \
        pmos {-200 0.2506940 0 0.4506940 200 0.6506940}]
    foreach {path value} $args {
        dict set values {*}$path $value
    }
    return $values
}

proc capacitances {args} {
    set values [dict create \
        nmos {1.00 1.260131e-12 1.05 1.207861e-12} \
        pmos {1.00 1.222912e-12 1.05 1.182925e-12}]
    foreach {path value} $args {
        dict set values {*}$path $value
    }
    return $values
}

proc rounded {value {digits 6}} {
    return [format %.${digits}f $value]
}

# ----------------------------------------------------------------------------
# Worst error
# ----------------------------------------------------------------------------

test calibrate-worst-1 {worst error, greater one last} -body {
    ::omrosense::calibrate::worst {0.4 1.7}
} -result 1.7

test calibrate-worst-2 {worst error, greater one first} -body {
    ::omrosense::calibrate::worst {1.7 0.4}
} -result 1.7

test calibrate-worst-3 {worst error among four, greatest in the middle} -body {
    ::omrosense::calibrate::worst {0.2 0.9 2.05 0.3}
} -result 2.05

test calibrate-worst-4 {no errors to pick from} -body {
    ::omrosense::calibrate::worst {}
} -returnCodes error -result "no values to pick the worst from"

test calibrate-worst-5 {garbled error refused} -body {
    ::omrosense::calibrate::worst {0.4 failed}
} -returnCodes error -result "error 'failed' is not a number"

# ----------------------------------------------------------------------------
# Shift error
# ----------------------------------------------------------------------------

test calibrate-shift-1 {measured shift from two thresholds} -body {
    rounded [::omrosense::calibrate::shift_mv 0.6531840 0.4531839] 4
} -result 200.0001

test calibrate-shift-2 {shift error of a shortfall} -body {
    rounded [::omrosense::calibrate::shift_error_mv -197.5 -200] 4
} -result 2.5000

test calibrate-shift-3 {shift error of an overshoot} -body {
    rounded [::omrosense::calibrate::shift_error_mv 200.9 200] 4
} -result 0.9000

test calibrate-shift-4 {non-numeric shift refused} -body {
    ::omrosense::calibrate::shift_error_mv 0x10 200
} -returnCodes error -result "measured shift '0x10' is not a number"

test calibrate-shift-5 {NaN threshold refused} -body {
    ::omrosense::calibrate::shift_mv nan 0.45
} -returnCodes error -result "threshold 'nan' is not a number"

# ----------------------------------------------------------------------------
# Capacitance exponent
# ----------------------------------------------------------------------------

test calibrate-exponent-1 {capacitance ratio 1/1.05^0.8 gives 0.8} -body {
    set thick [expr {1.5e-12 / pow(1.05, 0.8)}]
    rounded [::omrosense::calibrate::exponent 1.5e-12 $thick 1.05] 9
} -result 0.800000000

test calibrate-exponent-2 {an inverted knob gives a negative exponent} -body {
    set thick [expr {1.5e-12 * pow(1.05, 0.8)}]
    rounded [::omrosense::calibrate::exponent 1.5e-12 $thick 1.05] 9
} -result -0.800000000

test calibrate-exponent-3 {a knob applied twice doubles the exponent} -body {
    set thick [expr {1.5e-12 / pow(1.05 * 1.05, 0.8)}]
    rounded [::omrosense::calibrate::exponent 1.5e-12 $thick 1.05] 9
} -result 1.600000000

test calibrate-exponent-4 {zero capacitance refused} -body {
    ::omrosense::calibrate::exponent 1.5e-12 0 1.05
} -returnCodes error -result "capacitances 1.5e-12 F and 0 F must be positive"

test calibrate-exponent-5 {garbled capacitance refused} -body {
    ::omrosense::calibrate::exponent 1.5e-12 {} 1.05
} -returnCodes error -result "capacitance at Tox 1.05 '' is not a number"

# ----------------------------------------------------------------------------
# Measured values
# ----------------------------------------------------------------------------

test calibrate-measure-1 {measure read from a pool result} -body {
    ::omrosense::calibrate::measure {vth 4.531839e-01 seconds 0.19} vth "vth nmos 0 mV"
} -result 0.4531839

test calibrate-measure-2 {missing measure fails} -body {
    ::omrosense::calibrate::measure {seconds 0.19} vth "vth nmos 0 mV"
} -returnCodes error -result "vth nmos 0 mV: measure vth missing"

test calibrate-measure-3 {failed measure fails} -body {
    ::omrosense::calibrate::measure {cgate failed seconds 0.1} cgate "cgate pmos Tox 1.05"
} -returnCodes error -result "cgate pmos Tox 1.05: measure cgate 'failed' is not a number"

test calibrate-measure-4 {infinite measure fails} -body {
    ::omrosense::calibrate::measure {cgate 1e999} cgate "cgate nmos Tox 1.00"
} -returnCodes error -result "cgate nmos Tox 1.00: measure cgate '1e999' is not a finite number"

test calibrate-summary-1 {missing threshold fails} -body {
    set values [thresholds]
    dict unset values pmos 200
    ::omrosense::calibrate::summarize $values [capacitances]
} -returnCodes error -result "no pmos threshold at 200 mV"

test calibrate-summary-2 {missing capacitance fails} -body {
    set values [capacitances]
    dict unset values nmos 1.05
    ::omrosense::calibrate::summarize [thresholds] $values
} -returnCodes error -result "no nmos capacitance at Tox 1.05"

test calibrate-summary-3 {garbled threshold fails} -body {
    ::omrosense::calibrate::summarize [thresholds {nmos -200} 0.25V] [capacitances]
} -returnCodes error -result "nmos threshold at -200 mV '0.25V' is not a number"

# ----------------------------------------------------------------------------
# Summary and report
# ----------------------------------------------------------------------------

test calibrate-summary-4 {shift error just past 2 mV is reported as such} -body {
    set result [::omrosense::calibrate::summarize [thresholds {nmos 200} 0.6551850] [capacitances]]
    list [rounded [dict get $result shift_error_mv nmos 200] 4] \
        [lindex [split [::omrosense::calibrate::report $result] \n] 0]
} -result {2.0010 {vth_shift_error_mv = 2.001}}

test calibrate-summary-5 {worst shift error found on pmos} -body {
    set values [thresholds {nmos -200} 0.2521840 {pmos -200} 0.2491940]
    rounded [dict get [::omrosense::calibrate::summarize $values [capacitances]] vth_shift_error_mv] 4
} -result 1.5000

test calibrate-summary-6 {worst shift error found on nmos} -body {
    set values [thresholds {nmos -200} 0.2516840 {pmos -200} 0.2496940]
    rounded [dict get [::omrosense::calibrate::summarize $values [capacitances]] vth_shift_error_mv] 4
} -result 1.5000

test calibrate-summary-7 {shift error follows a moved nominal threshold} -body {
    set result [::omrosense::calibrate::summarize [thresholds {pmos 0} 0.4526950] [capacitances]]
    list [rounded [dict get $result shift_mv pmos -200] 4] \
        [rounded [dict get $result shift_mv pmos 200] 4] \
        [rounded [dict get $result vth_shift_error_mv] 4]
} -result {-202.0010 197.9990 2.0010}

test calibrate-report-1 {report lines and their order} -body {
    set values [thresholds {nmos 200} 0.6541840 {pmos -200} 0.2491940]
    ::omrosense::calibrate::report [::omrosense::calibrate::summarize $values [capacitances]]
} -result [join {
    {vth_shift_error_mv = 1.500}
    {tox_cap_exponent = 0.8683}
    {tox_cap_exponent = 0.6814}
    {tox_cap_exponent_nmos = 0.8683}
    {tox_cap_exponent_pmos = 0.6814}
    {vth_shift_nmos_m200_mv = -200.000}
    {vth_shift_nmos_p200_mv = 201.000}
    {vth_shift_pmos_m200_mv = -201.500}
    {vth_shift_pmos_p200_mv = 200.000}
} \n]

# ----------------------------------------------------------------------------
# Oxide capacitance bound
# ----------------------------------------------------------------------------

test calibrate-cox-1 {oxide capacitance of the 10/10 um gates} -body {
    list [rounded [expr {[dict get $cox nmos] * 1e12}] 4] [rounded [expr {[dict get $cox pmos] * 1e12}] 4]
} -result {1.5413 1.7525}

test calibrate-cox-2 {bound: just below Cox holds} -body {
    within_cox 1.5412e-12 1.5413e-12
} -result 1

test calibrate-cox-3 {bound: at and just above Cox fails} -body {
    list [within_cox 1.5413e-12 1.5413e-12] [within_cox 1.5414e-12 1.5413e-12]
} -result {0 0}

test calibrate-cox-4 {bound: just above Cox / 2 holds, just below fails} -body {
    list [within_cox 0.77066e-12 1.5413e-12] [within_cox 0.77064e-12 1.5413e-12]
} -result {1 0}

# ----------------------------------------------------------------------------
# Benches through the pool
# ----------------------------------------------------------------------------

test calibrate-decks-1 {ten decks, each type shifted alone} -constraints ngspice -body {
    set lines {}
    foreach bench [::omrosense::calibrate::benches [::omrosense::kit::root]] {
        set deck [dict get $bench deck]
        regexp -line {^\* .*$} $deck title
        lappend lines [list [dict get $bench label] \
            [regexp -all -line {^\.param sg13g2_lv_[np]mos_vfbo\s+= 1\.000000$} $deck] \
            [regexp -all -line {^\.param sg13g2_lv_[np]mos_toxo\s+= 1\.050000$} $deck] \
            [regexp -line {^\.options num_threads=1$} $deck] \
            [regexp -line {^\.temp 25$} $deck] $title]
    }
    join $lines \n
} -result [join {
    {{vth nmos -200 mV} 1 0 1 1 {* threshold nmos, dVtn -200 mV, dVtp 0 mV, Tox 1.00}}
    {{vth nmos 0 mV} 2 0 1 1 {* threshold nmos, dVtn 0 mV, dVtp 0 mV, Tox 1.00}}
    {{vth nmos 200 mV} 1 0 1 1 {* threshold nmos, dVtn 200 mV, dVtp 0 mV, Tox 1.00}}
    {{vth pmos -200 mV} 1 0 1 1 {* threshold pmos, dVtn 0 mV, dVtp -200 mV, Tox 1.00}}
    {{vth pmos 0 mV} 2 0 1 1 {* threshold pmos, dVtn 0 mV, dVtp 0 mV, Tox 1.00}}
    {{vth pmos 200 mV} 1 0 1 1 {* threshold pmos, dVtn 0 mV, dVtp 200 mV, Tox 1.00}}
    {{cgate nmos Tox 1.00} 2 0 1 1 {* gate capacitance nmos, dVtn 0 mV, dVtp 0 mV, Tox 1.00}}
    {{cgate nmos Tox 1.05} 2 2 1 1 {* gate capacitance nmos, dVtn 0 mV, dVtp 0 mV, Tox 1.05}}
    {{cgate pmos Tox 1.00} 2 0 1 1 {* gate capacitance pmos, dVtn 0 mV, dVtp 0 mV, Tox 1.00}}
    {{cgate pmos Tox 1.05} 2 2 1 1 {* gate capacitance pmos, dVtn 0 mV, dVtp 0 mV, Tox 1.05}}
} \n]

test calibrate-run-1 {nominal thresholds and gate capacitance from ngspice} -constraints ngspice -body {
    set result [::omrosense::calibrate::run]
    set nmos [dict get $result threshold_v nmos 0]
    set pmos [dict get $result threshold_v pmos 0]
    set lines {}
    lappend lines "nmos threshold in 0.2 to 0.7 V: [expr {$nmos > 0.2 && $nmos < 0.7}]"
    lappend lines "pmos threshold in 0.2 to 0.8 V: [expr {$pmos > 0.2 && $pmos < 0.8}]"
    foreach type {nmos pmos} {
        foreach tox {1.00 1.05} {
            set capacitance [dict get $result capacitance_f $type $tox]
            set bound [expr {[dict get $cox $type] / $tox}]
            lappend lines "$type Tox $tox within Cox: [within_cox $capacitance $bound]"
        }
    }
    lappend lines "runs: [llength [dict get $result seconds vth]] vth, [llength [dict get $result seconds cgate]] cgate"
    join $lines \n
} -result [join {
    {nmos threshold in 0.2 to 0.7 V: 1}
    {pmos threshold in 0.2 to 0.8 V: 1}
    {nmos Tox 1.00 within Cox: 1}
    {nmos Tox 1.05 within Cox: 1}
    {pmos Tox 1.00 within Cox: 1}
    {pmos Tox 1.05 within Cox: 1}
    {runs: 6 vth, 4 cgate}
} \n]

cleanupTests
