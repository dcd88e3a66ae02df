# ----------------------------------------------------------------------------
# sizing.test        Sizing screen arithmetic, ranking and failures
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::supplies {1080 1200 1320}

# Delays of one base from a made-up linear model.  Each ring and supply has
# its own coefficients in %/mV of ΔVtn, %/mV of ΔVtp and % of T for 1 % of
# Tox, and its own centre delay.
proc linear_delays {coefficients} {
    set steps [dict create vtn 25.0 vtp 25.0 tox 2.5]
    set delays [dict create]
    foreach ring {base pwide nwide} {
        foreach supply $::supplies {
            lassign [dict get $coefficients $ring $supply] centre a b c
            set slopes [dict create vtn $a vtp $b tox $c]
            dict set delays $ring $supply centre $centre
            foreach variable {vtn vtp tox} {
                set change [expr {[dict get $slopes $variable] / 100.0 * [dict get $steps $variable]}]
                dict set delays $ring $supply $variable+ [expr {$centre * (1 + $change)}]
                dict set delays $ring $supply $variable- [expr {$centre * (1 - $change)}]
            }
        }
    }
    return $delays
}

proc rounded {values {digits 6}} {
    return [lmap value $values {format %.${digits}f $value}]
}

# base ring on ΔVtn only, pwide on ΔVtp, nwide on Tox
set ::separable [dict create]
foreach supply $::supplies centre {120.0 100.0 80.0} {
    dict set ::separable base  $supply [list $centre 0.2 0.0 0.0]
    dict set ::separable pwide $supply [list [expr {$centre * 1.2}] 0.0 0.1 0.0]
    dict set ::separable nwide $supply [list [expr {$centre * 0.8}] 0.0 0.0 0.5]
}

# ----------------------------------------------------------------------------
# Candidates and points
# ----------------------------------------------------------------------------

test sizing-candidates-1 {thirty candidates in the order width, m, k} -body {
    set candidates [::omrosense::sizing::candidates]
    list [llength $candidates] [dict get [lindex $candidates 0] name] \
        [dict get [lindex $candidates 7] name] [dict get [lindex $candidates end] name] \
        [dict get [lindex $candidates end] wp]
} -result {30 wn0.30-m4-k1 wn0.30-m10-k4 wn0.50-m30-k20 1.00}

test sizing-points-1 {seven points a base, three bases, nine rings and supplies each} -body {
    set points [::omrosense::sizing::points $::supplies 9]
    set fast {}
    foreach point $points {
        if {[dict get $point base] eq "fast" && [dict get $point ring] eq "base" && [dict get $point supply_mv] == 1200} {
            lappend fast [list [dict get $point offset] [dict get $point dvtn_mv] [dict get $point dvtp_mv] [dict get $point tox]]
        }
    }
    list [llength $points] $fast
} -result {189 {{centre -200 -200 0.95} {vtn+ -175 -200 0.95} {vtp+ -200 -175 0.95} {tox+ -200 -200 0.975} {vtn- -225 -200 0.95} {vtp- -200 -225 0.95} {tox- -200 -200 0.925}}}

# ----------------------------------------------------------------------------
# Sensitivity against hand values
# ----------------------------------------------------------------------------

# Unequal coefficients in every row, one of them negative, so a swapped
# column, row or sign shows.
test sizing-sensitivity-1 {central differences recover a linear delay} -body {
    set coefficients [dict create]
    set row 0
    foreach ring {base pwide nwide} {
        foreach supply $::supplies {
            incr row
            dict set coefficients $ring $supply [list [expr {50.0 + 10 * $row}] \
                [expr {0.01 * $row}] [expr {-0.02 * $row}] [expr {0.3 + 0.05 * $row}]]
        }
    }
    set matrix [::omrosense::sizing::sensitivity [linear_delays $coefficients] $::supplies]
    list [rounded [lindex $matrix 0]] [rounded [lindex $matrix 4]] [rounded [lindex $matrix 8]]
} -result {{0.010000 -0.020000 0.350000} {0.050000 -0.100000 0.550000} {0.090000 -0.180000 0.750000}}

# Hand values: the base ring reads ΔVtn at 0.2 %/mV at three supplies, so
# its least-squares inverse holds 1/(3 x 0.2) three times, and 0.5 % of
# delay error is 0.5 x 5 = 2.5 mV.  Likewise 0.5 / 0.1 = 5 mV for ΔVtp and
# 0.5 / 0.5 = 1 % for Tox.
test sizing-error-1 {parameter error for 0.5 % of delay, separable rings} -body {
    set matrix [::omrosense::sizing::sensitivity [linear_delays $::separable] $::supplies]
    set errors [::omrosense::sizing::parameter_error $matrix 0.5]
    rounded [list [dict get $errors vtn] [dict get $errors vtp] [dict get $errors tox]]
} -result {2.500000 5.000000 1.000000}

# Hand values: the rows (1, 1, 0) and (1, -1, 0) invert to 0.5 x the same
# rows, so each threshold takes 0.5 x (0.5 + 0.5) = 0.5 mV; the row
# (0, 0, 2) gives 0.5 / 2 = 0.25 %.
test sizing-error-2 {parameter error with coupled thresholds} -body {
    set matrix {{1 1 0} {1 -1 0} {0 0 2} {0 0 0} {0 0 0} {0 0 0} {0 0 0} {0 0 0} {0 0 0}}
    set errors [::omrosense::sizing::parameter_error $matrix 0.5]
    rounded [list [dict get $errors vtn] [dict get $errors vtp] [dict get $errors tox]]
} -result {0.500000 0.500000 0.250000}

test sizing-error-3 {a matrix that cannot tell the thresholds apart is refused} -body {
    ::omrosense::sizing::parameter_error {{1 1 0} {2 2 0} {0 0 1}} 0.5
} -returnCodes error -match glob -result {sensitivity matrix is singular*}

test sizing-sensitivity-2 {a missing offset is refused} -body {
    set delays [linear_delays $::separable]
    dict unset delays pwide 1200 tox-
    ::omrosense::sizing::sensitivity $delays $::supplies
} -returnCodes error -result {no tox- delay for pwide at 1200 mV}

test sizing-sensitivity-3 {a garbled delay is refused} -body {
    set delays [linear_delays $::separable]
    dict set delays nwide 1080 vtn+ 12x.5
    ::omrosense::sizing::sensitivity $delays $::supplies
} -returnCodes error -result {nwide at 1080 mV, vtn+: delay '12x.5' ps is not positive}

test sizing-sensitivity-4 {a missing supply is refused} -body {
    ::omrosense::sizing::sensitivity [linear_delays $::separable] {1080 1200 1260}
} -returnCodes error -result {no delays for base at 1260 mV}

# ----------------------------------------------------------------------------
# Score and ranking
# ----------------------------------------------------------------------------

test sizing-score-1 {largest term first: ΔVtn} -body {
    ::omrosense::sizing::score {vtn 10.0 vtp 4.0 tox 0.6}
} -result 0.5

test sizing-score-2 {largest term second: ΔVtp} -body {
    ::omrosense::sizing::score {vtn 4.0 vtp 10.0 tox 0.6}
} -result 0.5

test sizing-score-3 {largest term last: Tox} -body {
    ::omrosense::sizing::score {vtn 4.0 vtp 4.0 tox 1.5}
} -result 0.5

test sizing-score-4 {at a limit the score is 1, just past it above 1} -body {
    list [::omrosense::sizing::score {vtn 20.0 vtp 0.0 tox 0.0}] \
        [expr {[::omrosense::sizing::score {vtn 0.0 vtp 20.001 tox 0.0}] > 1.0}]
} -result {1.0 1}

test sizing-score-5 {a missing or garbled error is refused} -body {
    list [catch {::omrosense::sizing::score {vtn 1.0 tox 0.1}} first] $first \
        [catch {::omrosense::sizing::score {vtn 1.0 vtp -2 tox 0.1}} second] $second
} -result {1 {no vtp error to score} 1 {vtp error '-2' is not a magnitude}}

test sizing-rank-1 {least score first, lower one listed last} -body {
    ::omrosense::sizing::rank {alpha 0.9 beta 0.4 gamma 0.6}
} -result {beta gamma alpha}

test sizing-rank-2 {least score first, lower one listed first} -body {
    ::omrosense::sizing::rank {beta 0.4 alpha 0.9 gamma 0.6}
} -result {beta gamma alpha}

test sizing-rank-3 {equal scores keep the candidate order} -body {
    list [::omrosense::sizing::rank {beta 0.5 alpha 0.5}] [::omrosense::sizing::rank {alpha 0.5 beta 0.5}]
} -result {{beta alpha} {alpha beta}}

test sizing-rank-4 {a candidate without a score is refused} -body {
    ::omrosense::sizing::rank {alpha 0.5 beta {}}
} -returnCodes error -result {candidate beta has no score}

# ----------------------------------------------------------------------------
# Silicon length
# ----------------------------------------------------------------------------

# Hand values: the base ring's three inverse entries of 1 / (3 x 0.2) turn
# a deviation of +1, -1 and 0 % at every supply into +5, -5 and 0 mV of
# ΔVtn, a sample deviation of 5 mV.  The other rings add nothing to ΔVtn.
# Likewise 3 / (3 x 0.1) gives 10 mV of ΔVtp and 3 / (3 x 0.5) 2 % of Tox.
test sizing-spread-1 {decoded spread of ring mismatch} -body {
    set matrix [::omrosense::sizing::sensitivity [linear_delays $::separable] $::supplies]
    set spread [::omrosense::sizing::decoded_spread $matrix $::supplies {{1 1 1} {-1 -1 -1} {0 0 0}}]
    rounded [list [dict get $spread vtn] [dict get $spread vtp] [dict get $spread tox]]
} -result {5.000000 10.000000 2.000000}

# Hand value: the base ring's entries are equal, so a sample of 2, 1 and
# 0 % decodes to (2 + 1 + 0) / 0.6 = 5 mV and its opposite to -5 mV, a
# sample deviation of 7.071 mV.
test sizing-spread-2 {deviations that differ between supplies} -body {
    set matrix [::omrosense::sizing::sensitivity [linear_delays $::separable] $::supplies]
    set spread [::omrosense::sizing::decoded_spread $matrix $::supplies {{2 1 0} {-2 -1 0}}]
    format %.3f [dict get $spread vtn]
} -result 7.071

test sizing-spread-3 {a short or garbled sample is refused} -body {
    set matrix [::omrosense::sizing::sensitivity [linear_delays $::separable] $::supplies]
    list [catch {::omrosense::sizing::decoded_spread $matrix $::supplies {{1 1 1} {1 1}}} first] $first \
        [catch {::omrosense::sizing::decoded_spread $matrix $::supplies {{1 1 1} {1 x 1}}} second] $second \
        [catch {::omrosense::sizing::decoded_spread $matrix $::supplies {{1 1 1}}} third] $third
} -result {1 {mismatch sample '1 1' does not hold one deviation a supply} 1 {mismatch deviation 'x' is not a number} 1 {1 mismatch samples give no spread}}

# The separable table with a base ring that also moves with ΔVtp (0.1 %/mV
# at 1080 mV, 0.2 %/mV above) and with Tox (0.4 % for 1 %).
proc base_moving_matrix {} {
    set delays [linear_delays $::separable]
    foreach supply $::supplies change {0.025 0.05 0.05} {
        set centre [dict get $delays base $supply centre]
        dict set delays base $supply vtp+ [expr {$centre * (1 + $change)}]
        dict set delays base $supply vtp- [expr {$centre * (1 - $change)}]
        dict set delays base $supply tox+ [expr {$centre * 1.01}]
        dict set delays base $supply tox- [expr {$centre * 0.99}]
    }
    return [::omrosense::sizing::sensitivity $delays $::supplies]
}

# Hand values: with sigmas of 1.0, 0.8 and 0.5 % the worst is at 1080 mV,
# 1.0 / 0.2 = 5 mV, 1.0 / 0.1 = 10 mV and 1.0 / 0.4 = 2.5 %.  With 0.5,
# 0.8 and 1.2 % it is at 1320 mV, 1.2 / 0.2 = 6 mV both ways and
# 1.2 / 0.4 = 3 %.
test sizing-equivalent-1 {ring spread as a parameter shift, worst supply either end} -body {
    set matrix [base_moving_matrix]
    set first [::omrosense::sizing::equivalent_spread $matrix $::supplies {1.0 0.8 0.5}]
    set second [::omrosense::sizing::equivalent_spread $matrix $::supplies {0.5 0.8 1.2}]
    list [rounded [dict values $first] 3] [rounded [dict values $second] 3]
} -result {{5.000 10.000 2.500} {6.000 6.000 3.000}}

test sizing-equivalent-2 {a garbled or missing sigma is refused} -body {
    set matrix [base_moving_matrix]
    list [catch {::omrosense::sizing::equivalent_spread $matrix $::supplies {1.0 0.8}} first] $first \
        [catch {::omrosense::sizing::equivalent_spread $matrix $::supplies {1.0 x 0.5}} second] $second
} -result {1 {ring sigmas '1.0 0.8' do not hold one value a supply} 1 {ring sigma 'x' at 1200 mV is not a magnitude}}

test sizing-equivalent-3 {a base ring that does not move with a parameter is refused} -body {
    set matrix [::omrosense::sizing::sensitivity [linear_delays $::separable] $::supplies]
    ::omrosense::sizing::equivalent_spread $matrix $::supplies {1.0 0.8 0.5}
} -returnCodes error -result {base ring at 1080 mV does not move with vtp}

# Hand values: 5 mV at 9 stages meets 5 mV at 9 stages exactly; 5.01 mV
# needs 9 x 1.004 = 9.04, so 10 and then the odd 11; 10 mV needs 36, so
# 37; 1 mV needs fewer than 3.
test sizing-stages-1 {silicon stages at a limit and just past it} -body {
    list [::omrosense::sizing::silicon_stages 5.0 9 5.0] \
        [::omrosense::sizing::silicon_stages 5.01 9 5.0] \
        [::omrosense::sizing::silicon_stages 10.0 9 5.0] \
        [::omrosense::sizing::silicon_stages 1.0 9 5.0]
} -result {9 11 37 3}

test sizing-stages-2 {a garbled spread is refused} -body {
    ::omrosense::sizing::silicon_stages 3.x 9 5.0
} -returnCodes error -result {spread '3.x' is not a positive number}

# ----------------------------------------------------------------------------
# Geometry and time step
# ----------------------------------------------------------------------------

# Hand value: 31 x 0.13 x ((0.3 + 0.6 + 3.6) + (0.3 + 6.0 + 3.6)
# + (3.0 + 0.6 + 3.6)) = 87.048 um^2.
test sizing-area-1 {gate area of the three rings at the provisional sizes} -body {
    format %.3f [::omrosense::sizing::gate_area {wn 0.30 wp 0.60 l 0.13 m 10 k 4} 31]
} -result 87.048

# Hand value at the light load: 27 ps / 44 = 0.6136 ps, rounded down to
# 0.61 ps; 0.61 x 40 = 24.4 ps is the least delay that step may measure.
test sizing-step-1 {time step rule at a 27 ps stage delay} -body {
    set step [::omrosense::rings::main_step_ps 27.0]
    list $step [catch {::omrosense::rings::check_step $step 24.4}] \
        [catch {::omrosense::rings::check_step $step 24.39}]
} -result {0.61 0 1}

# ----------------------------------------------------------------------------
# Screen
# ----------------------------------------------------------------------------

# A stand-in for the rings bench: linear delays from the separable table,
# and a failed run for one named candidate.
proc stand_in_measure {failing root points sizes} {
    if {[dict get $sizes name] eq $failing} {
        error "1 of [llength $points] runs failed:\nabcd1234 base n=9: ngspice exited with status 1"
    }
    set out {}
    foreach point $points {
        dict with point {}
        lassign [dict get $::separable $ring $supply_mv] centre a b c
        set delay [expr {$centre * (1 + $a / 100.0 * $dvtn_mv + $b / 100.0 * $dvtp_mv + $c * ($tox - 1))}]
        lappend out [dict merge $point [dict create \
            frequency_hz [expr {1e12 / (2.0 * $stages * $delay)}] seconds 0.9 pilot_seconds 0.4]]
    }
    return $out
}

proc with_stand_in {failing script} {
    rename ::omrosense::rings::measure ::omrosense::rings::measure_real
    interp alias {} ::omrosense::rings::measure {} stand_in_measure $failing
    try {
        uplevel 1 $script
    } finally {
        rename ::omrosense::rings::measure {}
        rename ::omrosense::rings::measure_real ::omrosense::rings::measure
    }
}

test sizing-screen-1 {a candidate whose run fails ends the screen} -body {
    set candidates [lrange [::omrosense::sizing::candidates] 0 2]
    set progress [open [file join [scratch_dir sizing] progress.txt] w]
    with_stand_in wn0.30-m4-k2 {
        set code [catch {::omrosense::sizing::screen $::shipped_root $candidates $progress} message]
    }
    close $progress
    list $code [lindex [split $message \n] 0]
} -result {1 {sizing: candidate wn0.30-m4-k2 failed: 1 of 189 runs failed:}}

# Hand value of the score: at the slow base the nwide delay is 1.025 of its
# centre, so Tox reads 0.5 x 1.025 / 0.5 = 1.025 %, and 1.025 / 3 = 0.342
# is the largest term.  Equal scores keep the candidate order.
test sizing-screen-2 {every candidate is scored and three are kept} -body {
    set candidates [lrange [::omrosense::sizing::candidates] 0 3]
    set progress [open [file join [scratch_dir sizing] progress.txt] w]
    with_stand_in none {
        set result [::omrosense::sizing::screen $::shipped_root $candidates $progress]
    }
    close $progress
    set figures [dict get $result candidates wn0.30-m4-k1]
    set errors [dict get $figures bases nominal errors]
    list [llength [dict get $result ranking]] [dict get $result kept] \
        [rounded [list [dict get $errors vtn] [dict get $errors vtp] [dict get $errors tox]] 3] \
        [format %.3f [dict get $figures score]] [dict get $figures runs]
} -result {4 {wn0.30-m4-k1 wn0.30-m4-k2 wn0.30-m4-k4} {2.500 5.000 1.000} 0.342 216}

# ----------------------------------------------------------------------------
# Simulated stage count
# ----------------------------------------------------------------------------

# A stand-in for the 31-stage comparison, from a table of errors by count.
proc with_short_ring {errors script} {
    rename ::omrosense::sizing::short_ring ::omrosense::sizing::short_ring_real
    proc ::omrosense::sizing::short_ring {root sizes stages {long 31}} \
        "return \[dict get [list $errors] \$stages\]"
    try {
        uplevel 1 $script
    } finally {
        rename ::omrosense::sizing::short_ring {}
        rename ::omrosense::sizing::short_ring_real ::omrosense::sizing::short_ring
    }
}

test sizing-simulated-1 {nine stages at the limit are kept} -body {
    with_short_ring {9 0.1 11 0.01} {
        ::omrosense::sizing::simulated_stages $::shipped_root {wn 0.30 wp 0.60 l 0.13 m 10 k 4}
    }
} -result {9 {9 0.1}}

test sizing-simulated-2 {just past the limit at nine stages, eleven are taken} -body {
    with_short_ring {9 0.1001 11 0.02 13 0.01} {
        ::omrosense::sizing::simulated_stages $::shipped_root {wn 0.30 wp 0.60 l 0.13 m 10 k 4}
    }
} -result {11 {9 0.1001 11 0.02}}

test sizing-simulated-3 {no count up to 21 within the limit is an error} -body {
    with_short_ring {9 0.9 11 0.8 13 0.7 15 0.6 17 0.5 19 0.4 21 0.3} {
        ::omrosense::sizing::simulated_stages $::shipped_root {wn 0.30 wp 0.60 l 0.13 m 10 k 4 name x}
    }
} -returnCodes error -match glob -result {wn0.30-m10-k4: no ring of 9 to 21 stages is within 0.1 % of 31 stages*}

# ----------------------------------------------------------------------------
# Slopes against a second simulation
# ----------------------------------------------------------------------------

# The central-difference slope of the pwide ring at nominal, 1200 mV, is
# compared with separate runs a whole grid step away (+50 mV, +5 % Tox).
# The step is twice the difference step and the delay is curved, so the
# two agree within about 10 %, not exactly.  A factor of 2, a swapped
# column or a swapped sense falls outside 0.8 to 1.25.
test sizing-run-1 {pwide slopes against runs a grid step away} -constraints ngspice -body {
    set sizes $::omrosense::rings::sizes
    set points {}
    foreach {offset values} [::omrosense::sizing::offsets 0 0 1.00] {
        lassign $values dvtn dvtp tox
        lappend points [dict create offset $offset ring pwide supply_mv 1200 \
            dvtn_mv $dvtn dvtp_mv $dvtp tox $tox stages 9 \
            pilot_at {dvtn_mv -25 dvtp_mv -25 tox 0.975}]
    }
    foreach {offset dvtn dvtp tox} {far_vtn 50 0 1.00 far_vtp 0 50 1.00 far_tox 0 0 1.05} {
        lappend points [dict create offset $offset ring pwide supply_mv 1200 \
            dvtn_mv $dvtn dvtp_mv $dvtp tox $tox stages 9]
    }
    set delays [dict create]
    foreach result [::omrosense::rings::measure $::shipped_root $points $sizes] {
        dict set delays [dict get $result offset] \
            [::omrosense::measure::stage_delay_ps 9 [dict get $result frequency_hz]]
    }
    lassign [::omrosense::sizing::row $delays] vtn vtp tox
    set centre [dict get $delays centre]
    set ratios {}
    foreach slope [list $vtn $vtp $tox] far {far_vtn far_vtp far_tox} span {50.0 50.0 5.0} {
        set change [expr {([dict get $delays $far] / $centre - 1) * 100.0}]
        set ratio [expr {$slope * $span / $change}]
        lappend ratios [expr {$ratio > 0.8 && $ratio < 1.25}]
    }
    list {*}$ratios [expr {$vtn > 0 && $vtp > 0 && $tox > 0}] [expr {$vtn > 1.5 * $vtp}]
} -result {1 1 1 1 1}

cleanupTests
