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
}

# ----------------------------------------------------------------------------
# Supply-set decodes
# ----------------------------------------------------------------------------

# Decodes the unseen points and the fitted grid points (the committed grid
# table) with each of the seven supply sets, and both with the whole-range
# fit at all three supplies.  The dies with kit mismatch are decoded with
# both fits for their residuals alone.
proc ::omrosense::histograms::run {root build} {
    set point_files $::omrosense::extract::point_files
    set folder [file join $build histograms]
    set table [::omrosense::grid::check_decks [::omrosense::grid::read $::omrosense::grid::path]]
    set fitted_path [::omrosense::grid::write_frequencies $table [file join $folder fitted]]

    set unseen_path [file join $::omrosense::root [dict get $point_files unseen]]
    set pass [::omrosense::unseen::pass $root [file join $build unseen]]
    set points [dict create \
        unseen [::omrosense::study::read_points $unseen_path] \
        fitted [::omrosense::study::read_points [file join $folder fitted points.csv]]]
    set files [dict create \
        unseen [file join [dict get $pass folder] frequencies.csv] \
        fitted $fitted_path]

    set supplies [::omrosense::kit::supplies $root]
    set jobs {}
    foreach kind {fitted unseen} {
        foreach set [supply_sets $supplies] {
            lappend jobs [list [list $kind split $set] [dict get $files $kind] split $set]
        }
    }
    foreach kind {fitted unseen} {
        lappend jobs [list [list $kind whole $supplies] [dict get $files $kind] whole $supplies]
    }
    set mismatch_path [file join $::omrosense::root tests cases mismatch_dies.csv]
    foreach fit {split whole} {
        lappend jobs [list [list mismatch $fit $supplies] $mismatch_path $fit $supplies]
    }

    set records {}
    set mismatch {}
    dict for {key decoded} [::omrosense::extract::decode_jobs $jobs $folder] {
        lassign $key kind fit -
        if {$kind eq "mismatch"} {
            dict set mismatch $fit $decoded
            continue
        }
        lappend records {*}[::omrosense::extract::records $kind $fit $decoded [dict get $points $kind]]
    }
    set run [::omrosense::pool::run_name]
    set pictures [plot $records $folder $run]
    return [dict create records $records pictures $pictures run $run supplies $supplies \
        table_digest [dict get $table digest] table_run [dict get $table header run] mismatch $mismatch \
        pass $pass]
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

# Worst error of each quantity for each kind and set, split fit, then the
# worst three-supply residual of each kind and fit, which sets the
# decoder's poor_fit limits.
proc ::omrosense::histograms::figures {result} {
    set pairs {}
    foreach kind {unseen fitted} {
        foreach set [supply_sets [dict get $result supplies]] {
            set chosen [lmap record [::omrosense::extract::select [dict get $result records] $kind split] {
                expr {[dict get $record supplies] eq $set ? $record : [continue]}
            }]
            set label [join $set _]
            lappend pairs \
                ${kind}_${label}_vtn_worst_mv  [format %.0f [dict get [::omrosense::extract::worst_value $chosen dvtn_mv] value]] \
                ${kind}_${label}_vtp_worst_mv  [format %.0f [dict get [::omrosense::extract::worst_value $chosen dvtp_mv] value]] \
                ${kind}_${label}_tox_worst_pct [format %.3f [dict get [::omrosense::extract::worst_value $chosen tox_pct] value]]
        }
    }
    return [concat $pairs [residual_figures $result]]
}

# Three-supply decodes of one kind and fit, the dies with kit mismatch
# among them
proc ::omrosense::histograms::residual_set {result kind fit} {
    if {$kind eq "mismatch"} {
        return [dict get $result mismatch $fit]
    }
    return [full_set [dict get $result records] $kind $fit [dict get $result supplies]]
}

proc ::omrosense::histograms::residual_figures {result} {
    set pairs {}
    foreach kind {unseen fitted mismatch} {
        foreach fit {split whole} {
            lappend pairs ${kind}_${fit}_residual_worst_pct \
                [format %.4f [dict get [worst_residual [residual_set $result $kind $fit]] value]]
        }
    }
    return $pairs
}

proc ::omrosense::histograms::residual_lines {result} {
    variable kinds
    variable fits
    set titles [dict merge $kinds {mismatch {dies with kit mismatch}}]
    set lines [list "## Residuals" "" \
        "The table below gives the greatest residual of the decodes at all three supplies for each set of points and fit, the die where it occurs and the residual limit above which the decoder flags a die as a poor fit. The dies with kit mismatch are those of tests/cases/mismatch_dies.csv, whose 9-stage rings spread about twice as much as the 35-stage silicon ring." "" \
        "| points | fit | worst residual (%) | die | poor_fit limit (%) |" "|---|---|---|---|---|"]
    foreach kind {unseen fitted mismatch} {
        foreach fit {split whole} {
            set found [worst_residual [residual_set $result $kind $fit]]
            lappend lines [format "| %s | %s | %.4f | %s | %s |" [dict get $titles $kind] \
                [dict get $fits $fit column] [dict get $found value] [dict get $found record die] \
                [::omrosense::search::residual_limit $fit]]
        }
    }
    return $lines
}

proc ::omrosense::histograms::sections {result} {
    set lines [list [format "The fitted points are the grid dies of the committed table model/sg13g2_rings.grid (digest %s), written by `bin/omrosense study` in run %s, each stage delay turned back into a frequency. %s" \
        [dict get $result table_digest] [dict get $result table_run] \
        [::omrosense::unseen::sentence [dict get $result pass]]] "" \
        [tables [dict get $result records] [dict get $result run]] "" \
        {*}[residual_lines $result] "" \
        "## Pictures" "" \
        "The pictures were drawn by gnuplot into build/ and are not committed:" ""]
    foreach path [dict get $result pictures] {
        lappend lines "- [file join {*}[lrange [file split $path] end-2 end]]"
    }
    return [join $lines \n]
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

proc ::omrosense::histograms::tables {records run} {
    variable decoder_fit
    set groups [group $records]

    set lines [list "## Decoded points" "" \
        "Each record of run $run is one decode of a die at one set of supplies. Its error is the decoded point less the simulated one, in mV for the threshold shifts and in percent of the simulated value for Tox. A value on a bin edge is counted in the lower bin." ""]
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
