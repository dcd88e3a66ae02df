# ----------------------------------------------------------------------------
# rings.tcl        Ring monitor decks and the rings bench
# ----------------------------------------------------------------------------

namespace eval ::omrosense::rings {
    variable names     {base pwide nwide}
    # The sizing screen's best.  bin/omrosense choose picks k = 8 by decoded
    # error, but at k = 8 the whole-range fit misses its playback row at the
    # unseen points, so these sizes stay (signoff/pending).
    variable sizes     {wn 0.50 wp 1.00 l 0.13 m 30 k 20}
    variable silicon   35

    # Nine stages, not five: a short pwide or nwide ring runs fast at the
    # skewed corners, because its slow edges have not settled before the
    # next one arrives.  At these sizes nine stay within 0.095 % of 31 at
    # 1200 mV at nominal and the two skewed corners, and read faster than
    # 35 stages by more at the fast corner of the grid.
    variable simulated 9

    # Pilot runs set the time step: a coarse 5-stage run first, then the main
    # run at the pilot delay / 44, which leaves 10 % for the pilot's own
    # error before the T/40 rule is broken.  A short ring only ever reads
    # fast, so the step errs small.  The pilot's stop time assumes a stage
    # no slower than 2 ns, twice the slowest delay seen on the fit grid.
    # A coarser step keeps T but not the direct delay: at T/30 one stage's
    # delay strays up to 0.15 % from T on the grid.  ngspice's own reltol
    # of 1e-3 leaves T up to 0.046 % off at T/40, and 1e-4 costs about as
    # much and keeps it within 0.02 % (datasheet section 4.1).
    variable pilot_stages     5
    variable pilot_step_ps    16.0
    variable pilot_ceiling_ps 2000.0
    variable steps_per_delay  44
    variable rule_per_delay   40
    variable stop_periods     40
    variable main_options     "reltol=1e-4"

    # The pilot's delay only sets the step, with 10 % to spare.  A pilot
    # whose stage delay is shorter than 5 of its steps is run again at a
    # tenth of that delay, so a light ring gets a fine pilot.
    variable pilot_steps_min  5
    variable pilot_steps_fine 10

    # A slow edge can stall at VDD/2 while the next stage switches, and
    # cross it twice.  The pilot therefore times three gaps between rising
    # crossings, and when one is more than 5 % off the first, it takes the
    # longest, which a doubled crossing can only shorten.
    variable pilot_agreement  0.05

    # skewed corners of the full-length check, ΔVtn and ΔVtp in mV
    variable skews {nfast_pslow -200 200 nslow_pfast 200 -200}

    # The step study's reference: T/400, tolerances 1000 times tighter than
    # ngspice's own, and the window three laps later than a main run's.
    # The study runs it at T/800 as well and prints the gap.
    variable reference_steps   400
    variable reference_options "reltol=1e-6 vntol=1e-9 abstol=1e-15"
    variable reference_lap     4
    variable step_limit_pct    0.02

    # Every node's first four rising and falling crossings are measured for
    # the per-stage delays.  The window's own are the second ones, so a node
    # whose count runs one ahead still has its window and the crossing after.
    variable crossings 4
}

# ----------------------------------------------------------------------------
# Ring sizes
# ----------------------------------------------------------------------------

# Driver widths of one ring in um.
proc ::omrosense::rings::widths {ring {sizes ""}} {
    variable names
    if {$sizes eq ""} {
        set sizes $::omrosense::rings::sizes
    }
    set wn [dict get $sizes wn]
    set wp [dict get $sizes wp]
    set m  [dict get $sizes m]
    switch -- $ring {
        base    { return [list $wn $wp] }
        pwide   { return [list $wn [expr {$m * $wp}]] }
        nwide   { return [list [expr {$m * $wn}] $wp] }
        default { error "unknown ring '$ring': expected one of $names" }
    }
}

proc ::omrosense::rings::micron {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc ::omrosense::rings::stage {ring {sizes ""}} {
    if {$sizes eq ""} {
        set sizes $::omrosense::rings::sizes
    }
    lassign [widths $ring $sizes] wn wp
    set k [dict get $sizes k]
    if {![string is integer -strict $k] || $k < 1} {
        error "load multiplier k = $k is not a positive integer"
    }
    set values [dict create \
        NAME stage_$ring \
        L    [micron [dict get $sizes l]] \
        K    $k \
        WN   [micron $wn] \
        WP   [micron $wp] \
        NGN  [::omrosense::deck::fingers $wn] \
        NGP  [::omrosense::deck::fingers $wp] \
        WLN  [micron [dict get $sizes wn]] \
        WLP  [micron [dict get $sizes wp]] \
        NGLN [::omrosense::deck::fingers [dict get $sizes wn]] \
        NGLP [::omrosense::deck::fingers [dict get $sizes wp]]]
    return [::omrosense::deck::fill [::omrosense::deck::template stage] $values]
}

# ----------------------------------------------------------------------------
# Ring deck
# ----------------------------------------------------------------------------

# A point is a dict: ring, supply_mv, dvtn_mv, dvtp_mv, tox, stages and
# an optional seed, which loads the kit's mismatch section.  The kind is
# pilot (period only), full (period and direct stage delay) or stages (full
# and the crossing times of every node).
proc ::omrosense::rings::deck {root point kind step_ps stop_ps {sizes ""}} {
    variable crossings
    set seed ""
    dict with point {}
    if {![string is integer -strict $stages] || $stages < 3 || $stages % 2 == 0} {
        error "ring of $stages stages: need an odd count of at least 3"
    }
    lassign [::omrosense::deck::levels $supply_mv] vdd half
    lassign [::omrosense::deck::draws $seed] section option

    set instances {}
    set start {}
    for {set i 1} {$i <= $stages} {incr i} {
        set next [expr {$i % $stages + 1}]
        lappend instances "x$i n$i n$next vdd 0 stage_$ring"
        lappend start "v(n$i)=[expr {$i % 2 ? 0 : $vdd}]"
    }

    switch -- $kind {
        pilot {
            set measures {}
            foreach count {2 3 4 5} {
                lappend measures ".meas tran rise$count when v(n1)=$half rise=$count"
            }
        }
        full - stages {
            variable main_options
            if {$main_options ne ""} {
                append option " $main_options"
            }
            # The ring starts from the rails with one defect at n1, and n1
            # first falls when that edge has gone once round, which settles
            # the edges.  The window is the next period, so a 9-stage run
            # ends after about 27 stage delays in place of 36.
            set measures [list \
                ".meas tran window1 when v(n1)=$half fall=1" \
                ".meas tran window2 when v(n1)=$half fall=2" \
                ".meas tran period param='window2-window1'" \
                ".meas tran tphl trig v(n1) val=$half rise=2 targ v(n2) val=$half fall=2" \
                ".meas tran tplh trig v(n1) val=$half fall=1 targ v(n2) val=$half rise=1"]
        }
        reference {
            variable reference_lap
            variable reference_options
            append option " $reference_options"
            set measures [list \
                ".meas tran window1 when v(n1)=$half rise=$reference_lap" \
                ".meas tran window2 when v(n1)=$half rise=[expr {$reference_lap + 1}]" \
                ".meas tran period param='window2-window1'" \
                ".meas tran tphl trig v(n1) val=$half rise=$reference_lap targ v(n2) val=$half fall=$reference_lap" \
                ".meas tran tplh trig v(n1) val=$half fall=$reference_lap targ v(n2) val=$half rise=$reference_lap"]
        }
        default { error "unknown ring deck kind '$kind'" }
    }
    if {$kind eq "stages"} {
        for {set i 1} {$i <= $stages} {incr i} {
            foreach edge {rise fall} {
                for {set count 1} {$count <= $crossings} {incr count} {
                    lappend measures ".meas tran n${i}_$edge$count when v(n$i)=$half $edge=$count"
                }
            }
        }
    }

    set values [dict create \
        RING      $ring \
        STAGES    $stages \
        SUPPLY_MV $supply_mv \
        DVTN      $dvtn_mv \
        DVTP      $dvtp_mv \
        TOX       $tox \
        PROCESS   [::omrosense::deck::process_block $root $dvtn_mv $dvtp_mv $tox $section] \
        OPTIONS   $option \
        STAGE     [stage $ring $sizes] \
        VDD       $vdd \
        INSTANCES [join $instances \n] \
        START     [join_ic $start] \
        STEP      [format %.4e [expr {$step_ps * 1e-12}]] \
        STOP      [format %.4e [expr {$stop_ps * 1e-12}]] \
        MEASURES  [join $measures \n]]
    return [::omrosense::deck::finish $root [::omrosense::deck::fill [::omrosense::deck::template ring] $values]]
}

proc ::omrosense::rings::join_ic {settings} {
    set lines {}
    for {set i 0} {$i < [llength $settings]} {incr i 8} {
        lappend lines ".ic [join [lrange $settings $i [expr {$i + 7}]] { }]"
    }
    return [join $lines \n]
}

proc ::omrosense::rings::label {point} {
    return "[dict get $point ring] n=[dict get $point stages] [::omrosense::deck::point_text $point]"
}

# ----------------------------------------------------------------------------
# Time step rule
# ----------------------------------------------------------------------------

# Pilot period in s from its rising crossings 2 to 5.
proc ::omrosense::rings::pilot_period {result} {
    variable pilot_agreement
    set times {}
    foreach name {rise2 rise3 rise4 rise5} {
        if {![dict exists $result $name]} {
            error "pilot result has no $name"
        }
        set value [dict get $result $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "pilot $name '$value' is not a positive time"
        }
        lappend times $value
    }
    set gaps {}
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {$later <= $earlier} {
            error "pilot crossings '$times' do not rise in time"
        }
        lappend gaps [expr {$later - $earlier}]
    }
    set first [lindex $gaps 0]
    foreach gap $gaps {
        if {abs($gap - $first) > $pilot_agreement * $first} {
            return [tcl::mathfunc::max {*}$gaps]
        }
    }
    return $first
}

# The step of a fine pilot run, or nothing when the coarse pilot's stage
# delay spans enough of its steps.
proc ::omrosense::rings::pilot_refinement {delay_ps} {
    variable pilot_step_ps
    variable pilot_steps_min
    variable pilot_steps_fine
    if {![string is double -strict $delay_ps] || $delay_ps <= 0} {
        error "pilot stage delay '$delay_ps' ps is not positive"
    }
    if {$delay_ps >= $pilot_steps_min * $pilot_step_ps} {
        return ""
    }
    set step [expr {floor($delay_ps / $pilot_steps_fine * 100.0) / 100.0}]
    if {$step <= 0} {
        error "pilot stage delay $delay_ps ps is too short for a 0.01 ps step"
    }
    return $step
}

# Main-run step from the pilot's stage delay, rounded down to 0.01 ps.
proc ::omrosense::rings::main_step_ps {expected_ps} {
    variable steps_per_delay
    if {![string is double -strict $expected_ps] || $expected_ps <= 0} {
        error "expected stage delay '$expected_ps' ps is not positive"
    }
    return [expr {floor($expected_ps / $steps_per_delay * 100.0) / 100.0}]
}

# The delay that the time step is held to.  The stages of a seeded ring
# differ by mismatch, and at a skewed corner one stage's crossings can
# pair edges of different transitions, so a seeded ring is held to its own
# mean stage delay from the period.
proc ::omrosense::rings::step_reference {point period_ps direct_ps} {
    if {[dict exists $point seed]} {
        return [expr {$period_ps / (2.0 * [dict get $point stages])}]
    }
    return $direct_ps
}

# Stop time of a main run in ps: stop_periods periods of the stage delay
# that the step was set for.  Autostop ends the run long before it.
proc ::omrosense::rings::stop_ps {step_ps stages} {
    variable stop_periods
    variable steps_per_delay
    return [expr {$stop_periods * 2 * $stages * $step_ps * $steps_per_delay}]
}

# A stored step is read back as written, so it must be a positive number of
# ps with at most two decimals, as main_step_ps writes it.
proc ::omrosense::rings::check_given_step {step_ps} {
    if {![::omrosense::measure::positive_number $step_ps]
            || abs(round($step_ps * 100.0) - $step_ps * 100.0) > 1e-6} {
        error "stored time step '$step_ps' ps is not a positive number of whole 0.01 ps"
    }
    return $step_ps
}

proc ::omrosense::rings::check_step {step_ps delay_ps} {
    variable rule_per_delay
    if {$step_ps * $rule_per_delay > $delay_ps} {
        error "time step $step_ps ps exceeds T/$rule_per_delay of the measured $delay_ps ps"
    }
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

# Runs every point, pilots first, and returns one dict a point: period_ps,
# frequency_hz, tphl_ps, tplh_ps, direct_ps, step_ps, seconds and
# pilot_seconds.  A point may name in pilot_at (dvtn_mv, dvtp_mv, tox) the
# process point whose pilot sets its step, so that neighbouring points of a
# finite difference share one step and one pilot run.  A point that carries
# step_ps, a step stored by an earlier run, runs at it with no pilot, and
# its deck is that earlier run's deck.  The stages kind adds crossings, each
# node's rising and falling crossing times in ps.
proc ::omrosense::rings::measure {root points {sizes ""} {kind full}} {
    variable pilot_step_ps
    variable pilot_ceiling_ps
    variable stop_periods
    variable crossings

    variable pilot_stages

    if {$kind ni {full stages}} {
        error "unknown ring measurement kind '$kind'"
    }

    # A seeded point takes the pilot of its mismatch-free ring, so every
    # sample of one ring runs at the same step and shares one pilot run.
    set pilots {}
    set pilot_points {}
    set piloted {}
    set stop [expr {$stop_periods * 2 * $pilot_stages * $pilot_ceiling_ps}]
    set index 0
    foreach point $points {
        if {[dict exists $point step_ps]} {
            check_given_step [dict get $point step_ps]
            incr index
            continue
        }
        lappend piloted $index
        incr index
        set pilot [dict replace [dict remove $point seed] stages $pilot_stages]
        if {[dict exists $point pilot_at]} {
            set pilot [dict merge $pilot [dict get $point pilot_at]]
            dict unset pilot pilot_at
        }
        lappend pilot_points $pilot
        lappend pilots [dict create \
            deck  [deck $root $pilot pilot $pilot_step_ps $stop $sizes] \
            label "pilot [label $pilot]" \
            root  $root]
    }
    set pilot_results {}
    if {[llength $pilots]} {
        set pilot_results [::omrosense::pool::run $pilots]
    }

    # fine pilots of light rings
    set fine {}
    set indices {}
    set index 0
    foreach pilot $pilot_points result $pilot_results {
        set fine_step [pilot_refinement [expr {[pilot_period $result] * 1e12 / (2.0 * $pilot_stages)}]]
        if {$fine_step ne ""} {
            lappend fine [dict create \
                deck  [deck $root $pilot pilot $fine_step $stop $sizes] \
                label "fine pilot [label $pilot]" \
                root  $root]
            lappend indices $index
        }
        incr index
    }
    if {[llength $fine]} {
        foreach index $indices result [::omrosense::pool::run $fine] {
            set coarse [lindex $pilot_results $index]
            dict set result seconds [expr {[dict get $coarse seconds] + [dict get $result seconds]}]
            lset pilot_results $index $result
        }
    }

    # Every point's pilot result, or none where the step was given
    set pilot_of [lrepeat [llength $points] ""]
    foreach index $piloted result $pilot_results {
        lset pilot_of $index $result
    }

    # The stop time follows from the step alone, so a run made again at
    # its stored step is the same deck.
    set mains {}
    set steps {}
    foreach point $points pilot $pilot_of {
        set stages [dict get $point stages]
        if {[dict exists $point step_ps]} {
            set step [dict get $point step_ps]
        } else {
            set step [main_step_ps [expr {[pilot_period $pilot] * 1e12 / (2.0 * $pilot_stages)}]]
        }
        set stop [stop_ps $step $stages]
        lappend steps $step
        lappend mains [dict create \
            deck  [deck $root [dict remove $point step_ps] $kind $step $stop $sizes] \
            label [label $point] \
            root  $root]
    }
    set main_results [::omrosense::pool::run $mains]

    set out {}
    foreach point $points result $main_results step $steps pilot $pilot_of {
        set pilot_seconds 0.0
        if {$pilot ne ""} {
            set pilot_seconds [dict get $pilot seconds]
        }
        set period [expr {[dict get $result period] * 1e12}]
        set tphl   [expr {[dict get $result tphl] * 1e12}]
        set tplh   [expr {[dict get $result tplh] * 1e12}]
        set direct [expr {($tphl + $tplh) / 2.0}]
        check_step $step [step_reference $point $period $direct]
        set row [dict merge $point [dict create \
            period_ps    $period \
            frequency_hz [expr {1e12 / $period}] \
            tphl_ps      $tphl \
            tplh_ps      $tplh \
            direct_ps    $direct \
            step_ps      $step \
            seconds      [dict get $result seconds] \
            pilot_seconds $pilot_seconds]]
        if {$kind eq "stages"} {
            set times {}
            for {set i 1} {$i <= [dict get $point stages]} {incr i} {
                foreach edge {rise fall} {
                    set list {}
                    for {set count 1} {$count <= $crossings} {incr count} {
                        lappend list [expr {[dict get $result n${i}_$edge$count] * 1e12}]
                    }
                    dict set times $i $edge $list
                }
            }
            dict set row crossings $times
        }
        lappend out $row
    }
    return $out
}

# ----------------------------------------------------------------------------
# Rings bench
# ----------------------------------------------------------------------------

# Worst relative error in percent over matching pairs.
proc ::omrosense::rings::worst_error_pct {pairs} {
    if {[llength $pairs] == 0} {
        error "no pairs to compare"
    }
    set worst -1.0
    foreach {value reference} $pairs {
        if {![string is double -strict $value] || ![string is double -strict $reference] || $reference == 0} {
            error "cannot compare '$value' with '$reference'"
        }
        set error [expr {abs($value - $reference) / abs($reference) * 100.0}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Nominal rings at the three supplies, and each ring at the simulated length
# at 1.20 V at the two skewed corners, where slow edges make a short ring
# read fast, all run afresh.  The silicon-length runs are the committed
# ones, with one of them run again at its stored step in place of its row.
# The frequencies go out through a measurement file and come back through
# the decoder's own reader and T = 1/(2nF).
proc ::omrosense::rings::bench {root folder {full ""}} {
    variable names
    variable simulated
    variable silicon
    variable skews
    variable full_path
    variable full_sample

    if {$full eq ""} {
        set full $full_path
    }
    set supplies [::omrosense::kit::supplies $root]
    set nominal  [lindex $supplies 1]
    set stored   [read_full $full $nominal]

    set points {}
    foreach supply $supplies {
        foreach ring $names {
            lappend points [dict create die nominal ring $ring supply_mv $supply \
                dvtn_mv 0 dvtp_mv 0 tox 1.00 stages $simulated]
        }
    }
    foreach {corner dvtn dvtp} $skews {
        foreach ring $names {
            lappend points [dict create die $corner ring $ring supply_mv $nominal \
                dvtn_mv $dvtn dvtp_mv $dvtp tox 1.00 stages $simulated]
        }
    }
    set sample_die  [dict get $full_sample die]
    set sample_ring [dict get $full_sample ring]
    set sample_point ""
    foreach point [silicon_points $nominal] {
        if {[dict get $point die] eq $sample_die && [dict get $point ring] eq $sample_ring} {
            set sample_point [dict merge $point \
                [dict create step_ps [dict get $stored $sample_die $sample_ring step_ps]]]
        }
    }
    if {$sample_point eq ""} {
        error "sample run $sample_die $sample_ring is not a silicon-length run"
    }
    set measured [measure $root [linsert $points end $sample_point]]
    set fresh [lindex $measured end]

    # committed silicon runs, the fresh one in place of its row
    set runs [lrange $measured 0 end-1]
    foreach point [silicon_points $nominal] {
        set die  [dict get $point die]
        set ring [dict get $point ring]
        if {$die eq $sample_die && $ring eq $sample_ring} {
            lappend runs $fresh
            continue
        }
        lappend runs [dict merge $point [dict filter [dict get $stored $die $ring] key frequency_hz direct_ps]]
    }

    file mkdir $folder
    set path [file join $folder rings_nominal.csv]
    set rows {}
    foreach result $runs {
        lappend rows [dict create die [dict get $result die] supply_mv [dict get $result supply_mv] \
            ring [dict get $result ring] stages [dict get $result stages] \
            frequency_hz [dict get $result frequency_hz]]
    }
    ::omrosense::measure::write $path $rows
    set delays [::omrosense::measure::stage_delays $path $supplies]

    set figures {}
    set formula_pairs {}
    set run_seconds {}
    foreach result $runs {
        set die [dict get $result die]
        set supply_mv [dict get $result supply_mv]
        set ring [dict get $result ring]
        set formula [dict get $delays $die $supply_mv $ring]
        lappend formula_pairs $formula [dict get $result direct_ps]
        if {$die eq "nominal"} {
            set index [lsearch $names $ring]
            lappend figures [format "t%d_%dmv_ps" $index $supply_mv] [format %.3f $formula]
            lappend run_seconds [dict get $result seconds]
        }
    }

    set length_pairs {}
    foreach {corner dvtn dvtp} [list nominal 0 0 {*}$skews] {
        foreach ring $names {
            lappend length_pairs [dict get $delays silicon_$corner $nominal $ring] \
                [dict get $delays $corner $nominal $ring]
        }
    }
    set sample [sample_gap $fresh [dict get $stored $sample_die $sample_ring]]

    lappend figures formula_error_pct     [format %.4f [worst_error_pct $formula_pairs]]
    lappend figures full_length_error_pct [format %.4f [worst_error_pct $length_pairs]]
    lappend figures full_sample_error_pct [::omrosense::measure::gap_text [lindex $sample 0]]
    lappend figures simulated_stages      $simulated
    lappend figures silicon_stages        $silicon
    lappend figures ring_run_mean_seconds [format %.3f [expr {[::tcl::mathop::+ {*}$run_seconds] / [llength $run_seconds]}]]
    return [dict create figures $figures measured $measured file $path sample $sample]
}

# ----------------------------------------------------------------------------
# Committed runs at the silicon length
# ----------------------------------------------------------------------------

namespace eval ::omrosense::rings {
    variable full_columns {die supply_mv ring stages frequency_hz direct_ps step_ps}
    variable full_path    [file join $::omrosense::root tests cases full_ring_runs.csv]

    # The run made again on every pass: the nwide ring at (-200, +200 mV),
    # where a short ring reads furthest off (design review F18).
    variable full_sample  {die silicon_nfast_pslow ring nwide}
}

# Each ring at the silicon length at 1.20 V, at nominal and at the two
# skewed corners.
proc ::omrosense::rings::silicon_points {nominal} {
    variable names
    variable silicon
    variable skews
    set points {}
    foreach {corner dvtn dvtp} [list nominal 0 0 {*}$skews] {
        foreach ring $names {
            lappend points [dict create die silicon_$corner ring $ring supply_mv $nominal \
                dvtn_mv $dvtn dvtp_mv $dvtp tox 1.00 stages $silicon]
        }
    }
    return $points
}

# Measured silicon-length runs as the committed table's text.
proc ::omrosense::rings::full_text {measured run} {
    variable full_columns
    set lines [list "# [string repeat - 76]" \
        "# full_ring_runs.csv        Ring runs at the silicon length" \
        "# [string repeat - 76]" \
        "# Generated by bin/omrosense silicon from its own ngspice runs, run $run;" \
        "# do not edit." \
        [csv::join $full_columns]]
    foreach result $measured {
        dict with result {}
        lappend lines [csv::join [list $die $supply_mv $ring $stages \
            [format %.10g $frequency_hz] [format %.4f $direct_ps] \
            [format %.2f [check_given_step $step_ps]]]]
    }
    return [join $lines \n]\n
}

# The nine silicon-length runs, each with its pilot, written to
# full_ring_runs.csv in the folder and read back.
proc ::omrosense::rings::silicon_study {root folder} {
    set nominal [lindex [::omrosense::kit::supplies $root] 1]
    set measured [measure $root [silicon_points $nominal]]
    set path [file join $folder full_ring_runs.csv]
    ::omrosense::measure::write_text $path [full_text $measured [::omrosense::pool::run_name]]
    read_full $path $nominal
    return [dict create path $path runs [llength $measured] measured $measured]
}

proc ::omrosense::rings::silicon_figures {result seconds} {
    return [list \
        silicon_runs    [dict get $result runs] \
        ngspice_runs    [llength [lsort -unique $::omrosense::pool::ledger]] \
        silicon_seconds [format %.0f $seconds]]
}

# Runs by die and ring.  Every ring at every corner must be present once,
# at the nominal supply and the silicon stage count.
proc ::omrosense::rings::read_full {path nominal} {
    variable full_columns
    variable names
    variable silicon

    set dies [lsort -unique [lmap point [silicon_points $nominal] {dict get $point die}]]
    set rows [dict create]
    set problems {}
    foreach row [::omrosense::study::read_csv $path $full_columns] {
        dict with row {}
        set before [llength $problems]
        if {$die ni $dies} {
            lappend problems [list $line "die '$die' is not one of [join $dies {, }]"]
        }
        if {$ring ni $names} {
            lappend problems [list $line "unknown ring '$ring'"]
        }
        if {$supply_mv ne $nominal} {
            lappend problems [list $line "supply '$supply_mv' mV is not the nominal $nominal mV"]
        }
        if {$stages ne $silicon} {
            lappend problems [list $line "stage count '$stages' is not the silicon $silicon"]
        }
        foreach name {frequency_hz direct_ps} {
            if {![::omrosense::measure::positive_number [set $name]]} {
                lappend problems [list $line "$name '[set $name]' is not a positive number"]
            }
        }
        if {[catch {check_given_step $step_ps}]} {
            lappend problems [list $line "step '$step_ps' ps is not a positive number of whole 0.01 ps"]
        }
        if {[llength $problems] > $before} {
            continue
        }
        if {[dict exists $rows $die $ring]} {
            lappend problems [list $line "$die, $ring ring is given twice, first on line [dict get $rows $die $ring line]"]
            continue
        }
        dict set rows $die $ring [dict create frequency_hz $frequency_hz direct_ps $direct_ps \
            step_ps $step_ps line $line]
    }
    if {[llength $problems]} {
        ::omrosense::measure::refuse $path $problems
    }

    set missing {}
    foreach die $dies {
        foreach ring $names {
            if {![dict exists $rows $die $ring]} {
                lappend missing "$die $ring"
            }
        }
    }
    if {[llength $missing]} {
        error "$path: no run of [join $missing {, }] at $nominal mV"
    }
    return $rows
}

# Worst gap (measure::gap_pct) of a run made again against its committed
# run, over frequency and direct delay, as {gap quantity}.
proc ::omrosense::rings::sample_gap {fresh stored} {
    set worst ""
    foreach quantity {frequency_hz direct_ps} {
        set gap [::omrosense::measure::gap_pct [dict get $fresh $quantity] [dict get $stored $quantity]]
        if {$worst eq "" || $gap > [lindex $worst 0]} {
            set worst [list $gap $quantity]
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Step study
# ----------------------------------------------------------------------------

# Worst relative gap in percent of the pairs {label value reference}, with
# its label, the first of equal gaps kept.
proc ::omrosense::rings::worst_gap {pairs} {
    if {[llength $pairs] == 0} {
        error "no pairs to compare"
    }
    set worst ""
    foreach {label value reference} $pairs {
        foreach number [list $value $reference] {
            if {![::omrosense::measure::positive_number $number]} {
                error "$label: '$number' is not a positive delay"
            }
        }
        set gap [expr {abs($value - $reference) / $reference * 100.0}]
        if {$worst eq "" || $gap > [lindex $worst 0]} {
            set worst [list $gap $label]
        }
    }
    return $worst
}

proc ::omrosense::rings::check_steps {worst what} {
    variable step_limit_pct
    lassign $worst gap label
    if {$gap > $step_limit_pct} {
        error [format "%s of %s is %.4f %% off the reference, above %s %%" $what $label $gap $step_limit_pct]
    }
    return $worst
}

# Main runs at the fastest and slowest grid corners, at the lowest and
# highest supply, each with the pilot that the grid gives it, against the
# reference deck at T/400 and T/800.
proc ::omrosense::rings::step_study {root} {
    variable names
    variable simulated
    variable reference_steps

    lassign [::omrosense::kit::supplies $root] low - high
    set shifts $::omrosense::study::shifts_mv
    set toxes  $::omrosense::study::toxes
    set corners [list \
        [::omrosense::study::die_name [lindex $shifts 0] [lindex $shifts 0] [lindex $toxes 0]] \
        [::omrosense::study::die_name [lindex $shifts end] [lindex $shifts end] [lindex $toxes end]]]
    set points {}
    foreach point [::omrosense::study::grid] {
        if {[dict get $point die] ni $corners} {
            continue
        }
        foreach supply [list $low $high] {
            foreach ring $names {
                lappend points [dict merge $point [dict create ring $ring supply_mv $supply stages $simulated]]
            }
        }
    }
    set measured [measure $root $points]

    set references {}
    foreach divisor [list $reference_steps [expr {2 * $reference_steps}]] {
        set jobs {}
        foreach result $measured {
            set point [dict filter $result key ring supply_mv dvtn_mv dvtp_mv tox stages]
            set delay [dict get $result direct_ps]
            set step [expr {[dict get $result step_ps] * $::omrosense::rings::steps_per_delay / double($divisor)}]
            set stop [expr {4 * ($::omrosense::rings::reference_lap + 2) * $simulated * $delay}]
            lappend jobs [dict create \
                deck  [deck $root $point reference $step $stop] \
                label "reference T/$divisor [label $point]" \
                root  $root]
        }
        dict set references $divisor [::omrosense::pool::run $jobs]
    }

    set period_pairs {}
    set direct_pairs {}
    set convergence_pairs {}
    foreach result $measured coarse [dict get $references $reference_steps] \
            fine [dict get $references [expr {2 * $reference_steps}]] {
        set label "[dict get $result die] [dict get $result ring] [dict get $result supply_mv] mV"
        set reference [expr {[dict get $coarse period] * 1e12 / (2.0 * $simulated)}]
        set finer [expr {[dict get $fine period] * 1e12 / (2.0 * $simulated)}]
        lappend period_pairs $label [expr {[dict get $result period_ps] / (2.0 * $simulated)}] $reference
        lappend direct_pairs $label [dict get $result direct_ps] $reference
        lappend convergence_pairs $label $reference $finer
    }
    return [dict create measured $measured \
        period      [worst_gap $period_pairs] \
        direct      [worst_gap $direct_pairs] \
        convergence [worst_gap $convergence_pairs]]
}


proc ::omrosense::rings::step_figures {result} {
    set measured [dict get $result measured]
    set main  [lmap row $measured {dict get $row seconds}]
    set pilot [lmap row $measured {dict get $row pilot_seconds}]
    return [list \
        step_runs                 [llength $measured] \
        step_period_worst_pct     [format %.4f [lindex [dict get $result period] 0]] \
        step_direct_worst_pct     [format %.4f [lindex [dict get $result direct] 0]] \
        reference_convergence_pct [format %.6f [lindex [dict get $result convergence] 0]] \
        main_run_mean_seconds     [format %.3f [expr {[::tcl::mathop::+ {*}$main] / [llength $main]}]] \
        pilot_run_mean_seconds    [format %.3f [expr {[::tcl::mathop::+ {*}$pilot] / [llength $pilot]}]]]
}

proc ::omrosense::rings::step_sections {result} {
    variable reference_steps
    variable reference_options
    set lines [list "## Time step against a converged reference" "" \
        [format "Each main run below ran exactly as the fit grid runs it, with its block's pilot. The reference is the same ring at T/%d with %s, timed between rising crossings %d and %d of n1. The same reference at T/%d differs from it by at most %.6f %% (%s)." \
            $reference_steps $reference_options $::omrosense::rings::reference_lap \
            [expr {$::omrosense::rings::reference_lap + 1}] [expr {2 * $reference_steps}] \
            [lindex [dict get $result convergence] 0] [lindex [dict get $result convergence] 1]] "" \
        "The table below gives each main run's step and its T = 1/(2nF) and direct stage delay." "" \
        "| die | ring | supply (mV) | step (ps) | T (ps) | direct (ps) | main run (s) |" "|---|---|---|---|---|---|---|"]
    foreach row [dict get $result measured] {
        lappend lines [format "| %s | %s | %d | %.2f | %.4f | %.4f | %.2f |" [dict get $row die] [dict get $row ring] \
            [dict get $row supply_mv] [dict get $row step_ps] \
            [expr {[dict get $row period_ps] / (2.0 * [dict get $row stages])}] \
            [dict get $row direct_ps] [dict get $row seconds]]
    }
    lappend lines "" [format "The worst gap of T is %.4f %% (%s), which the study holds to %s %%. The worst gap of the direct delay is %.4f %% (%s). It is printed, not held to that limit, because it times one stage where T averages over the whole period." \
        {*}[dict get $result period] $::omrosense::rings::step_limit_pct {*}[dict get $result direct]]
    return [join $lines \n]
}
