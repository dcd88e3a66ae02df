# ----------------------------------------------------------------------------
# sizing.tcl        Ring sizing screen by finite differences
# ----------------------------------------------------------------------------

package require math::linearalgebra

namespace eval ::omrosense::sizing {
    variable widths {0.30 0.50}
    variable ratios {4 10 30}
    variable loads  {1 2 4 8 20}
    variable length 0.13

    # base points: ΔVtn mV, ΔVtp mV, Tox
    variable bases {
        nominal  0    0    1.00
        fast     -200 -200 0.95
        slow     200  200  1.05
    }

    # Central differences of half a grid step.  The seven points around a
    # base share one pilot and so one time step, which keeps the step's own
    # error out of the differences.
    variable step_mv  25
    variable step_tox 0.025

    variable delay_error_pct 0.5
    variable limits   {vtn 20.0 vtp 20.0 tox 3.0}
    variable kept     3
    variable floor_ps 40.0

    # The simulated n of a candidate is sought upward from nine stages,
    # whatever the deck defaults hold.
    variable least_stages 9
}

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

proc ::omrosense::sizing::name {sizes} {
    return [format "wn%.2f-m%d-k%d" [dict get $sizes wn] [dict get $sizes m] [dict get $sizes k]]
}

# Candidates in the order width, m, k, each ascending; ties in the ranking
# go to the earlier one.
proc ::omrosense::sizing::candidates {} {
    variable widths
    variable ratios
    variable loads
    variable length
    set out {}
    foreach wn $widths {
        foreach m $ratios {
            foreach k $loads {
                set sizes [dict create wn $wn wp [format %.2f [expr {2 * $wn}]] l $length m $m k $k]
                dict set sizes name [name $sizes]
                lappend out $sizes
            }
        }
    }
    return $out
}

# ----------------------------------------------------------------------------
# Difference points
# ----------------------------------------------------------------------------

# Seven process points around a base: the centre and a step either side in
# each variable.  Offsets are named centre, vtn+, vtn-, vtp+, vtp-, tox+ and
# tox-.
proc ::omrosense::sizing::offsets {dvtn dvtp tox} {
    variable step_mv
    variable step_tox
    set out [list centre [list $dvtn $dvtp $tox]]
    foreach sign {+ -} {
        lappend out vtn$sign [list [expr "$dvtn $sign $step_mv"] $dvtp $tox]
        lappend out vtp$sign [list $dvtn [expr "$dvtp $sign $step_mv"] $tox]
        lappend out tox$sign [list $dvtn $dvtp [format %.3f [expr "$tox $sign $step_tox"]]]
    }
    return $out
}

# The seven points of a base share the pilot of the point a step below the
# base in all three variables, which is faster than any of them, so the
# shared step keeps the T/40 rule at every point.
proc ::omrosense::sizing::points {supplies stages} {
    variable bases
    variable step_mv
    variable step_tox
    set out {}
    foreach {base dvtn dvtp tox} $bases {
        set fastest [dict create \
            dvtn_mv [expr {$dvtn - $step_mv}] \
            dvtp_mv [expr {$dvtp - $step_mv}] \
            tox     [format %.3f [expr {$tox - $step_tox}]]]
        foreach {offset values} [offsets $dvtn $dvtp $tox] {
            lassign $values n p t
            foreach supply $supplies {
                foreach ring $::omrosense::rings::names {
                    lappend out [dict create base $base offset $offset ring $ring \
                        supply_mv $supply dvtn_mv $n dvtp_mv $p tox $t stages $stages \
                        pilot_at $fastest]
                }
            }
        }
    }
    return $out
}

# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------

# Delays of one base as a dict ring -> supply -> offset -> T in ps.  The
# rows of the matrix are ring and supply, in the order of the lists; the
# columns are %/mV of ΔVtn, %/mV of ΔVtp and % of T for 1 % of Tox.
proc ::omrosense::sizing::sensitivity {delays supplies} {
    set matrix {}
    foreach ring $::omrosense::rings::names {
        foreach supply $supplies {
            if {![dict exists $delays $ring $supply]} {
                error "no delays for $ring at $supply mV"
            }
            set at [dict get $delays $ring $supply]
            foreach offset {centre vtn+ vtn- vtp+ vtp- tox+ tox-} {
                if {![dict exists $at $offset]} {
                    error "no $offset delay for $ring at $supply mV"
                }
                set value [dict get $at $offset]
                if {![string is double -strict $value] || $value <= 0} {
                    error "$ring at $supply mV, $offset: delay '$value' ps is not positive"
                }
            }
            lappend matrix [row $at]
        }
    }
    return $matrix
}

# One row from the seven delays around a base.
proc ::omrosense::sizing::row {at} {
    variable step_mv
    variable step_tox
    set centre [dict get $at centre]
    set out {}
    foreach variable {vtn vtp} {
        set rise [expr {[dict get $at $variable+] - [dict get $at $variable-]}]
        lappend out [expr {$rise / (2.0 * $step_mv) / $centre * 100.0}]
    }
    set rise [expr {[dict get $at tox+] - [dict get $at tox-]}]
    lappend out [expr {$rise / (2.0 * $step_tox * 100.0) / $centre * 100.0}]
    return $out
}

# Least-squares inverse of a matrix of full column rank, from its singular
# values.
proc ::omrosense::sizing::inverse {matrix} {
    set columns [llength [lindex $matrix 0]]
    if {[llength $matrix] < $columns} {
        error "a matrix of [llength $matrix] rows cannot give $columns parameters"
    }
    lassign [::math::linearalgebra::determineSVD $matrix] left singular right
    set largest [::tcl::mathfunc::max {*}$singular]
    set scaled {}
    foreach value $singular {
        if {$value <= $largest * 1e-9} {
            error "sensitivity matrix is singular (singular values $singular)"
        }
        lappend scaled [expr {1.0 / $value}]
    }
    return [::math::linearalgebra::matmul \
        [::math::linearalgebra::matmul $right [::math::linearalgebra::mkDiagonal $scaled]] \
        [::math::linearalgebra::transpose $left]]
}

# Worst parameter error when every delay may be off by up to the given
# percentage in either sense: the delay error times the sum of magnitudes
# along each row of the inverse.  Returns vtn mV, vtp mV and tox %.
proc ::omrosense::sizing::parameter_error {matrix delay_pct} {
    set inverse [inverse $matrix]
    set out {}
    foreach variable {vtn vtp tox} row $inverse {
        set sum 0.0
        foreach value $row {
            set sum [expr {$sum + abs($value)}]
        }
        dict set out $variable [expr {$delay_pct * $sum}]
    }
    return $out
}

# Largest parameter error as a fraction of its limit.
proc ::omrosense::sizing::score {errors} {
    variable limits
    set worst 0.0
    foreach variable {vtn vtp tox} {
        if {![dict exists $errors $variable]} {
            error "no $variable error to score"
        }
        set value [dict get $errors $variable]
        if {![string is double -strict $value] || $value < 0} {
            error "$variable error '$value' is not a magnitude"
        }
        set worst [expr {max($worst, $value / [dict get $limits $variable])}]
    }
    return $worst
}

# Candidates with the least score first.  lsort is stable, so on equal
# scores the earlier one in the given order stays first.
proc ::omrosense::sizing::rank {scored} {
    set order {}
    set index 0
    foreach {name value} $scored {
        if {![string is double -strict $value]} {
            error "candidate $name has no score"
        }
        lappend order [list $value $index $name]
        incr index
    }
    set out {}
    foreach item [lsort -real -index 0 $order] {
        lappend out [lindex $item 2]
    }
    return $out
}

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# Drawn gate area W x L of the three rings at n stages, in um^2.
proc ::omrosense::sizing::gate_area {sizes stages} {
    set l [dict get $sizes l]
    set k [dict get $sizes k]
    set load [expr {$k * ([dict get $sizes wn] + [dict get $sizes wp])}]
    set area 0.0
    foreach ring $::omrosense::rings::names {
        lassign [::omrosense::rings::widths $ring $sizes] wn wp
        set area [expr {$area + $stages * $l * ($wn + $wp + $load)}]
    }
    return $area
}

# ----------------------------------------------------------------------------
# One candidate
# ----------------------------------------------------------------------------

# Figures of one candidate from its measured points: the sensitivity matrix
# and parameter error at each base, the score, the shortest T and the mean
# cost of a main and a pilot run.
proc ::omrosense::sizing::evaluate {sizes supplies measured} {
    variable bases
    variable delay_error_pct
    variable floor_ps

    set delays [dict create]
    set shortest Inf
    set main {}
    set pilot {}
    set pilots [dict create]
    foreach result $measured {
        set at [expr {[dict exists $result pilot_at] ? [dict get $result pilot_at] : [dict get $result offset]}]
        dict set pilots [list [dict get $result base] [dict get $result ring] [dict get $result supply_mv] $at] 1
        set delay [::omrosense::measure::stage_delay_ps [dict get $result stages] [dict get $result frequency_hz]]
        dict set delays [dict get $result base] [dict get $result ring] \
            [dict get $result supply_mv] [dict get $result offset] $delay
        set shortest [expr {min($shortest, $delay)}]
        lappend main [dict get $result seconds]
        lappend pilot [dict get $result pilot_seconds]
    }

    set figures [dict create]
    set score 0.0
    foreach {base dvtn dvtp tox} $bases {
        if {![dict exists $delays $base]} {
            error "[dict get $sizes name]: no runs at the $base base"
        }
        set matrix [sensitivity [dict get $delays $base] $supplies]
        set errors [parameter_error $matrix $delay_error_pct]
        dict set figures bases $base [dict create matrix $matrix errors $errors \
            centre [dict get $delays $base]]
        set score [expr {max($score, [score $errors])}]
    }
    dict set figures score $score
    dict set figures shortest_ps $shortest
    dict set figures below_floor [expr {$shortest < $floor_ps}]
    dict set figures main_seconds [expr {[::tcl::mathop::+ {*}$main] / [llength $main]}]
    dict set figures pilot_seconds [expr {[::tcl::mathop::+ {*}$pilot] / [llength $pilot]}]
    dict set figures runs [expr {[llength $measured] + [dict size $pilots]}]
    dict set figures area_um2 [gate_area $sizes $::omrosense::rings::silicon]
    return $figures
}

# ----------------------------------------------------------------------------
# Screen
# ----------------------------------------------------------------------------

# Runs every candidate through the pool and returns a dict name -> figures
# with the ranking.  A failed run of any candidate ends the screen with an
# error; no candidate is dropped.
proc ::omrosense::sizing::screen {root candidates {progress stderr}} {
    variable kept
    set supplies [::omrosense::kit::supplies $root]
    set points [points $supplies $::omrosense::rings::simulated]

    set results [dict create]
    set scored {}
    set index 0
    foreach sizes $candidates {
        incr index
        set name [dict get $sizes name]
        puts $progress "sizing: candidate $index of [llength $candidates], $name, [llength $points] points"
        flush $progress
        if {[catch {::omrosense::rings::measure $root $points $sizes} measured]} {
            error "sizing: candidate $name failed: $measured"
        }
        set figures [evaluate $sizes $supplies $measured]
        dict set figures sizes $sizes
        dict set figures measured $measured
        dict set results $name $figures
        lappend scored $name [dict get $figures score]
    }

    set ranking [rank $scored]
    return [dict create supplies $supplies candidates $results ranking $ranking \
        kept [lrange $ranking 0 [expr {$kept - 1}]]]
}

# ----------------------------------------------------------------------------
# Silicon length
# ----------------------------------------------------------------------------

# Spread of the decoded parameters that ring mismatch causes.  Each sample
# is the base ring's deviation in % at each supply, from the same devices.
# Only the base ring is simulated, so the pwide and nwide rings are given
# the same spread; the rings hold their own devices, so their deviations
# are independent and the variances of the three rings add.
proc ::omrosense::sizing::decoded_spread {matrix supplies samples} {
    set count [llength $supplies]
    set rings $::omrosense::rings::names
    if {[llength $matrix] != [llength $rings] * $count} {
        error "sensitivity matrix has [llength $matrix] rows, expected [expr {[llength $rings] * $count}]"
    }
    if {[llength $samples] < 2} {
        error "[llength $samples] mismatch samples give no spread"
    }
    foreach sample $samples {
        if {[llength $sample] != $count} {
            error "mismatch sample '$sample' does not hold one deviation a supply"
        }
        foreach value $sample {
            if {![string is double -strict $value]} {
                error "mismatch deviation '$value' is not a number"
            }
        }
    }

    set inverse [inverse $matrix]
    set out {}
    foreach variable {vtn vtp tox} row $inverse {
        set variance 0.0
        for {set ring 0} {$ring < [llength $rings]} {incr ring} {
            set weights [lrange $row [expr {$ring * $count}] [expr {($ring + 1) * $count - 1}]]
            set decoded {}
            foreach sample $samples {
                set sum 0.0
                foreach weight $weights value $sample {
                    set sum [expr {$sum + $weight * $value}]
                }
                lappend decoded $sum
            }
            set mean [expr {[::tcl::mathop::+ {*}$decoded] / [llength $decoded]}]
            set squares 0.0
            foreach value $decoded {
                set squares [expr {$squares + ($value - $mean) ** 2}]
            }
            set variance [expr {$variance + $squares / ([llength $decoded] - 1)}]
        }
        dict set out $variable [expr {sqrt($variance)}]
    }
    return $out
}

# Ring spread of the base ring expressed as the shift of each parameter
# alone that moves T as much, worst over the supplies.  Sigmas are in % at
# each supply, in the order of the supplies.
proc ::omrosense::sizing::equivalent_spread {matrix supplies sigmas} {
    if {[llength $sigmas] != [llength $supplies]} {
        error "ring sigmas '$sigmas' do not hold one value a supply"
    }
    set out {vtn 0.0 vtp 0.0 tox 0.0}
    foreach supply $supplies sigma $sigmas row [lrange $matrix 0 [expr {[llength $supplies] - 1}]] {
        if {![string is double -strict $sigma] || $sigma < 0} {
            error "ring sigma '$sigma' at $supply mV is not a magnitude"
        }
        foreach variable {vtn vtp tox} slope $row {
            if {abs($slope) == 0} {
                error "base ring at $supply mV does not move with $variable"
            }
            dict set out $variable [expr {max([dict get $out $variable], $sigma / abs($slope))}]
        }
    }
    return $out
}

# Least odd stage count, at least 3, at which a spread measured at the
# simulated length falls to the limit as 1/sqrt(n).
proc ::omrosense::sizing::silicon_stages {spread stages limit} {
    foreach {label value} [list spread $spread stages $stages limit $limit] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$label '$value' is not a positive number"
        }
    }
    set needed [expr {$stages * ($spread / $limit) ** 2}]
    set out [expr {max(3, int(ceil($needed - 1e-9)))}]
    if {$out % 2 == 0} {
        incr out
    }
    return $out
}

# ----------------------------------------------------------------------------
# Short ring
# ----------------------------------------------------------------------------

# Worst difference of T between a ring of the given stages and a 31-stage
# ring at 1.20 V, at nominal and at the two skewed corners, in percent.
proc ::omrosense::sizing::short_ring {root sizes stages {long 31}} {
    set nominal [lindex [::omrosense::kit::supplies $root] 1]
    set points {}
    foreach {corner dvtn dvtp} [list nominal 0 0 {*}$::omrosense::rings::skews] {
        foreach ring $::omrosense::rings::names {
            foreach count [list $stages $long] {
                lappend points [dict create ring $ring supply_mv $nominal \
                    dvtn_mv $dvtn dvtp_mv $dvtp tox 1.00 stages $count]
            }
        }
    }
    set pairs {}
    foreach {short full} [::omrosense::rings::measure $root $points $sizes] {
        lappend pairs \
            [::omrosense::measure::stage_delay_ps [dict get $short stages] [dict get $short frequency_hz]] \
            [::omrosense::measure::stage_delay_ps [dict get $full stages] [dict get $full frequency_hz]]
    }
    return [::omrosense::rings::worst_error_pct $pairs]
}

# Least odd stage count from the bench's own upward whose ring stays within
# the full_ring limit of a 31-stage ring.  Returns the count and the error
# at each count tried.
proc ::omrosense::sizing::simulated_stages {root sizes {limit 0.1} {most 21}} {
    variable least_stages
    set tried {}
    for {set stages $least_stages} {$stages <= $most} {incr stages 2} {
        set error [short_ring $root $sizes $stages]
        lappend tried $stages $error
        if {$error <= $limit} {
            return [list $stages $tried]
        }
    }
    error "[name $sizes]: no ring of $least_stages to $most stages is within $limit % of 31 stages ($tried)"
}

# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

# Worst parameter error of a candidate over its bases.
proc ::omrosense::sizing::worst_errors {figures} {
    set out {vtn 0.0 vtp 0.0 tox 0.0}
    dict for {base values} [dict get $figures bases] {
        foreach variable {vtn vtp tox} {
            dict set out $variable [expr {max([dict get $out $variable], [dict get $values errors $variable])}]
        }
    }
    return $out
}

# The screen, the short-ring check of the kept candidates, the Monte Carlo
# of the best one's base ring and the silicon stage count it implies.
proc ::omrosense::sizing::study {root {samples 100} {first_seed 1000}} {
    set screen [screen $root [candidates]]
    puts stderr "sizing: simulated stage count of [join [dict get $screen kept] {, }]"
    foreach name [dict get $screen kept] {
        lassign [simulated_stages $root [dict get $screen candidates $name sizes]] stages tried
        dict set screen candidates $name simulated $stages
        dict set screen candidates $name short_ring $tried
    }
    return [silicon $root $screen $samples $first_seed]
}

# Monte Carlo of the choice's base ring at the three supplies, the silicon
# stage count that its equivalent spread implies, and the count that the
# decoded spread would need.
proc ::omrosense::sizing::silicon {root screen samples first_seed {stages ""}} {
    set choice [lindex [dict get $screen kept] 0]
    set sizes [dict get $screen candidates $choice sizes]
    puts stderr "sizing: $samples-sample Monte Carlo of the $choice base ring"
    if {$stages eq ""} {
        set stages $::omrosense::rings::simulated
    }
    set monte [::omrosense::mismatch::run $root $sizes $stages $samples $first_seed]
    set supplies [dict get $screen supplies]
    set nominal [lindex $supplies 1]
    set points {}
    foreach supply $supplies {
        if {$supply == $nominal} {
            continue
        }
        for {set i 0} {$i < $samples} {incr i} {
            lappend points [dict create ring base supply_mv $supply dvtn_mv 0 dvtp_mv 0 \
                tox 1.00 stages $stages seed [expr {$first_seed + $i}]]
        }
    }
    set delays [dict create $nominal [dict get $monte ring_ps]]
    foreach result [::omrosense::rings::measure $root $points $sizes] {
        dict lappend delays [dict get $result supply_mv] \
            [::omrosense::measure::stage_delay_ps $stages [dict get $result frequency_hz]]
    }

    # deviation of each sample from the sample mean, % at each supply
    set columns {}
    foreach supply $supplies {
        set values [dict get $delays $supply]
        set mean [::omrosense::mismatch::mean $values]
        lappend columns [lmap value $values {expr {($value / $mean - 1.0) * 100.0}}]
    }
    set deviations {}
    for {set i 0} {$i < $samples} {incr i} {
        lappend deviations [lmap column $columns {lindex $column $i}]
    }

    set matrix [dict get $screen candidates $choice bases nominal matrix]
    set sigmas [lmap supply $supplies {::omrosense::mismatch::sigma_pct [dict get $delays $supply]}]
    set equivalent [equivalent_spread $matrix $supplies $sigmas]
    set spread [decoded_spread $matrix $supplies $deviations]
    dict set screen monte_carlo $monte
    dict set screen ring_sigma $sigmas
    dict set screen equivalent $equivalent
    dict set screen spread $spread
    foreach variable {vtn vtp tox} limit {5.0 5.0 1.0} {
        dict set screen stages_$variable [silicon_stages [dict get $equivalent $variable] $stages $limit]
        dict set screen decoded_stages_$variable [silicon_stages [dict get $spread $variable] $stages $limit]
    }
    dict set screen silicon [expr {max([dict get $screen stages_vtn], [dict get $screen stages_vtp])}]
    dict set screen choice $choice
    return $screen
}

# ----------------------------------------------------------------------------
# Figures and report
# ----------------------------------------------------------------------------

proc ::omrosense::sizing::figures {study runs seconds} {
    set choice [dict get $study choice]
    set figures [dict get $study candidates $choice]
    set errors [worst_errors $figures]
    set pairs [list candidates [dict size [dict get $study candidates]]]
    foreach rank {first second third} name [dict get $study kept] {
        lappend pairs kept_$rank $name
    }
    lappend pairs \
        choice                 $choice \
        choice_vtn_error_mv    [format %.2f [dict get $errors vtn]] \
        choice_vtp_error_mv    [format %.2f [dict get $errors vtp]] \
        choice_tox_error_pct   [format %.3f [dict get $errors tox]] \
        choice_score           [format %.4f [dict get $figures score]] \
        choice_run_seconds     [format %.3f [dict get $figures main_seconds]] \
        choice_pilot_seconds   [format %.3f [dict get $figures pilot_seconds]] \
        choice_shortest_ps     [format %.2f [dict get $figures shortest_ps]] \
        choice_gate_area_um2   [format %.2f [dict get $figures area_um2]]
    foreach rank {first second third} name [dict get $study kept] {
        set tried [dict get $study candidates $name short_ring]
        lappend pairs kept_${rank}_short_ring_pct [format %.4f [lindex $tried 1]] \
            kept_${rank}_simulated_stages [dict get $study candidates $name simulated]
    }
    lappend pairs {*}[silicon_figures $study] \
        study_runs             $runs \
        study_seconds          [format %.0f $seconds]
    return $pairs
}

# Figures of the Monte Carlo and the silicon stage count it implies.
proc ::omrosense::sizing::silicon_figures {study} {
    set pairs [::omrosense::mismatch::figures [dict get $study monte_carlo]]
    lappend pairs \
        ring_sigma_low_pct     [format %.4f [lindex [dict get $study ring_sigma] 0]] \
        ring_sigma_high_pct    [format %.4f [lindex [dict get $study ring_sigma] 2]] \
        equivalent_vtn_mv      [format %.2f [dict get $study equivalent vtn]] \
        equivalent_vtp_mv      [format %.2f [dict get $study equivalent vtp]] \
        equivalent_tox_pct     [format %.3f [dict get $study equivalent tox]] \
        decoded_sigma_vtn_mv   [format %.2f [dict get $study spread vtn]] \
        decoded_sigma_vtp_mv   [format %.2f [dict get $study spread vtp]] \
        decoded_sigma_tox_pct  [format %.3f [dict get $study spread tox]] \
        silicon_stages_vtn     [dict get $study stages_vtn] \
        silicon_stages_vtp     [dict get $study stages_vtp] \
        silicon_stages_tox     [dict get $study stages_tox] \
        silicon_stages         [dict get $study silicon] \
        decoded_stages_vtn     [dict get $study decoded_stages_vtn] \
        decoded_stages_vtp     [dict get $study decoded_stages_vtp] \
        decoded_stages_tox     [dict get $study decoded_stages_tox]
    return $pairs
}

# Candidate table in Markdown, in the screen's order.
proc ::omrosense::sizing::table {study} {
    set lines [list \
        "| candidate | Wn um | Wp um | m | k | ΔVtn mV | ΔVtp mV | Tox % | score | run s | shortest T ps | gate area um² | kept |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    set ranking [dict get $study ranking]
    dict for {name figures} [dict get $study candidates] {
        set sizes [dict get $figures sizes]
        set errors [worst_errors $figures]
        set place [lsearch [dict get $study kept] $name]
        set mark [expr {$place < 0 ? "" : [lindex {first second third} $place]}]
        set shortest [format %.1f [dict get $figures shortest_ps]]
        if {[dict get $figures below_floor]} {
            append shortest " (below 40)"
        }
        lappend lines [format "| %s | %.2f | %.2f | %d | %d | %.2f | %.2f | %.3f | %.3f | %.2f | %s | %.1f | %s |" \
            $name [dict get $sizes wn] [dict get $sizes wp] [dict get $sizes m] [dict get $sizes k] \
            [dict get $errors vtn] [dict get $errors vtp] [dict get $errors tox] \
            [dict get $figures score] [dict get $figures main_seconds] $shortest \
            [dict get $figures area_um2] $mark]
    }
    return [join $lines \n]
}

# Sensitivity matrix of one candidate at one base, in Markdown.
proc ::omrosense::sizing::matrix_table {study name base} {
    set matrix [dict get $study candidates $name bases $base matrix]
    set lines [list "| ring | supply mV | %/mV of ΔVtn | %/mV of ΔVtp | % for 1 % of Tox |" "|---|---|---|---|---|"]
    set row 0
    foreach ring $::omrosense::rings::names {
        foreach supply [dict get $study supplies] {
            lassign [lindex $matrix $row] vtn vtp tox
            lappend lines [format "| %s | %d | %.4f | %.4f | %.4f |" $ring $supply $vtn $vtp $tox]
            incr row
        }
    }
    return [join $lines \n]
}

# Every candidate's matrices as CSV rows.
proc ::omrosense::sizing::matrix_csv {study path} {
    set lines [list "candidate,base,ring,supply_mv,pct_per_mv_dvtn,pct_per_mv_dvtp,pct_per_pct_tox,centre_ps"]
    dict for {name figures} [dict get $study candidates] {
        dict for {base values} [dict get $figures bases] {
            set row 0
            foreach ring $::omrosense::rings::names {
                foreach supply [dict get $study supplies] {
                    lassign [lindex [dict get $values matrix] $row] vtn vtp tox
                    lappend lines [format "%s,%s,%s,%d,%.6f,%.6f,%.6f,%.4f" $name $base $ring $supply \
                        $vtn $vtp $tox [dict get $values centre $ring $supply centre]]
                    incr row
                }
            }
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force -- $path.tmp $path
    return $path
}

# Report sections below the figure table.
proc ::omrosense::sizing::sections {study} {
    set monte [dict get $study monte_carlo]
    set lines [list "## Candidates" "" \
        "Each parameter error is the worst over the nominal, fast and slow bases for a 0.5 % error in every delay, through the least-squares inverse of the sensitivity matrix. The score is the largest error as a fraction of its limit (20 mV, 20 mV, 3 %). Run time is the mean ngspice time of one 9-stage main run at the T/40 step. Gate area is W x L of every device of the three rings at [set ::omrosense::rings::silicon] stages." "" \
        [table $study] ""]
    foreach name [dict get $study kept] {
        lappend lines "## Sensitivity of $name at nominal" "" [matrix_table $study $name nominal] ""
    }
    lassign [dict get $monte seeds] first last
    lappend lines "## Monte Carlo of the [dict get $study choice] base ring" "" \
        [format "%d samples, seeds %d to %d, %d stages, nominal process, section mos_tt_mismatch, at each supply. At %d mV the per-stage delay sigma is %.3f %% and the ring T sigma %.4f %%, which is %.3f times the stage sigma over the square root of the stage count, because neighbouring stages are correlated. Through the least-squares inverse at nominal, the ring spread at %d stages decodes to a sigma of %.2f mV (ΔVtn), %.2f mV (ΔVtp) and %.3f %% (Tox)." \
            [dict get $monte samples] $first $last [dict get $monte stages] [dict get $monte supply_mv] \
            [dict get $monte stage_sigma_pct] [dict get $monte ring_sigma_pct] \
            [dict get $monte sigma_ratio] [dict get $monte stages] \
            [dict get $study spread vtn] [dict get $study spread vtp] [dict get $study spread tox]] ""
    return [join $lines \n]
}
