# ----------------------------------------------------------------------------
# mismatch.tcl        Monte Carlo of one ring with kit mismatch
# ----------------------------------------------------------------------------

namespace eval ::omrosense::mismatch {
    variable ring      base
    variable tox       1.00

    # threshold step of the sensitivity runs, mV
    variable shift_mv  10

    # largest gap between a sample's mean stage delay and its period, %
    variable agreement 0.1

    # mismatch parameters read from the kit, V um
    variable params {
        nmos sg13g2_lv_nmos_delvto_mm
        pmos sg13g2_lv_pmos_delvto_mm
    }
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# Values are read as decimal text, because expr takes 010 for octal and
# 0x10 for hexadecimal.
proc ::omrosense::mismatch::numbers {values what {minimum 1}} {
    set pattern {^[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    if {[catch {llength $values} count]} {
        error "$what: '$values' is not a list"
    }
    if {$count < $minimum} {
        error "$what: $count values, need at least $minimum"
    }
    set out {}
    foreach value $values {
        if {![regexp $pattern $value] || abs([scan $value %g]) == Inf} {
            error "$what: '$value' is not a number"
        }
        lappend out [scan $value %g]
    }
    return $out
}

proc ::omrosense::mismatch::mean {values} {
    set values [numbers $values mean]
    return [expr {[::tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# Sample standard deviation (n - 1) relative to the mean, in percent.
proc ::omrosense::mismatch::sigma_pct {values} {
    set values [numbers $values "standard deviation" 2]
    set average [mean $values]
    if {$average == 0} {
        error "standard deviation: the mean is zero"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1)) / abs($average) * 100.0}]
}

proc ::omrosense::mismatch::least {values} {
    return [::tcl::mathfunc::min {*}[numbers $values least]]
}

proc ::omrosense::mismatch::greatest {values} {
    return [::tcl::mathfunc::max {*}[numbers $values greatest]]
}

# ----------------------------------------------------------------------------
# Per-stage delays
# ----------------------------------------------------------------------------

# The window is the second to third rising crossing of n1, as in the ring
# deck.  Each stage input crosses once each way inside it, and the stage
# delay pairs that crossing with the first opposite crossing of the output
# after it.  Crossing counts are not trusted, because one node's count can
# run ahead of the others after the start-up defect.
proc ::omrosense::mismatch::stage_delays {crossings stages} {
    if {![::omrosense::measure::positive_integer $stages] || $stages < 3} {
        error "stage count '$stages' is not an integer of at least 3"
    }
    set stages [::omrosense::measure::whole_number $stages]

    # crossing lists
    for {set i 1} {$i <= $stages} {incr i} {
        foreach edge {rise fall} {
            if {[catch {dict get $crossings $i $edge} times]} {
                error "n$i has no ${edge} crossings"
            }
            set times [numbers $times "n$i $edge crossings"]
            dict set crossings $i $edge $times
            set last -Inf
            foreach time $times {
                if {$time <= $last} {
                    error "n$i $edge crossings are not in time order: $times"
                }
                set last $time
            }
        }
    }
    set rises [dict get $crossings 1 rise]
    if {[llength $rises] < 3} {
        error "n1 has [llength $rises] rising crossings, the window needs three"
    }
    lassign [lrange $rises 1 2] start end

    # pairing
    set delays {}
    for {set i 1} {$i <= $stages} {incr i} {
        set next [expr {$i % $stages + 1}]
        set sum 0.0
        foreach {edge opposite} {rise fall fall rise} {
            set input [inside [dict get $crossings $i $edge] $start $end "n$i $edge"]
            set output ""
            foreach time [dict get $crossings $next $opposite] {
                if {$time > $input} {
                    set output $time
                    break
                }
            }
            if {$output eq ""} {
                error "n$next has no $opposite crossing after the n$i $edge at $input ps"
            }
            set sum [expr {$sum + $output - $input}]
        }
        lappend delays [expr {$sum / 2.0}]
    }
    return $delays
}

# The one crossing inside the window.  A list that ends inside the window
# may be missing one, so it is refused.
proc ::omrosense::mismatch::inside {times start end label} {
    if {[lindex $times end] < $end} {
        error "$label crossings end at [lindex $times end] ps, inside the window $start to $end ps"
    }
    set found {}
    foreach time $times {
        if {$time >= $start && $time < $end} {
            lappend found $time
        }
    }
    if {[llength $found] != 1} {
        error "$label has [llength $found] crossings inside the window $start to $end ps, expected one"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------------
# Hand estimate
# ----------------------------------------------------------------------------

# Threshold sigma of each driver in mV, from the kit's delvto_mm (V um)
# over the root of the gate area in um^2.
proc ::omrosense::mismatch::kit_sigmas {root ring sizes} {
    variable params
    set path [file join [::omrosense::kit::models_dir $root] sg13g2_moslv_mismatch.lib]
    set text [::omrosense::kit::read_text $path]

    lassign [::omrosense::rings::widths $ring $sizes] wn wp
    set width [dict create nmos $wn pmos $wp]
    set length [dict get $sizes l]
    set out [dict create]
    dict for {type name} $params {
        set found [regexp -all -inline -nocase -line "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] == 0} {
            error "$path: no $name"
        }
        if {[llength $found] > 2} {
            error "$path: $name is set more than once"
        }
        set value [lindex $found 1]
        if {![::omrosense::measure::positive_number $value]} {
            error "$path: $name = $value is not a positive number"
        }
        dict set out ${type}_mm [expr {double($value)}]
        dict set out $type [expr {$value * 1000.0 / sqrt([dict get $width $type] * $length)}]
    }
    return $out
}

# Relative change of the stage delay per mV of threshold, in %/mV.
proc ::omrosense::mismatch::sensitivity {low_ps high_ps nominal_ps shift_mv} {
    lassign [numbers [list $low_ps $high_ps $nominal_ps $shift_mv] sensitivity 4] \
        low_ps high_ps nominal_ps shift_mv
    if {$nominal_ps <= 0 || $shift_mv <= 0} {
        error "sensitivity: delay $nominal_ps ps and shift $shift_mv mV must be positive"
    }
    return [expr {($high_ps - $low_ps) / (2.0 * $shift_mv) / $nominal_ps * 100.0}]
}

# The rising and falling delays of a stage hang mostly on its driver pMOS
# and nMOS.  The sensitivities come from shifting every device of the ring,
# so the part due to the load devices and the neighbouring slopes is booked
# to the driver.  The load devices' own draws and every factuo, dw and dl
# draw are left out, so this covers the threshold part of the spread only.
proc ::omrosense::mismatch::hand_sigma_pct {sensitivity_n sigma_n sensitivity_p sigma_p} {
    lassign [numbers [list $sensitivity_n $sigma_n $sensitivity_p $sigma_p] "hand estimate" 4] \
        sensitivity_n sigma_n sensitivity_p sigma_p
    return [expr {hypot($sensitivity_n * $sigma_n, $sensitivity_p * $sigma_p)}]
}

# ----------------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------------

# Sample i runs with seed first_seed + i.  The mismatch-free ring and the
# threshold steps of the hand estimate run at the same time step as the
# samples, because all of them take the mismatch-free pilot.
proc ::omrosense::mismatch::run {root sizes stages samples first_seed} {
    variable ring
    variable tox
    variable shift_mv
    variable agreement

    if {![::omrosense::measure::positive_integer $samples] || $samples < 2} {
        error "sample count '$samples' is not an integer of at least 2"
    }
    if {![::omrosense::measure::positive_integer $first_seed]} {
        error "first seed '$first_seed' is not a positive integer"
    }
    set samples    [::omrosense::measure::whole_number $samples]
    set first_seed [::omrosense::measure::whole_number $first_seed]
    set last_seed  [expr {$first_seed + $samples - 1}]

    set started [clock milliseconds]
    set mark    [llength $::omrosense::pool::ledger]
    set supply  [lindex [::omrosense::kit::supplies $root] 1]
    set nominal [dict create ring $ring supply_mv $supply dvtn_mv 0 dvtp_mv 0 tox $tox stages $stages]

    # samples and the mismatch-free ring
    set points [list $nominal]
    for {set i 0} {$i < $samples} {incr i} {
        lappend points [dict replace $nominal seed [expr {$first_seed + $i}]]
    }
    set measured [::omrosense::rings::measure $root $points $sizes stages]

    set nominal_ps [::omrosense::measure::stage_delay_ps $stages [dict get [lindex $measured 0] frequency_hz]]
    set ring_ps  {}
    set delays   {}
    set seconds  {}
    foreach row [lrange $measured 1 end] {
        set period_ps [::omrosense::measure::stage_delay_ps $stages [dict get $row frequency_hz]]
        set own [stage_delays [dict get $row crossings] $stages]

        # The stage delays of one sample add up to its period, so a pairing
        # error shows here before it reaches the spread.
        set error_pct [expr {abs([mean $own] / $period_ps - 1.0) * 100.0}]
        if {$error_pct > $agreement} {
            error "seed [dict get $row seed]: stage delays average [format %.4f [mean $own]] ps\
                against [format %.4f $period_ps] ps from the period"
        }
        ::omrosense::rings::check_step [dict get $row step_ps] [least $own]

        lappend ring_ps $period_ps
        lappend delays {*}$own
        lappend seconds [dict get $row seconds]
    }

    # threshold steps of the whole ring
    set shifted {}
    set base [dict create dvtn_mv 0 dvtp_mv 0 tox $tox]
    foreach {dvtn dvtp} [list -$shift_mv 0 $shift_mv 0 0 -$shift_mv 0 $shift_mv] {
        lappend shifted [dict replace $nominal dvtn_mv $dvtn dvtp_mv $dvtp pilot_at $base]
    }
    set steps [lmap row [::omrosense::rings::measure $root $shifted $sizes] {
        ::omrosense::measure::stage_delay_ps $stages [dict get $row frequency_hz]
    }]
    lassign $steps n_low n_high p_low p_high
    set sensitivity_n [sensitivity $n_low $n_high $nominal_ps $shift_mv]
    set sensitivity_p [sensitivity $p_low $p_high $nominal_ps $shift_mv]
    set sigmas [kit_sigmas $root $ring $sizes]
    set hand [hand_sigma_pct $sensitivity_n [dict get $sigmas nmos] $sensitivity_p [dict get $sigmas pmos]]

    set hashes [lsort -unique [lrange $::omrosense::pool::ledger $mark end]]

    set stage_sigma [sigma_pct $delays]
    set ring_sigma  [sigma_pct $ring_ps]
    return [dict create \
        ring                $ring \
        supply_mv           $supply \
        samples             $samples \
        stages              $stages \
        seeds               [list $first_seed $last_seed] \
        step_ps             [dict get [lindex $measured 0] step_ps] \
        ring_ps             $ring_ps \
        stage_ps            $delays \
        nominal_ps          $nominal_ps \
        ring_mean_ps        [mean $ring_ps] \
        ring_sigma_pct      $ring_sigma \
        stage_mean_ps       [mean $delays] \
        stage_least_ps      [least $delays] \
        stage_greatest_ps   [greatest $delays] \
        stage_sigma_pct     $stage_sigma \
        sigma_ratio         [expr {$ring_sigma * sqrt($stages) / $stage_sigma}] \
        effective_sigma_pct [expr {$ring_sigma * sqrt($stages)}] \
        shift_mv            $shift_mv \
        shifted_ps          $steps \
        sensitivity_n       $sensitivity_n \
        sensitivity_p       $sensitivity_p \
        sigma_vtn_mv        [dict get $sigmas nmos] \
        sigma_vtp_mv        [dict get $sigmas pmos] \
        hand_sigma_pct      $hand \
        hand_ratio          [expr {$hand / $stage_sigma}] \
        mean_run_seconds    [mean $seconds] \
        decks               [llength $hashes] \
        wall_seconds        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Figures of a run as name and value pairs.
proc ::omrosense::mismatch::figures {result} {
    set out {}
    foreach {name key format} {
        mismatch_samples        samples             %d
        mismatch_stages         stages              %d
        mismatch_step_ps        step_ps             %.2f
        nominal_stage_ps        nominal_ps          %.3f
        ring_mean_ps            ring_mean_ps        %.3f
        ring_sigma_pct          ring_sigma_pct      %.4f
        stage_mean_ps           stage_mean_ps       %.3f
        stage_least_ps          stage_least_ps      %.3f
        stage_greatest_ps       stage_greatest_ps   %.3f
        stage_sigma_pct         stage_sigma_pct     %.3f
        sigma_ratio             sigma_ratio         %.3f
        effective_sigma_pct     effective_sigma_pct %.3f
        sensitivity_vtn_pct_mv  sensitivity_n       %.4f
        sensitivity_vtp_pct_mv  sensitivity_p       %.4f
        sigma_vtn_mv            sigma_vtn_mv        %.2f
        sigma_vtp_mv            sigma_vtp_mv        %.2f
        hand_sigma_pct          hand_sigma_pct      %.3f
        hand_ratio              hand_ratio          %.3f
        mismatch_run_seconds    mean_run_seconds    %.3f
        mismatch_decks          decks               %d
        mismatch_wall_seconds   wall_seconds        %.0f
    } {
        lappend out $name [format $format [dict get $result $key]]
    }
    lappend out mismatch_seeds [join [dict get $result seeds] -]
    return $out
}
