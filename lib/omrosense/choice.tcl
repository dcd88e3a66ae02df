# ----------------------------------------------------------------------------
# choice.tcl        Ring sizes chosen by decoded error at the selection points
# ----------------------------------------------------------------------------

namespace eval ::omrosense::choice {
    # The three candidates that the sizing screen kept, in its order: run
    # 20261220T051954Z-15dd272d of bin/omrosense sizing (reports/sizing.md).
    variable kept {wn0.50-m30-k20 wn0.50-m30-k8 wn0.50-m30-k4}

    # Run by the same method and reported beside them, but not chosen: the
    # plan's earlier provisional sizes at m = 10 (design review F17) and
    # the screen's best at the narrower width.  The screen kept neither, so
    # they show whether its narrowing to m = 30 and Wn = 0.50 um holds
    # under decoded error (design review F14).
    variable compared {wn0.50-m10-k4 wn0.30-m30-k20}

    # Drawn like the unseen points with a seed of their own and none equal
    # to an unseen point, so that the unseen points take no part in the
    # choice.
    variable points [file join $::omrosense::root tests cases selection_points.csv]

    # The supply sets each candidate is decoded with: all three, then each
    # one alone.  The score is taken from the first with the split fit.
    variable sets {all low nominal high}

    # heading of the choice's part of the sizing report
    variable heading "# Choice by decoded error"
}

# ----------------------------------------------------------------------------
# Score and choice
# ----------------------------------------------------------------------------

# Sizes of a screen candidate by name.
proc ::omrosense::choice::sizes {name} {
    foreach sizes [::omrosense::sizing::candidates] {
        if {[dict get $sizes name] eq $name} {
            return $sizes
        }
    }
    error "'$name' is not a sizing candidate"
}

# One die's term: the largest of |ΔVtn error| / 20 mV, |ΔVtp error| / 20 mV
# and |Tox error| / 3 %, from a dict of the three errors.
proc ::omrosense::choice::term {errors} {
    set worst ""
    foreach {name limit} $::omrosense::extract::limits {
        if {![dict exists $errors $name]} {
            error "no $name error to score"
        }
        set value [::omrosense::measure::number [dict get $errors $name] "$name error"]
        set ratio [expr {abs($value) / double($limit)}]
        if {$worst eq "" || $ratio > $worst} {
            set worst $ratio
        }
    }
    return $worst
}

# A candidate's score, the worst term over its decoded dies, with the die
# where it occurs and that die's errors.  The first of equal terms is kept.
proc ::omrosense::choice::score {records} {
    if {[llength $records] == 0} {
        error "no decoded dies to score"
    }
    set found ""
    foreach record $records {
        set errors [::omrosense::extract::errors $record]
        set value [term $errors]
        if {$found eq "" || $value > [dict get $found score]} {
            set found [dict create score $value die [dict get $record die] errors $errors]
        }
    }
    return $found
}

# The candidate of least score from a list of name and score in the
# screen's order.  On equal scores the one the screen ranked earlier is
# taken, so a tie keeps the provisional sizes.
proc ::omrosense::choice::pick {scored} {
    if {[llength $scored] == 0 || [llength $scored] % 2} {
        error "no candidate scores to choose from: '$scored'"
    }
    return [lindex [::omrosense::sizing::rank $scored] 0]
}

# ----------------------------------------------------------------------------
# One candidate
# ----------------------------------------------------------------------------

# Supplies of a set name: every supply for all, else the one named.
proc ::omrosense::choice::supplies_of {set supplies} {
    switch -- $set {
        all     { return {} }
        low     { return [list [lindex $supplies 0]] }
        nominal { return [list [lindex $supplies 1]] }
        high    { return [list [lindex $supplies 2]] }
        default { error "unknown supply set '$set'" }
    }
}

# The whole method on one candidate: the simulated n from the full_ring
# comparison at nominal and the skewed corners, the 243-point grid at the
# three supplies, both fits, the direct runs at the selection points and
# their decode with all three supplies and each single supply.  Every run
# goes through the pool and its cache.  A failed run fails the candidate.
proc ::omrosense::choice::candidate {root name folder {progress stderr}} {
    variable points
    variable sets
    set sizes [sizes $name]

    puts $progress "choose: $name, simulated stage count"
    flush $progress
    lassign [::omrosense::sizing::simulated_stages $root $sizes] stages tried

    puts $progress "choose: $name, grid of 243 points at $stages stages"
    flush $progress
    set grid_folder [file join $folder grid]
    set grid [::omrosense::study::measure $root $grid_folder [::omrosense::study::grid] $sizes $stages]
    set supplies [dict get $grid supplies]
    set reference [::omrosense::study::check_reference \
        [::omrosense::study::reference_error $grid_folder $supplies]]

    set header [dict merge [dict create generator "bin/omrosense choose" \
        run [::omrosense::pool::run_name]] [::omrosense::grid::deck_header $supplies $sizes $stages]]
    set table_path [file join $folder sg13g2_rings.grid]
    ::omrosense::grid::write $table_path $header [::omrosense::grid::rows_of $grid_folder $supplies]
    set model_path [file join $folder sg13g2_rings.model]
    set samples [::omrosense::study::build_model [::omrosense::grid::read $table_path] $model_path]
    set model [::omrosense::model::read $model_path]
    set residual [::omrosense::study::residual_figures $model $samples]

    puts $progress "choose: $name, direct runs at the selection points"
    flush $progress
    set chosen [::omrosense::study::read_points $points]
    set selection_folder [file join $folder selection]
    set selection [::omrosense::study::measure $root $selection_folder \
        [::omrosense::study::point_list $points] $sizes $stages]
    set playback [::omrosense::study::playback_result $model $selection_folder \
        [dict get $selection runs] $supplies]

    puts $progress "choose: $name, decode of the selection points"
    flush $progress
    set jobs {}
    set path [file join $selection_folder frequencies.csv]
    foreach fit $::omrosense::model::fits {
        foreach set $sets {
            lappend jobs [list [list $fit $set] $path $fit [supplies_of $set $supplies] $model_path]
        }
    }
    set decoded [dict create]
    dict for {key lines} [::omrosense::extract::decode_jobs $jobs [file join $folder decode]] {
        lassign $key fit set
        set records [::omrosense::extract::records selection $fit $lines $chosen]
        set worst [dict create]
        foreach quantity [dict keys $::omrosense::extract::limits] {
            dict set worst $quantity [dict get [::omrosense::extract::worst $records $quantity] value]
        }
        dict set decoded $fit $set [dict create records $records worst $worst score [score $records]]
    }

    return [dict create name $name sizes $sizes stages $stages tried $tried \
        supplies $supplies reference $reference residual $residual \
        grid_runs [dict get $grid runs] selection_runs [dict get $selection runs] \
        table_path $table_path model_path $model_path \
        playback [dict create split [dict get $playback split worst] whole [dict get $playback whole worst]] \
        decoded $decoded score [dict get $decoded split all score score]]
}

# ----------------------------------------------------------------------------
# Silicon stage count of the choice
# ----------------------------------------------------------------------------

# The choice's sensitivity matrix at the screen's nominal base, from the
# screen's own difference points at the choice's simulated n, then the
# screen's Monte Carlo of its base ring and the silicon n it implies.
proc ::omrosense::choice::silicon {root result {samples 100} {first_seed 1000} {progress stderr}} {
    set name [dict get $result name]
    set sizes [dict get $result sizes]
    set stages [dict get $result stages]
    set supplies [dict get $result supplies]
    puts $progress "choose: $name, sensitivity at nominal and $samples-sample Monte Carlo at $stages stages"
    flush $progress
    set points [lmap point [::omrosense::sizing::points $supplies $stages] {
        expr {[dict get $point base] eq "nominal" ? $point : [continue]}
    }]
    set delays [dict create]
    foreach run [::omrosense::rings::measure $root $points $sizes] {
        dict set delays [dict get $run ring] [dict get $run supply_mv] [dict get $run offset] \
            [::omrosense::measure::stage_delay_ps $stages [dict get $run frequency_hz]]
    }
    set matrix [::omrosense::sizing::sensitivity $delays $supplies]
    set screen [dict create supplies $supplies kept [list $name] \
        candidates [dict create $name [dict create sizes $sizes \
            bases [dict create nominal [dict create matrix $matrix]]]]]
    return [::omrosense::sizing::silicon $root $screen $samples $first_seed $stages]
}

# Every kept candidate in the screen's order, then the compared one, and
# the choice among the kept.  A candidate that fails ends the study with
# its error; none drops out.
proc ::omrosense::choice::study {root folder {progress stderr}} {
    variable kept
    variable compared
    set results [dict create]
    set scored {}
    foreach name [concat $kept $compared] {
        if {[catch {candidate $root $name [file join $folder $name] $progress} result]} {
            error "choose: candidate $name failed: $result"
        }
        dict set results $name $result
        if {$name in $kept} {
            lappend scored $name [dict get $result score]
        }
    }
    set choice [pick $scored]
    if {[catch {silicon $root [dict get $results $choice] 100 1000 $progress} silicon]} {
        error "choose: silicon stage count of $choice failed: $silicon"
    }
    return [dict create candidates $results choice $choice silicon $silicon]
}

# ----------------------------------------------------------------------------
# Figures and report
# ----------------------------------------------------------------------------

# A candidate's name as a figure name: wn0.50-m30-k20 is wn050_m30_k20.
proc ::omrosense::choice::figure_name {name} {
    return [string map {. "" - _} $name]
}

proc ::omrosense::choice::figures {study runs seconds} {
    set choice [dict get $study choice]
    set pairs [list choice $choice \
        choice_score [format %.4f [dict get $study candidates $choice score]]]
    dict for {name result} [dict get $study candidates] {
        set worst [dict get $result decoded split all worst]
        set at [dict get $result decoded split all score]
        set name [figure_name $name]
        lappend pairs \
            ${name}_simulated_stages [dict get $result stages] \
            ${name}_score            [format %.4f [dict get $result score]] \
            ${name}_score_die        [dict get $at die] \
            ${name}_vtn_worst_mv     [format %.1f [dict get $worst dvtn_mv]] \
            ${name}_vtp_worst_mv     [format %.1f [dict get $worst dvtp_mv]] \
            ${name}_tox_worst_pct    [format %.3f [dict get $worst tox_pct]] \
            ${name}_playback_pct     [format %.4f [dict get $result playback split score_pct]]
    }
    lappend pairs {*}[::omrosense::sizing::silicon_figures [dict get $study silicon]] \
        study_runs $runs study_seconds [format %.0f $seconds]
    return $pairs
}

proc ::omrosense::choice::sections {study run} {
    variable kept
    set candidates [dict get $study candidates]
    set names [dict keys $candidates]
    set lines [list "## Candidates by decoded error" "" \
        "Each candidate that the sizing screen kept, and the two compared ones beside them, was run through the whole method: the simulated stage count from the full_ring comparison with 31 stages at nominal and both skewed corners, the 243-point grid at the three supplies, both fits, and the direct runs at the 40 selection points of tests/cases/selection_points.csv, decoded by bin/omrosense decode with each fit and all three supplies. Playback is the worst score of each fit against the direct stage delays (5 is the limit). Extraction is the worst absolute error over the 40 dies (\u0394Vtn mV, \u0394Vtp mV, Tox %). The score is the worst over the dies of the largest of |\u0394Vtn error| / 20 mV, |\u0394Vtp error| / 20 mV and |Tox error| / 3 %, split fit, all three supplies; the kept candidate of least score is chosen, and on equal scores the one the screen ranked earlier. The compared candidates take no part in the choice. The 40 unseen points were not decoded for this choice. Run $run." "" \
        "| candidate | Wn um | Wp um | m | k | simulated n | playback split % | playback whole % | extraction split | extraction whole | score | at die | chosen |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach name $names {
        set result [dict get $candidates $name]
        set sizes [dict get $result sizes]
        set cells [list $name [format %.2f [dict get $sizes wn]] [format %.2f [dict get $sizes wp]] \
            [dict get $sizes m] [dict get $sizes k] [dict get $result stages] \
            [format %.4f [dict get $result playback split score_pct]] \
            [format %.4f [dict get $result playback whole score_pct]]]
        foreach fit {split whole} {
            set worst [dict get $result decoded $fit all worst]
            lappend cells [format "%.1f mV, %.1f mV, %.3f %%" [dict get $worst dvtn_mv] \
                [dict get $worst dvtp_mv] [dict get $worst tox_pct]]
        }
        set mark [expr {$name eq [dict get $study choice] ? "yes" : ""}]
        if {$name ni $kept} {
            set mark "not kept by the screen, compared only"
        }
        lappend cells [format %.4f [dict get $result score]] [dict get $result decoded split all score die] $mark
        lappend lines "| [join $cells { | }] |"
    }

    lappend lines "" "## Single supplies" "" \
        "The same dies decoded with one supply at a time, split fit, as the worst absolute error and the score the same rule would give. One supply cannot separate three parameters, so these figures are outside the specification's accuracy and take no part in the choice." "" \
        "| candidate | supply | extraction split | score |" "|---|---|---|---|"
    foreach name $names {
        set result [dict get $candidates $name]
        foreach set {low nominal high} supply [dict get $result supplies] {
            set entry [dict get $result decoded split $set]
            set worst [dict get $entry worst]
            lappend lines [format "| %s | %d mV | %.1f mV, %.1f mV, %.3f %% | %.4f |" $name $supply \
                [dict get $worst dvtn_mv] [dict get $worst dvtp_mv] [dict get $worst tox_pct] \
                [dict get $entry score score]]
        }
    }

    lappend lines "" "## Simulated stage count and grid" "" \
        "| candidate | full_ring worst % by stage count | grid runs | selection runs | T from F against direct % | fit residual split % | fit residual whole % |" \
        "|---|---|---|---|---|---|---|"
    foreach name $names {
        set result [dict get $candidates $name]
        set tried [lmap {count error} [dict get $result tried] {format "%d: %.4f" $count $error}]
        set residual [dict get $result residual]
        lappend lines [format "| %s | %s | %d | %d | %.4f | %s | %s |" $name [join $tried {; }] \
            [dict get $result grid_runs] [dict get $result selection_runs] \
            [lindex [dict get $result reference] 0] \
            [dict get $residual fit_split_worst_pct] [dict get $residual fit_whole_worst_pct]]
    }

    set silicon [dict get $study silicon]
    set monte [dict get $silicon monte_carlo]
    lassign [dict get $monte seeds] first last
    lappend lines "" "## Sensitivity of [dict get $study choice] at nominal" "" \
        [::omrosense::sizing::matrix_table $silicon [dict get $study choice] nominal] "" \
        "## Monte Carlo of the [dict get $study choice] base ring" "" \
        [format "%d samples, seeds %d to %d, %d stages, nominal process, section mos_tt_mismatch, at each supply. At %d mV the per-stage delay sigma is %.3f %% and the ring T sigma %.4f %%. The ring spread expressed as one parameter alone needs %d stages for 5 mV of \u0394Vtn and %d for 5 mV of \u0394Vtp, so the silicon ring has %d stages; through the least-squares inverse it decodes to a sigma of %.2f mV (\u0394Vtn), %.2f mV (\u0394Vtp) and %.3f %% (Tox) at %d stages." \
            [dict get $monte samples] $first $last [dict get $monte stages] [dict get $monte supply_mv] \
            [dict get $monte stage_sigma_pct] [dict get $monte ring_sigma_pct] \
            [dict get $silicon stages_vtn] [dict get $silicon stages_vtp] [dict get $silicon silicon] \
            [dict get $silicon spread vtn] [dict get $silicon spread vtp] [dict get $silicon spread tox] \
            [dict get $monte stages]]
    return [join $lines \n]
}

# The sizing report with the choice's sections in place of any earlier
# ones, so the screen's figures and the choice stand in one report.
proc ::omrosense::choice::sizing_report {screen_text sections run} {
    variable heading
    set at [string first "\n$heading\n" $screen_text]
    if {$at >= 0} {
        set screen_text [string range $screen_text 0 $at]
    }
    if {[string first "# omrosense sizing\n" $screen_text] != 0} {
        error "the sizing report does not start with its title"
    }
    return "[string trimright $screen_text \n]\n\n$heading\n\nThe sections below were added by `bin/omrosense choose`, run $run, to the report of `bin/omrosense sizing` above.\n\n$sections\n"
}
