# ----------------------------------------------------------------------------
# calibrate.tcl  Threshold and oxide knob calibration benches
# ----------------------------------------------------------------------------

namespace eval ::omrosense::calibrate {
    variable polarity  {nmos 1 pmos -1}
    variable shifts_mv {-200 0 200}
    variable toxes     {1.00 1.05}
}

# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

proc ::omrosense::calibrate::measure {result name label} {
    if {![dict exists $result $name]} {
        error "$label: measure $name missing"
    }
    return [::omrosense::measure::number [dict get $result $name] "$label: measure $name"]
}

proc ::omrosense::calibrate::shift_mv {threshold_v nominal_v} {
    set threshold [::omrosense::measure::number $threshold_v "threshold"]
    set nominal   [::omrosense::measure::number $nominal_v "nominal threshold"]
    return [expr {($threshold - $nominal) * 1000.0}]
}

proc ::omrosense::calibrate::shift_error_mv {measured_mv requested_mv} {
    set measured  [::omrosense::measure::number $measured_mv "measured shift"]
    set requested [::omrosense::measure::number $requested_mv "requested shift"]
    return [expr {abs($measured - $requested)}]
}

# The greatest of the values.
proc ::omrosense::calibrate::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick the worst from"
    }
    set result -Inf
    foreach text $values {
        set value [::omrosense::measure::number $text "error"]
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# Power of the oxide ratio that the capacitance follows, C ~ Tox^-exponent.
proc ::omrosense::calibrate::exponent {nominal_f thick_f ratio} {
    set nominal [::omrosense::measure::number $nominal_f "capacitance at Tox 1.00"]
    set thick   [::omrosense::measure::number $thick_f "capacitance at Tox $ratio"]
    set ratio   [::omrosense::measure::number $ratio "Tox ratio"]
    if {$nominal <= 0 || $thick <= 0} {
        error "capacitances $nominal_f F and $thick_f F must be positive"
    }
    if {$ratio <= 0 || $ratio == 1} {
        error "Tox ratio $ratio gives no exponent"
    }
    return [expr {-log($thick / $nominal) / log($ratio)}]
}

# ----------------------------------------------------------------------------
# Figures from measured values
# ----------------------------------------------------------------------------

# Thresholds in V keyed by type and requested shift in mV, capacitances
# in F keyed by type and Tox.  Returns the calibration result.
proc ::omrosense::calibrate::summarize {thresholds capacitances} {
    variable polarity
    variable shifts_mv
    variable toxes

    set result [dict create]
    set errors {}
    foreach type [dict keys $polarity] {
        foreach shift $shifts_mv {
            if {![dict exists $thresholds $type $shift]} {
                error "no $type threshold at $shift mV"
            }
            dict set result threshold_v $type $shift \
                [::omrosense::measure::number [dict get $thresholds $type $shift] "$type threshold at $shift mV"]
        }
        set nominal [dict get $result threshold_v $type 0]
        foreach shift $shifts_mv {
            if {$shift == 0} {
                continue
            }
            set measured [shift_mv [dict get $result threshold_v $type $shift] $nominal]
            set error [shift_error_mv $measured $shift]
            dict set result shift_mv $type $shift $measured
            dict set result shift_error_mv $type $shift $error
            lappend errors $error
        }

        foreach tox $toxes {
            if {![dict exists $capacitances $type $tox]} {
                error "no $type capacitance at Tox $tox"
            }
            dict set result capacitance_f $type $tox \
                [::omrosense::measure::number [dict get $capacitances $type $tox] "$type capacitance at Tox $tox"]
        }
        lassign $toxes nominal_tox thick_tox
        dict set result tox_cap_exponent $type [exponent \
            [dict get $result capacitance_f $type $nominal_tox] \
            [dict get $result capacitance_f $type $thick_tox] \
            [expr {$thick_tox / $nominal_tox}]]
    }
    dict set result vth_shift_error_mv [worst $errors]
    return $result
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc ::omrosense::calibrate::deck {root kind type dvtn_mv dvtp_mv tox} {
    variable polarity
    set values [dict create \
        PROCESS  [::omrosense::deck::process_block $root $dvtn_mv $dvtp_mv $tox] \
        TYPE     $type \
        POLARITY [dict get $polarity $type] \
        DVTN     $dvtn_mv \
        DVTP     $dvtp_mv \
        TOX      $tox]
    set text [::omrosense::deck::fill [::omrosense::deck::template $kind] $values]
    return [::omrosense::deck::finish $root $text]
}

# Six threshold benches, one type shifted and the other at 0, then four
# capacitance benches at the two oxide ratios.
proc ::omrosense::calibrate::benches {root} {
    variable polarity
    variable shifts_mv
    variable toxes

    set out {}
    foreach type [dict keys $polarity] {
        foreach shift $shifts_mv {
            set dvtn [expr {$type eq "nmos" ? $shift : 0}]
            set dvtp [expr {$type eq "pmos" ? $shift : 0}]
            lappend out [dict create kind vth type $type key $shift root $root \
                label "vth $type $shift mV" \
                deck  [deck $root vth $type $dvtn $dvtp 1.00]]
        }
    }
    foreach type [dict keys $polarity] {
        foreach tox $toxes {
            lappend out [dict create kind cgate type $type key $tox root $root \
                label "cgate $type Tox $tox" \
                deck  [deck $root cgate $type 0 0 $tox]]
        }
    }
    return $out
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Runs all ten benches in one pool call.  The result also holds the run
# time of every bench, by kind.
proc ::omrosense::calibrate::run {{root ""}} {
    if {$root eq ""} {
        set root [::omrosense::kit::root]
    }
    set benches [benches $root]
    set jobs {}
    foreach bench $benches {
        lappend jobs [dict filter $bench key deck label root]
    }
    set results [::omrosense::pool::run $jobs]

    set thresholds   [dict create]
    set capacitances [dict create]
    set seconds      [dict create vth {} cgate {}]
    foreach bench $benches result $results {
        dict with bench {}
        switch -- $kind {
            vth   { dict set thresholds $type $key [measure $result vth $label] }
            cgate { dict set capacitances $type $key [measure $result cgate $label] }
        }
        dict lappend seconds $kind [measure $result seconds $label]
    }

    set summary [summarize $thresholds $capacitances]
    dict set summary seconds $seconds
    return $summary
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# The sign-off tool judges every value printed under one name, so the
# exponent is printed once a type under the judged name, and both types
# are held to both bounds.
proc ::omrosense::calibrate::report {result} {
    variable polarity
    set lines {}
    lappend lines [format "vth_shift_error_mv = %.3f" [dict get $result vth_shift_error_mv]]
    foreach type [dict keys $polarity] {
        lappend lines [format "tox_cap_exponent = %.4f" [dict get $result tox_cap_exponent $type]]
    }
    foreach type [dict keys $polarity] {
        lappend lines [format "tox_cap_exponent_%s = %.4f" $type [dict get $result tox_cap_exponent $type]]
    }
    foreach type [dict keys $polarity] {
        dict for {shift value} [dict get $result shift_mv $type] {
            set tag [expr {$shift < 0 ? "m[expr {-$shift}]" : "p$shift"}]
            lappend lines [format "vth_shift_%s_%s_mv = %.3f" $type $tag $value]
        }
    }
    return [join $lines \n]
}
