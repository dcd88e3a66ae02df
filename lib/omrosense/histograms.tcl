# ----------------------------------------------------------------------------
# histograms.tcl   Supply-set decodes, histograms and pictures
# ----------------------------------------------------------------------------

namespace eval ::omrosense::histograms {
    # upper bin edges of the absolute error, the last bin is open
    variable shift_edges_mv {2 5 10 20 50}
    variable tox_edges_pct  {0.5 1 2 3 5}

    variable kinds {
        unseen {unseen points}
        split  {split points}
        fitted {fitted points}
    }
    # decodes judged by their residual alone
    variable residual_kinds {
        review   {review points}
        mismatch {dies with kit mismatch}
    }
    variable fits {
        split {column split       title {split fit}}
        whole {column {whole range} title {whole-range fit}}
    }
    variable flags $::omrosense::search::flag_names

    # fit whose decodes are binned and drawn
    variable decoder_fit split

    # bar colours in supply-set order, so a set keeps its colour in every
    # picture of a run
    variable palette {#9400d3 #009e73 #56b4e9 #e69f00 #f0e442 #0072b2 #e51e10}

    variable record_keys {kind die fit supplies true_dvtn_mv true_dvtp_mv true_tox
        dvtn_mv dvtp_mv tox residual_pct flags}

    variable model_path    [file join $::omrosense::root model sg13g2_rings.model]
    variable mismatch_path [file join $::omrosense::root tests cases mismatch_dies.csv]

    # fixed grid dies, decoded on every pass against their committed decodes
    variable sample_shifts_mv {-150 0 150}
    variable sample_toxes     {0.95 1.00 1.05}
    variable sample_path      [file join $::omrosense::root tests cases grid_decodes.csv]
    variable sample_columns   {fit die dvtn_mv dvtp_mv tox residual_pct supplies_mv flags}
}

# ----------------------------------------------------------------------------
# Decode jobs
# ----------------------------------------------------------------------------

# Seven supply sets on the split fit, then the whole-range fit
proc ::omrosense::histograms::set_jobs {kind path supplies} {
    variable model_path
    set jobs {}
    foreach set [supply_sets $supplies] {
        lappend jobs [list [list $kind split $set] $path split $set $model_path]
    }
    lappend jobs [list [list $kind whole $supplies] $path whole $supplies $model_path]
    return $jobs
}

# Both fits at all three supplies
proc ::omrosense::histograms::full_jobs {kind path supplies} {
    variable model_path
    return [lmap fit {split whole} {
        list [list $kind $fit $supplies] $path $fit $supplies $model_path
    }]
}

# ----------------------------------------------------------------------------
# CI decodes
# ----------------------------------------------------------------------------

# Unseen, fixed grid, review and mismatch decodes of a CI pass
proc ::omrosense::histograms::run {root build} {
    variable sample_path
    variable mismatch_path
    set folder [file join $build histograms]

    set table [::omrosense::grid::check_decks [::omrosense::grid::read $::omrosense::grid::path]]
    set stored [read_sample $sample_path]
    check_digest $stored $table
    set sample_file [::omrosense::grid::write_frequencies [sample_table $table] [file join $folder sample]]

    set pass [hold_pass [::omrosense::unseen::pass $root [file join $folder unseen]] unseen]
    set points [::omrosense::study::read_points [file join [dict get $pass folder] points.csv]]
    set review [hold_pass [::omrosense::unseen::pass $root [file join $folder review] review] review]
    set supplies [::omrosense::kit::supplies $root]

    set jobs [concat \
        [set_jobs unseen [file join [dict get $pass folder] frequencies.csv] $supplies] \
        [set_jobs sample $sample_file [dict get $table header supplies_mv]] \
        [full_jobs review [file join [dict get $review folder] frequencies.csv] $supplies] \
        [full_jobs mismatch $mismatch_path $supplies]]

    set records {}
    set fresh [dict create]
    set residual_only [dict create]
    dict for {key decoded} [::omrosense::extract::decode_jobs $jobs $folder] {
        lassign $key kind fit -
        switch -- $kind {
            unseen {
                lappend records {*}[::omrosense::extract::records unseen $fit $decoded $points]
            }
            sample {
                foreach line $decoded {
                    dict set fresh [sample_key $fit [dict get $line supplies] [dict get $line die]] $line
                }
            }
            default {
                dict set residual_only $kind $fit $decoded
            }
        }
    }
    set sample [compare_sample $stored $fresh]

    set run [::omrosense::pool::run_name]
    return [dict create records $records residual_only $residual_only sample $sample \
        stored [dict get $stored header] table_digest [dict get $table digest] \
        pictures [plot $records $folder $run] run $run supplies $supplies passes [list $pass $review]]
}

# The committed runs of a point set are decoded only while the points run
# afresh in this pass stay within the sample limit of them.
proc ::omrosense::histograms::hold_pass {pass name} {
    if {![dict exists $pass worst] || [llength [dict get $pass worst]] != 5} {
        error "$name pass: no sample gap against its committed runs"
    }
    lassign [dict get $pass worst] gap die supply ring quantity
    if {![::omrosense::measure::within_sample_limit $gap]} {
        error [format "%s pass: %s, %s ring at %s mV, %s is %s %% off its committed run, above %s %%" \
            $name $die $ring $supply $quantity [::omrosense::measure::gap_text $gap] \
            $::omrosense::measure::sample_limit_pct]
    }
    return $pass
}

proc ::omrosense::histograms::figures {result} {
    set pairs [worst_figures [dict get $result records] unseen [dict get $result supplies]]
    lappend pairs {*}[residual_figures $result [residual_order $result]]
    lappend pairs \
        fitted_sample_decodes [dict get $result sample count] \
        fitted_sample_gap_pct [::omrosense::measure::gap_text [lindex [dict get $result sample worst] 0]]
    foreach pass [dict get $result passes] {
        if {[dict exists $pass set] && [dict get $pass set] eq "review"} {
            lappend pairs review_sample_error_pct [::omrosense::measure::gap_text [lindex [dict get $pass worst] 0]]
        }
    }
    return $pairs
}

proc ::omrosense::histograms::sections {result} {
    set lines {}
    foreach pass [dict get $result passes] {
        lappend lines [::omrosense::unseen::sentence $pass] ""
    }
    lappend lines \
        [tables [dict get $result records] [dict get $result run]] "" \
        {*}[residual_lines $result [residual_order $result]] "" \
        {*}[sample_lines $result] "" \
        {*}[picture_lines [dict get $result pictures]]
    return [join $lines \n]
}

# Kinds of the residual tables, those of the records first
proc ::omrosense::histograms::residual_order {result} {
    variable residual_kinds
    set order [lsort -unique [lmap record [dict get $result records] {dict get $record kind}]]
    foreach kind [dict keys $residual_kinds] {
        if {[dict exists $result residual_only $kind]} {
            lappend order $kind
        }
    }
    return $order
}

proc ::omrosense::histograms::picture_lines {pictures} {
    set lines [list "## Pictures" "" \
        "The pictures were drawn by gnuplot into build/ and are not committed:" ""]
    foreach path $pictures {
        lappend lines "- [file join {*}[lrange [file split $path] end-2 end]]"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Fitted-point study
# ----------------------------------------------------------------------------

# Decodes of every grid die of the committed table
proc ::omrosense::histograms::study {build} {
    variable model_path
    variable fits
    set started [clock seconds]
    set folder [file join $build fitted]
    set table [::omrosense::grid::check_decks [::omrosense::grid::read $::omrosense::grid::path]]
    set run [study_run_name $started $table $model_path]

    set path [::omrosense::grid::write_frequencies $table $folder]
    set points [::omrosense::study::read_points [file join $folder points.csv]]
    set supplies [dict get $table header supplies_mv]

    set records {}
    set sample {}
    set dies [sample_dies]
    dict for {key decoded} [::omrosense::extract::decode_jobs [set_jobs fitted $path $supplies] $folder] {
        lassign $key - fit set
        lappend records {*}[::omrosense::extract::records fitted $fit $decoded $points]
        set byDie [dict create]
        foreach line $decoded {
            dict set byDie [dict get $line die] $line
        }
        foreach die $dies {
            if {![dict exists $byDie $die]} {
                error "fixed grid die '$die' was not decoded with the [dict get $fits $fit title] at [set_label $set] mV"
            }
            lappend sample [dict merge [dict create fit $fit] [dict get $byDie $die]]
        }
    }

    return [dict create records $records sample $sample run $run supplies $supplies \
        dies [dict size $points] table_digest [dict get $table digest] \
        table_run [dict get $table header run] pictures [plot $records $folder $run]]
}

# A decoding run has no deck hashes, so its digest is taken over the grid
# table's digest and the model file's hash.
proc ::omrosense::histograms::study_run_name {started table model} {
    set inputs [list [dict get $table digest] [::omrosense::deck::file_sha256 $model]]
    set digest [string range [::omrosense::pool::key [join $inputs \n]] 0 7]
    return [clock format $started -format %Y%m%dT%H%M%SZ -timezone :UTC]-$digest
}

proc ::omrosense::histograms::study_figures {result} {
    set pairs [worst_figures [dict get $result records] fitted [dict get $result supplies]]
    lappend pairs {*}[residual_figures $result fitted]
    lappend pairs \
        fitted_dies           [dict get $result dies] \
        fitted_decodes        [llength [dict get $result records]] \
        fitted_sample_decodes [llength [dict get $result sample]]
    return $pairs
}

proc ::omrosense::histograms::study_sections {result} {
    set groups [group [dict get $result records]]
    set lines [list [format "The fitted points are the %d grid dies of the committed table model/sg13g2_rings.grid (digest %s), written by `bin/omrosense study` in run %s. Each stage delay is turned back into a frequency with F = 1/(2nT) and decoded by `bin/omrosense decode` with the committed model, so no ngspice run is made. The decodes of %d fixed dies, the shifts \u2212150, 0 and +150 mV of both transistors at each Tox level, are committed as tests/cases/grid_decodes.csv, and `bin/omrosense histograms` decodes those dies again on every CI pass." \
        [dict get $result dies] [dict get $result table_digest] [dict get $result table_run] \
        [llength [sample_dies]]] "" \
        {*}[decoded_intro [dict get $result run]]]
    lappend lines {*}[kind_lines fitted [dict get $groups fitted split]]
    lappend lines {*}[flag_lines $groups] ""
    lappend lines {*}[residual_lines $result fitted] ""
    lappend lines {*}[picture_lines [dict get $result pictures]]
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Fixed grid sample
# ----------------------------------------------------------------------------

# The nine shift pairs of -150, 0 and +150 mV at each Tox level
proc ::omrosense::histograms::sample_dies {} {
    variable sample_shifts_mv
    variable sample_toxes
    set dies {}
    foreach tox $sample_toxes {
        foreach dvtn $sample_shifts_mv {
            foreach dvtp $sample_shifts_mv {
                lappend dies [::omrosense::study::die_name $dvtn $dvtp $tox]
            }
        }
    }
    return $dies
}

# The grid table cut to the fixed dies
proc ::omrosense::histograms::sample_table {table} {
    set byDie [dict create]
    foreach row [dict get $table rows] {
        dict set byDie [dict get $row die] $row
    }
    set rows {}
    foreach die [sample_dies] {
        if {![dict exists $byDie $die]} {
            error "[dict get $table path]: no row of fixed grid die '$die'"
        }
        lappend rows [dict get $byDie $die]
    }
    dict set table rows $rows
    return $table
}

proc ::omrosense::histograms::sample_key {fit supplies die} {
    return [list $fit [set_label $supplies] $die]
}

proc ::omrosense::histograms::sample_text {result} {
    variable sample_columns
    set lines [list "# [string repeat - 76]" \
        "# grid_decodes.csv        Decodes of the 27 fixed grid dies" \
        "# [string repeat - 76]" \
        "# Generated by bin/omrosense fitted from the committed grid table and" \
        "# model, decoding only; do not edit." \
        "# run          [dict get $result run]" \
        "# table_digest [dict get $result table_digest]" \
        [csv::join $sample_columns]]
    foreach line [dict get $result sample] {
        set flags [dict get $line flags]
        lappend lines [csv::join [list [dict get $line fit] [dict get $line die] \
            [dict get $line dvtn_mv] [dict get $line dvtp_mv] [dict get $line tox] \
            [dict get $line residual_pct] [join [dict get $line supplies] " "] \
            [expr {[llength $flags] ? [join $flags " "] : "none"}]]]
    }
    return [join $lines \n]\n
}

# Committed decodes: path, header and {fit set die} -> decode and line
proc ::omrosense::histograms::read_sample {path} {
    variable sample_columns
    variable fits
    variable flags

    set lines [::omrosense::measure::read_lines $path]
    set dies [sample_dies]
    set header [dict create]
    set decodes [dict create]
    set columns ""
    set number 0
    set last 1
    foreach text $lines {
        incr number
        set text [string trim $text]
        if {$text eq ""} {
            continue
        }
        set last $number
        if {[string index $text 0] eq "#"} {
            if {[regexp {^#\s*(run|table_digest)\s+(\S+)$} $text -> key value]} {
                if {[dict exists $header $key]} {
                    ::omrosense::measure::fail $path $number "$key is given twice"
                }
                dict set header $key $value
            }
            continue
        }

        set fields [csv::split $text]
        if {$columns eq ""} {
            if {$fields ne $sample_columns} {
                ::omrosense::measure::fail $path $number \
                    "header '[join $fields ,]' is not '[join $sample_columns ,]'"
            }
            foreach key {run table_digest} {
                if {![dict exists $header $key]} {
                    ::omrosense::measure::fail $path $number "no '# $key' line ahead of the header"
                }
            }
            set columns $fields
            continue
        }

        if {[llength $fields] != [llength $sample_columns]} {
            ::omrosense::measure::fail $path $number \
                "[llength $fields] fields where [llength $sample_columns] are expected"
        }
        lassign $fields fit die dvtn dvtp tox residual supplies flag_text
        if {![dict exists $fits $fit]} {
            ::omrosense::measure::fail $path $number "fit '$fit' is not one of [join [dict keys $fits] {, }]"
        }
        if {$die ni $dies} {
            ::omrosense::measure::fail $path $number "die '$die' is not one of the [llength $dies] fixed grid dies"
        }
        if {![regexp {^-?[0-9]+$} $dvtn] || ![regexp {^-?[0-9]+$} $dvtp]} {
            ::omrosense::measure::fail $path $number "shifts '$dvtn', '$dvtp' are not whole millivolts"
        }
        if {![regexp {^[01]\.[0-9]{2}$} $tox]} {
            ::omrosense::measure::fail $path $number "tox '$tox' is not a decoded ratio"
        }
        if {[catch {::omrosense::measure::number $residual residual} value] || $value < 0} {
            ::omrosense::measure::fail $path $number "residual '$residual' % is not a number of at least 0"
        }
        set values [lmap supply $supplies {::omrosense::measure::whole_number $supply}]
        if {[llength $values] < 1 || [llength $values] > 3 || "" in $values || 0 in $values
                || $values ne [lsort -integer -unique $values]} {
            ::omrosense::measure::fail $path $number "supplies '$supplies' are not one to three ascending millivolt values"
        }
        set flag_list [expr {$flag_text eq "none" ? {} : $flag_text}]
        if {[llength $flag_list] == 0 && $flag_text ne "none"} {
            ::omrosense::measure::fail $path $number "flags are empty, where none is written for no flag"
        }
        foreach flag $flag_list {
            if {$flag ni $flags} {
                ::omrosense::measure::fail $path $number "flag '$flag' is not one of [join $flags {, }]"
            }
        }
        set key [sample_key $fit $values $die]
        if {[dict exists $decodes $key]} {
            ::omrosense::measure::fail $path $number \
                "die $die, [dict get $fits $fit title], supplies [set_label $values] is given twice"
        }
        dict set decodes $key [dict create dvtn_mv $dvtn dvtp_mv $dvtp tox $tox \
            residual_pct $residual flags $flag_list line $number]
    }
    if {$columns eq ""} {
        ::omrosense::measure::fail $path $last "no header line"
    }
    if {[dict size $decodes] == 0} {
        ::omrosense::measure::fail $path $last "no decodes"
    }
    return [dict create path $path header $header decodes $decodes]
}

# The decodes hold only for the grid table they were made from.
proc ::omrosense::histograms::check_digest {stored table} {
    set digest [dict get $stored header table_digest]
    if {$digest ne [dict get $table digest]} {
        error "[dict get $stored path] was decoded from the grid table of digest $digest, and [dict get $table path] has digest [dict get $table digest]; run bin/omrosense fitted"
    }
}

proc ::omrosense::histograms::point_text {decode} {
    set flags [dict get $decode flags]
    return [format "(%s, %s mV, Tox %s, %s)" [dict get $decode dvtn_mv] [dict get $decode dvtp_mv] \
        [dict get $decode tox] [expr {[llength $flags] ? [join $flags " "] : "no flag"}]]
}

# Fresh decodes against the committed ones, worst gap as {gap fit set die}
proc ::omrosense::histograms::compare_sample {stored fresh} {
    variable fits
    set path [dict get $stored path]
    set limit $::omrosense::measure::sample_limit_pct

    set problems {}
    set worst ""
    set count 0
    dict for {key entry} [dict get $stored decodes] {
        lassign $key fit set die
        set where "die $die, [dict get $fits $fit title], supplies $set"
        set line [dict get $entry line]
        if {![dict exists $fresh $key]} {
            lappend problems "$where: not decoded in this pass ($path line $line)"
            continue
        }
        set decode [dict get $fresh $key]
        set now [point_text $decode]
        set then [point_text $entry]
        if {$now ne $then} {
            lappend problems "$where: decoded $now where $path line $line has $then"
            continue
        }
        if {[catch {::omrosense::measure::gap_pct [dict get $decode residual_pct] [dict get $entry residual_pct]} gap]} {
            lappend problems "$where: residual against $path line $line: $gap"
            continue
        }
        if {![::omrosense::measure::within_sample_limit $gap]} {
            lappend problems [format "%s: residual %s %% against %s %% at %s line %d, a gap of %s %% past the %s %% limit" \
                $where [dict get $decode residual_pct] [dict get $entry residual_pct] $path $line \
                [::omrosense::measure::gap_text $gap] $limit]
            continue
        }
        incr count
        if {$worst eq "" || $gap > [lindex $worst 0]} {
            set worst [list $gap $fit $set $die]
        }
    }
    dict for {key decode} $fresh {
        if {![dict exists $stored decodes $key]} {
            lassign $key fit set die
            lappend problems "die $die, [dict get $fits $fit title], supplies $set: decoded in this pass but not in $path"
        }
    }
    if {[llength $problems]} {
        error "fixed grid dies against $path:\n[join $problems \n]"
    }
    if {$count == 0} {
        error "no fixed grid decodes compared against $path"
    }
    return [dict create count $count worst $worst path $path]
}

proc ::omrosense::histograms::sample_lines {result} {
    variable fits
    set stored [dict get $result stored]
    set sample [dict get $result sample]
    lassign [dict get $sample worst] gap fit set die
    return [list "## Fixed grid dies" "" \
        [format "The figures of the 243 fitted points are in reports/fitted.md, written by `bin/omrosense fitted` in run %s from the grid table of digest %s. This pass decoded %d fixed grid dies, the shifts \u2212150, 0 and +150 mV of both transistors at each Tox level, with the seven supply sets and the whole-range fit. Each of the %d decodes was held to tests/cases/grid_decodes.csv of the same run, every decoded point exactly and every residual within %s %%. The worst residual gap is %s %% (%s, %s, supplies %s mV)." \
            [dict get $stored run] [dict get $stored table_digest] [llength [sample_dies]] \
            [dict get $sample count] $::omrosense::measure::sample_limit_pct \
            [::omrosense::measure::gap_text $gap] $die [dict get $fits $fit title] $set]]
}

# ----------------------------------------------------------------------------
# Figures and residuals
# ----------------------------------------------------------------------------

# Worst error of each quantity for each set of one kind, split fit
proc ::omrosense::histograms::worst_figures {records kind supplies} {
    set pairs {}
    foreach set [supply_sets $supplies] {
        set chosen [lmap record [::omrosense::extract::select $records $kind split] {
            expr {[dict get $record supplies] eq $set ? $record : [continue]}
        }]
        set label [join $set _]
        lappend pairs \
            ${kind}_${label}_vtn_worst_mv  [format %.0f [dict get [::omrosense::extract::worst_value $chosen dvtn_mv] value]] \
            ${kind}_${label}_vtp_worst_mv  [format %.0f [dict get [::omrosense::extract::worst_value $chosen dvtp_mv] value]] \
            ${kind}_${label}_tox_worst_pct [format %.3f [dict get [::omrosense::extract::worst_value $chosen tox_pct] value]]
    }
    return $pairs
}

# The record of greatest residual, the first of equal ones kept.
proc ::omrosense::histograms::worst_residual {records} {
    if {[llength $records] == 0} {
        error "no decode records to pick the worst residual from"
    }
    set found ""
    foreach record $records {
        set value [::omrosense::extract::field $record residual_pct]
        if {$found eq "" || $value > [dict get $found value]} {
            set found [dict create value $value record $record]
        }
    }
    return $found
}

# Decodes of one kind and fit at all three supplies
proc ::omrosense::histograms::full_set {records kind fit supplies} {
    return [lmap record [::omrosense::extract::select $records $kind $fit] {
        expr {[dict get $record supplies] eq $supplies ? $record : [continue]}
    }]
}

# Three-supply decodes of one kind and fit, those judged by their residual
# alone among them
proc ::omrosense::histograms::residual_set {result kind fit} {
    if {[dict exists $result residual_only $kind]} {
        return [dict get $result residual_only $kind $fit]
    }
    return [full_set [dict get $result records] $kind $fit [dict get $result supplies]]
}

# The worst three-supply residual of each kind and fit, which sets the
# decoder's poor_fit limits
proc ::omrosense::histograms::residual_figures {result kinds} {
    set pairs {}
    foreach kind $kinds {
        foreach fit {split whole} {
            lappend pairs ${kind}_${fit}_residual_worst_pct \
                [format %.4f [dict get [worst_residual [residual_set $result $kind $fit]] value]]
        }
    }
    return $pairs
}

proc ::omrosense::histograms::residual_lines {result shown} {
    variable kinds
    variable residual_kinds
    variable fits
    set titles [dict merge $kinds $residual_kinds]
    set text "The table below gives the greatest residual of the decodes at all three supplies for each set of points and fit, the die where it occurs and the residual limit above which the decoder flags a die as a poor fit."
    if {"mismatch" in $shown} {
        append text " The dies with kit mismatch are those of tests/cases/mismatch_dies.csv, whose 9-stage rings spread about twice as much as the 35-stage silicon ring."
    }
    set lines [list "## Residuals" "" $text "" \
        "| points | fit | worst residual (%) | die | poor_fit limit (%) |" "|---|---|---|---|---|"]
    foreach kind $shown {
        foreach fit {split whole} {
            set found [worst_residual [residual_set $result $kind $fit]]
            lappend lines [format "| %s | %s | %.4f | %s | %s |" [dict get $titles $kind] \
                [dict get $fits $fit column] [dict get $found value] [dict get $found record die] \
                [::omrosense::search::residual_limit $fit]]
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Supply sets
# ----------------------------------------------------------------------------

proc ::omrosense::histograms::supply_sets {supplies} {
    lassign [lsort -integer [::omrosense::measure::supply_list $supplies]] low nominal high
    return [list \
        [list $low] [list $nominal] [list $high] \
        [list $low $nominal] [list $low $high] [list $nominal $high] \
        [list $low $nominal $high]]
}

proc ::omrosense::histograms::set_label {supplies} {
    return [join $supplies +]
}

# Singles first, then pairs, then the three, each group in ascending order.
proc ::omrosense::histograms::compare_sets {first second} {
    set order [expr {[llength $first] - [llength $second]}]
    if {$order != 0} {
        return $order
    }
    foreach a $first b $second {
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

proc ::omrosense::histograms::check {record} {
    variable record_keys
    variable kinds
    variable fits
    variable flags

    if {[catch {dict size $record}]} {
        error "decode record '$record' is not a dict"
    }
    set die [expr {[dict exists $record die] ? [dict get $record die] : "?"}]
    foreach key $record_keys {
        if {![dict exists $record $key]} {
            error "decode record of die '$die' has no $key"
        }
    }
    if {![dict exists $kinds [dict get $record kind]]} {
        error "decode record of die '$die': kind '[dict get $record kind]' is not one of [join [dict keys $kinds] {, }]"
    }
    if {![dict exists $fits [dict get $record fit]]} {
        error "decode record of die '$die': fit '[dict get $record fit]' is not one of [join [dict keys $fits] {, }]"
    }

    set supplies [dict get $record supplies]
    set values [lmap supply $supplies {::omrosense::measure::whole_number $supply}]
    if {[llength $values] < 1 || [llength $values] > 3 || "" in $values || 0 in $values
            || $values ne [lsort -integer -unique $values]} {
        error "decode record of die '$die': supplies '$supplies' are not one to three ascending millivolt values"
    }

    foreach flag [dict get $record flags] {
        if {$flag ni $flags} {
            error "decode record of die '$die': flag '$flag' is not one of [join $flags {, }]"
        }
    }
    ::omrosense::extract::errors $record
    return $record
}

# ----------------------------------------------------------------------------
# Histograms
# ----------------------------------------------------------------------------

proc ::omrosense::histograms::edges {name} {
    variable shift_edges_mv
    variable tox_edges_pct
    ::omrosense::extract::quantity $name
    return [expr {$name eq "tox_pct" ? $tox_edges_pct : $shift_edges_mv}]
}

# Counts of the absolute values, bin i holding edge(i-1) < |e| <= edge(i),
# with one open bin above the last edge.
proc ::omrosense::histograms::histogram {values edges} {
    if {[llength $edges] == 0} {
        error "no bin edges"
    }
    set previous 0.0
    foreach text $edges {
        set edge [::omrosense::measure::number $text "bin edge"]
        if {$edge <= $previous} {
            error "bin edges '$edges' are not positive and ascending"
        }
        set previous $edge
    }

    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach text $values {
        set value [expr {abs([::omrosense::measure::number $text "error"])}]
        set bin 0
        foreach edge $edges {
            if {$value <= $edge} {
                break
            }
            incr bin
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------

# Checked records as a dict kind -> fit -> set label -> records, kinds and
# fits in report order and sets in supply_sets order.
proc ::omrosense::histograms::group {records} {
    variable kinds
    variable fits
    if {[llength $records] == 0} {
        error "no decode records"
    }
    set raw [dict create]
    foreach record $records {
        check $record
        dict lappend raw [list [dict get $record kind] [dict get $record fit]] $record
    }

    set out [dict create]
    foreach kind [dict keys $kinds] {
        foreach fit [dict keys $fits] {
            if {![dict exists $raw [list $kind $fit]]} {
                continue
            }
            set bySet [dict create]
            foreach record [dict get $raw [list $kind $fit]] {
                dict lappend bySet [dict get $record supplies] $record
            }
            foreach supplies [lsort -command compare_sets [dict keys $bySet]] {
                dict set out $kind $fit [set_label $supplies] [dict get $bySet $supplies]
            }
        }
    }
    return $out
}

proc ::omrosense::histograms::die_count {bySet} {
    set dies {}
    dict for {label records} $bySet {
        foreach record $records {
            lappend dies [dict get $record die]
        }
    }
    return [llength [lsort -unique $dies]]
}

# "40 unseen points", from the dies decoded
proc ::omrosense::histograms::kind_title {kind bySet} {
    variable kinds
    return "[die_count $bySet] [dict get $kinds $kind]"
}

proc ::omrosense::histograms::bin_labels {edges} {
    set labels {}
    set low 0
    foreach edge $edges {
        lappend labels "$low to $edge"
        set low $edge
    }
    lappend labels "above $low"
    return $labels
}

proc ::omrosense::histograms::shown {name value} {
    return [format [expr {$name eq "tox_pct" ? "%.2f" : "%.1f"}] $value]
}

# ----------------------------------------------------------------------------
# Report sections
# ----------------------------------------------------------------------------

proc ::omrosense::histograms::histogram_table {name bySet} {
    set info [::omrosense::extract::quantity $name]
    set unit [dict get $info unit]
    set edges [edges $name]
    set labels [bin_labels $edges]

    set lines [list "| supplies (mV) | [join $labels { | }] | worst ($unit) | die |" \
        "|---|[string repeat ---| [expr {[llength $labels] + 2}]]"]
    dict for {label records} $bySet {
        set values [lmap record $records {dict get [::omrosense::extract::errors $record] $name}]
        set found [::omrosense::extract::worst $records $name]
        lappend lines "| $label | [join [histogram $values $edges] { | }] | [shown $name [dict get $found value]] | [dict get $found record die] |"
    }
    return $lines
}

proc ::omrosense::histograms::kind_lines {kind bySet} {
    variable decoder_fit
    variable fits
    set quantities $::omrosense::extract::quantities

    set title [kind_title $kind $bySet]
    set lines [list "## Extraction error at the $title" ""]
    switch -- $kind {
        unseen {
            lappend lines "The unseen points take no part in the fit or in the choice of sizes, so their errors measure the accuracy of the monitor." ""
        }
        split {
            lappend lines "The threshold shifts of each split point differ by exactly 100 mV, one way or the other, so a decoder that exchanges the wide rings shows here." ""
        }
        fitted {
            lappend lines "The model was fitted on these grid points, so their errors do not measure the accuracy on a new die and are given for comparison only." ""
        }
    }

    dict for {name info} $quantities {
        lappend lines "### [dict get $info label]" ""
        lappend lines [format "The table below counts the decodes of the %s by absolute %s error in %s for each set of supplies, with the worst error and the die where it occurs." \
            [dict get $fits $decoder_fit title] [dict get $info label] [dict get $info unit]] ""
        lappend lines {*}[histogram_table $name $bySet] ""
    }
    return $lines
}

# Names joined as "a", "a and b" or "a, b and c"
proc ::omrosense::histograms::spoken {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc ::omrosense::histograms::limit_lines {groups} {
    variable fits
    set limits $::omrosense::extract::limits
    set quantities $::omrosense::extract::quantities

    set lines [list "## Extraction limits" ""]
    set judged [dict create]
    foreach fit [dict keys $fits] {
        set full {}
        if {[dict exists $groups unseen $fit]} {
            dict for {label records} [dict get $groups unseen $fit] {
                if {[llength [dict get [lindex $records 0] supplies]] == 3} {
                    set full $records
                }
            }
        }
        if {[llength $full] > 0} {
            dict set judged $fit $full
        }
    }
    if {[dict size $judged] == 0} {
        lappend lines "No unseen point was decoded with all three supplies, so the extraction limits are not judged in this report." ""
        return $lines
    }

    lappend lines "The table below compares the worst error at the unseen points decoded with all three supplies with the specification's limits. The decoder uses the split fit, and the whole-range fit is the source report's own form." ""
    lappend lines "| fit | quantity | worst | limit | result | die |" "|---|---|---|---|---|---|"
    set misses [dict create]
    dict for {fit records} $judged {
        dict set misses $fit {}
        dict for {name info} $quantities {
            set found [::omrosense::extract::worst $records $name]
            set value [dict get $found value]
            set result [::omrosense::extract::verdict $name $value]
            set unit [dict get $info unit]
            lappend lines [format "| %s | %s (%s) | %s | %s | %s | %s |" \
                [dict get $fits $fit column] [dict get $info label] $unit \
                [shown $name $value] [dict get $limits $name] $result [dict get $found record die]]
            if {$result eq "miss"} {
                dict lappend misses $fit [dict get $info label]
            }
        }
    }
    lappend lines ""

    set clauses {}
    dict for {fit missed} $misses {
        if {[llength $missed] == 0} {
            lappend clauses "the [dict get $fits $fit title] is within all three limits"
        } elseif {[llength $missed] == 1} {
            lappend clauses "the [dict get $fits $fit title] misses the [lindex $missed 0] limit"
        } else {
            lappend clauses "the [dict get $fits $fit title] misses the [spoken $missed] limits"
        }
    }
    foreach fit [dict keys $fits] {
        if {![dict exists $judged $fit]} {
            lappend clauses "the [dict get $fits $fit title] was not decoded with all three supplies at the unseen points, so its limits are not judged"
        }
    }
    set missed [concat {*}[dict values $misses]]
    if {[dict size $judged] == [dict size $fits] && [llength $missed] == 0} {
        set sentence "Both fits are within all three limits."
    } else {
        set sentence "[string toupper [lindex $clauses 0] 0 0][join [lmap clause [lrange $clauses 1 end] {string cat ", and " $clause}] {}]."
    }
    lappend lines $sentence ""
    return $lines
}

proc ::omrosense::histograms::flag_lines {groups} {
    variable kinds
    variable fits

    # A one_supply column would only repeat the decode count of the
    # single-supply sets, because every such decode carries the flag.
    set columns {
        extrapolated extrapolated
        out_of_range {out of range}
        poor_fit     {poor fit}
    }

    set lines [list "## Flagged decodes" "" \
        "A decode beyond \u00b1200 mV in either shift, or at a Tox outside 0.95 to 1.05, is flagged as extrapolated. One on the \u00b1250 mV or Tox edge of the search, or whose die fits better past that edge, is out of range. A decode whose residual is above the decoder's limit is flagged as a poor fit. The table below counts the three flags for each set of points and fit." "" \
        "| points | fit | decodes | [join [dict values $columns] { | }] |" \
        "|---|---|---|[string repeat ---| [dict size $columns]]"]
    dict for {kind byFit} $groups {
        dict for {fit bySet} $byFit {
            set count 0
            set counts [dict map {flag title} $columns {list 0}]
            dict for {label records} $bySet {
                foreach record $records {
                    incr count
                    foreach flag [dict keys $columns] {
                        if {$flag in [dict get $record flags]} {
                            dict incr counts $flag
                        }
                    }
                }
            }
            lappend lines "| [dict get $kinds $kind] | [dict get $fits $fit column] | $count | [join [dict values $counts] { | }] |"
        }
    }
    return $lines
}

proc ::omrosense::histograms::decoded_intro {run} {
    return [list "## Decoded points" "" \
        "Each record of run $run is one decode of a die at one set of supplies. Its error is the decoded point less the simulated one, in mV for the threshold shifts and in percent of the simulated value for Tox. A value on a bin edge is counted in the lower bin." ""]
}

proc ::omrosense::histograms::tables {records run} {
    variable decoder_fit
    set groups [group $records]

    set lines [decoded_intro $run]
    dict for {kind byFit} $groups {
        if {[dict exists $byFit $decoder_fit]} {
            lappend lines {*}[kind_lines $kind [dict get $byFit $decoder_fit]]
        }
    }
    lappend lines {*}[limit_lines $groups]
    lappend lines {*}[flag_lines $groups]
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

proc ::omrosense::histograms::gnuplot_string {text} {
    return '[string map {' ''} $text]'
}

proc ::omrosense::histograms::plot_data {name bySet} {
    set edges [edges $name]
    set columns [list bin {*}[lmap label [dict keys $bySet] {string cat \" $label \"}]]
    set rows [lmap label [bin_labels $edges] {list \"$label\"}]
    dict for {label records} $bySet {
        set counts [histogram [lmap record $records {dict get [::omrosense::extract::errors $record] $name}] $edges]
        for {set bin 0} {$bin < [llength $rows]} {incr bin} {
            lset rows $bin end+1 [lindex $counts $bin]
        }
    }
    set highest [::tcl::mathfunc::max 0 {*}[lmap row $rows {::tcl::mathfunc::max {*}[lrange $row 1 end]}]]
    set lines [list [join $columns " "]]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    return [list [join $lines \n]\n $highest]
}

proc ::omrosense::histograms::plot_script {title unit data png colours highest} {
    set lines [list \
        "set encoding utf8" \
        "set terminal png size 900,500 noenhanced" \
        "set output [gnuplot_string $png]" \
        "set title [gnuplot_string $title]" \
        "set xlabel [gnuplot_string "absolute error ($unit)"]" \
        "set ylabel 'decodes'" \
        "set style data histograms" \
        "set style histogram clustered gap 1" \
        "set style fill solid 0.8 border -1" \
        "set boxwidth 0.9" \
        "set grid ytics" \
        "set yrange \[0:*\]" \
        "set key outside right top title 'supplies (mV)'"]

    # Small counts would get fractional tics.
    if {$highest <= 10} {
        lappend lines "set ytics 1"
    }

    set bars {}
    set column 2
    foreach colour $colours {
        set source [expr {$column == 2 ? [gnuplot_string $data] : "''"}]
        lappend bars "$source using $column:xtic(1) title columnheader($column) linecolor rgb '$colour'"
        incr column
    }
    lappend lines "plot [join $bars ", \\\n     "]"
    return [join $lines \n]\n
}

# gnuplot converts the degree sign at start-up and warns on stderr when
# the character type cannot hold it (LANG=C), which fails the exec.  It is
# run with LC_ALL=C.UTF-8 so the caller's locale neither stops nor changes
# the drawing.
proc ::omrosense::histograms::run_gnuplot {script} {
    set saved [array get ::env LC_ALL]
    set ::env(LC_ALL) C.UTF-8
    try {
        exec gnuplot $script
    } finally {
        if {[dict size $saved] > 0} {
            set ::env(LC_ALL) [dict get $saved LC_ALL]
        } else {
            unset ::env(LC_ALL)
        }
    }
}

# Supply sets in the order that picks their colours, the seven sets
# whenever the decodes span three supplies.
proc ::omrosense::histograms::colour_order {groups} {
    variable decoder_fit
    set present {}
    dict for {kind byFit} $groups {
        if {[dict exists $byFit $decoder_fit]} {
            lappend present {*}[dict keys [dict get $byFit $decoder_fit]]
        }
    }
    set present [lsort -command compare_sets [lmap label [lsort -unique $present] {split $label +}]]
    set supplies [lsort -integer -unique [concat {*}$present]]
    if {[llength $supplies] == 3} {
        return [supply_sets $supplies]
    }
    return $present
}

# One PNG a kind and quantity for the decoder's fit, returned in order.
proc ::omrosense::histograms::plot {records folder run} {
    variable decoder_fit
    variable fits
    set quantities $::omrosense::extract::quantities
    variable palette

    set groups [group $records]
    set order [colour_order $groups]
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot not found on PATH, so the extraction pictures cannot be drawn"
    }
    file mkdir $folder
    set folder [file normalize $folder]

    set pictures {}
    dict for {kind byFit} $groups {
        if {![dict exists $byFit $decoder_fit]} {
            continue
        }
        set bySet [dict get $byFit $decoder_fit]
        dict for {name info} $quantities {
            set stem [file join $folder extraction_${kind}_[dict get $info short]]
            lassign [plot_data $name $bySet] data highest
            set colours [lmap label [dict keys $bySet] {
                lindex $palette [expr {[lsearch -exact $order [split $label +]] % [llength $palette]}]
            }]
            set title [format "%s error, %s, %s, run %s" [dict get $info label] \
                [kind_title $kind $bySet] [dict get $fits $decoder_fit title] $run]

            ::omrosense::measure::write_text $stem.dat $data
            ::omrosense::measure::write_text $stem.gp [plot_script $title [dict get $info unit] \
                $stem.dat $stem.png $colours $highest]

            file delete -- $stem.png
            if {[catch {run_gnuplot $stem.gp} message]} {
                error "gnuplot failed on $stem.gp: $message"
            }
            if {![file exists $stem.png] || [file size $stem.png] == 0} {
                error "gnuplot wrote no picture $stem.png"
            }
            lappend pictures $stem.png
        }
    }
    if {[llength $pictures] == 0} {
        error "no decodes of the [dict get $fits $decoder_fit title] to draw"
    }
    return $pictures
}
