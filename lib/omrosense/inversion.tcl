# ----------------------------------------------------------------------------
# inversion.tcl    Extraction bench and supply-set decodes
# ----------------------------------------------------------------------------

namespace eval ::omrosense::inversion {
    variable point_files {
        unseen tests/cases/unseen_points.csv
        split  tests/cases/split_points.csv
    }

    # Decode processes at once for the histograms.  Decoding is plain Tcl
    # and each die is independent, so the sets run side by side.
    variable workers 6
}

# ----------------------------------------------------------------------------
# Decode through the user's command
# ----------------------------------------------------------------------------

# Starts bin/omrosense decode on a measurement file as a child process.
proc ::omrosense::inversion::start {path fit supplies log} {
    set command [list [info nameofexecutable] [file join $::omrosense::root bin omrosense] \
        decode $path --fit $fit]
    if {[llength $supplies]} {
        lappend command --supplies [join $supplies ,]
    }
    return [open |[concat $command [list 2> $log]] r]
}

# Reads a child to its end.  Exit 3 means a die decoded out of range,
# which the benches report as a value and go on; any other failure is an
# error.
proc ::omrosense::inversion::finish {channel path log} {
    set text [read $channel]
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 3} {
            set detail ""
            if {[file exists $log]} {
                set lines [lmap line [::omrosense::measure::read_lines $log] {
                    expr {[string trim $line] eq "" ? [continue] : $line}
                }]
                set detail [lindex $lines end]
            }
            error "decode of $path failed: $message $detail"
        }
    }
    return [::omrosense::search::parse $text]
}

# Runs jobs {key path fit supplies} with at most workers children at once.
# Returns a dict key -> decoded lines.
proc ::omrosense::inversion::decode_jobs {jobs folder} {
    variable workers
    file mkdir $folder
    set out [dict create]
    set running {}
    set index 0
    while {$index < [llength $jobs] || [llength $running]} {
        while {$index < [llength $jobs] && [llength $running] < $workers} {
            lassign [lindex $jobs $index] key path fit supplies
            set log [file join $folder decode$index.err]
            lappend running [list $key [start $path $fit $supplies $log] $path $log]
            incr index
        }
        set running [lassign $running first]
        lassign $first key channel path log
        dict set out $key [finish $channel $path $log]
    }
    return $out
}

# Decode records for the extraction module: the decoded lines of one job
# joined with the simulated points.
proc ::omrosense::inversion::records {kind fit decoded points} {
    set out {}
    foreach line $decoded {
        set die [dict get $line die]
        if {![dict exists $points $die]} {
            error "decoded die '$die' has no process point"
        }
        set point [dict get $points $die]
        lappend out [dict create kind $kind die $die fit $fit \
            supplies [dict get $line supplies] \
            true_dvtn_mv [dict get $point dvtn_mv] true_dvtp_mv [dict get $point dvtp_mv] \
            true_tox [dict get $point tox] \
            dvtn_mv [dict get $line dvtn_mv] dvtp_mv [dict get $line dvtp_mv] \
            tox [dict get $line tox] residual_pct [dict get $line residual_pct] \
            flags [dict get $line flags]]
    }
    if {[llength $out] != [dict size $points]} {
        error "$kind: [llength $out] dies decoded of [dict size $points]"
    }
    return $out
}

# ----------------------------------------------------------------------------
# Extraction bench
# ----------------------------------------------------------------------------

# Runs the unseen and split points (cached runs when the validation bench
# ran them already), writes their measurement files and decodes them with
# both fits at all three supplies.
proc ::omrosense::inversion::extract {root build} {
    variable point_files
    set folder [file join $build extract]
    set jobs {}
    set points [dict create]
    dict for {kind relative} $point_files {
        set path [file join $::omrosense::root $relative]
        dict set points $kind [::omrosense::study::read_points $path]
        ::omrosense::study::measure $root [file join $folder $kind] [::omrosense::study::point_list $path]
        foreach fit $::omrosense::model::fits {
            lappend jobs [list [list $kind $fit] [file join $folder $kind frequencies.csv] $fit {}]
        }
    }
    set records {}
    dict for {key decoded} [decode_jobs $jobs $folder] {
        lassign $key kind fit
        lappend records {*}[records $kind $fit $decoded [dict get $points $kind]]
    }
    return [dict create records $records]
}

proc ::omrosense::inversion::select {records kind fit} {
    return [lmap record $records {
        expr {[dict get $record kind] eq $kind && [dict get $record fit] eq $fit ? $record : [continue]}
    }]
}

# Worst error of a quantity, or of either shift for the split points.
proc ::omrosense::inversion::worst_value {records quantities} {
    set worst ""
    foreach quantity $quantities {
        set found [::omrosense::extraction::worst $records $quantity]
        if {$worst eq "" || [dict get $found value] > [dict get $worst value]} {
            set worst [dict merge $found [dict create quantity $quantity]]
        }
    }
    return $worst
}

proc ::omrosense::inversion::figures {result} {
    set records [dict get $result records]
    set pairs {}
    foreach fit {split whole} {
        set prefix [expr {$fit eq "split" ? "" : "whole_range_"}]
        set unseen [select $records unseen $fit]
        set split [select $records split $fit]
        lappend pairs \
            ${prefix}vtn_worst_mv   [format %.0f [dict get [worst_value $unseen dvtn_mv] value]] \
            ${prefix}vtp_worst_mv   [format %.0f [dict get [worst_value $unseen dvtp_mv] value]] \
            ${prefix}tox_worst_pct  [format %.3f [dict get [worst_value $unseen tox_pct] value]] \
            ${prefix}split_worst_mv [format %.0f [dict get [worst_value $split {dvtn_mv dvtp_mv}] value]]
    }
    foreach flag {extrapolated out_of_range} {
        set count 0
        foreach record $records {
            if {[dict get $record fit] eq "split" && $flag in [dict get $record flags]} {
                incr count
            }
        }
        lappend pairs ${flag}_dies $count
    }
    lappend pairs decoded_dies [llength [select $records unseen split]] \
        split_dies [llength [select $records split split]]
    return $pairs
}

proc ::omrosense::inversion::sections {result} {
    set records [dict get $result records]
    set lines [list "## Decoded points" "" \
        "The table below gives every die of the unseen and split point files, decoded by `bin/omrosense decode` at all three supplies with each fit, against the point that was simulated. Errors are decoded minus true, Tox in percent of the true ratio." "" \
        "| die | true (mV, mV, Tox) | split fit | error (mV, mV, %) | whole-range fit | error (mV, mV, %) |" \
        "|---|---|---|---|---|---|"]
    foreach kind {unseen split} {
        set whole [dict create]
        foreach record [select $records $kind whole] {
            dict set whole [dict get $record die] $record
        }
        foreach record [select $records $kind split] {
            set die [dict get $record die]
            set cells [list $die [format "%d, %d, %.3f" [dict get $record true_dvtn_mv] \
                [dict get $record true_dvtp_mv] [dict get $record true_tox]]]
            foreach entry [list $record [dict get $whole $die]] {
                set errors [::omrosense::extraction::errors $entry]
                set flags [dict get $entry flags]
                lappend cells [format "%d, %d, %.2f%s" [dict get $entry dvtn_mv] [dict get $entry dvtp_mv] \
                    [dict get $entry tox] [expr {[llength $flags] ? " ([join $flags {, }])" : ""}]] \
                    [format "%+.0f, %+.0f, %+.2f" [dict get $errors dvtn_mv] [dict get $errors dvtp_mv] \
                    [dict get $errors tox_pct]]
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Supply-set histograms
# ----------------------------------------------------------------------------

# Decodes the unseen points and the fitted grid points (build/study from
# bin/omrosense study) with each of the seven supply sets, and the unseen
# points with the whole-range fit at all three supplies.
proc ::omrosense::inversion::histograms {root build} {
    variable point_files
    set folder [file join $build histograms]
    set study [file join $build study]
    foreach name {points.csv frequencies.csv} {
        if {![file exists [file join $study $name]]} {
            error "[file join $study $name] not found: run bin/omrosense study first"
        }
    }

    set unseen_path [file join $::omrosense::root [dict get $point_files unseen]]
    ::omrosense::study::measure $root [file join $folder unseen] \
        [::omrosense::study::point_list $unseen_path]
    set points [dict create \
        unseen [::omrosense::study::read_points $unseen_path] \
        fitted [::omrosense::study::read_points [file join $study points.csv]]]
    set files [dict create \
        unseen [file join $folder unseen frequencies.csv] \
        fitted [file join $study frequencies.csv]]

    set supplies [::omrosense::kit::supplies $root]
    set jobs {}
    foreach kind {fitted unseen} {
        foreach set [::omrosense::extraction::supply_sets $supplies] {
            lappend jobs [list [list $kind split $set] [dict get $files $kind] split $set]
        }
    }
    lappend jobs [list [list unseen whole $supplies] [dict get $files unseen] whole $supplies]

    set records {}
    dict for {key decoded} [decode_jobs $jobs $folder] {
        lassign $key kind fit -
        lappend records {*}[records $kind $fit $decoded [dict get $points $kind]]
    }
    set run [::omrosense::pool::run_name]
    set pictures [::omrosense::extraction::plot $records $folder $run]
    set built [::omrosense::model::read [file join $build model sg13g2_rings.model]]
    return [dict create records $records pictures $pictures run $run supplies $supplies \
        study_digest [dict get $built header input_digest]]
}

# Worst error of each quantity for each kind and set, split fit.
proc ::omrosense::inversion::histogram_figures {result} {
    set pairs {}
    foreach kind {unseen fitted} {
        foreach set [::omrosense::extraction::supply_sets [dict get $result supplies]] {
            set chosen [lmap record [select [dict get $result records] $kind split] {
                expr {[dict get $record supplies] eq $set ? $record : [continue]}
            }]
            set label [join $set _]
            lappend pairs \
                ${kind}_${label}_vtn_worst_mv  [format %.0f [dict get [worst_value $chosen dvtn_mv] value]] \
                ${kind}_${label}_vtp_worst_mv  [format %.0f [dict get [worst_value $chosen dvtp_mv] value]] \
                ${kind}_${label}_tox_worst_pct [format %.3f [dict get [worst_value $chosen tox_pct] value]]
        }
    }
    return $pairs
}

proc ::omrosense::inversion::histogram_sections {result} {
    set lines [list [format "The fitted points are the grid dies of build/study/frequencies.csv, written by `bin/omrosense study` from decks of input digest %s. The unseen points were run again in this run, from the cache where their decks had run before." \
        [dict get $result study_digest]] "" \
        [::omrosense::extraction::sections [dict get $result records] [dict get $result run]] "" \
        "## Pictures" "" \
        "The pictures were drawn by gnuplot into build/ and are not committed:" ""]
    foreach path [dict get $result pictures] {
        lappend lines "- [file join {*}[lrange [file split $path] end-2 end]]"
    }
    return [join $lines \n]
}
