# ----------------------------------------------------------------------------
# extract.tcl      Extraction bench and extraction errors
# ----------------------------------------------------------------------------

namespace eval ::omrosense::extract {
    variable point_files {
        unseen tests/cases/unseen_points.csv
        split  tests/cases/split_points.csv
    }

    # Decode processes at once for the histograms.  Decoding is plain Tcl
    # and each die is independent, so the sets run side by side.
    variable workers 6

    # the specification's extraction limits
    variable limits {dvtn_mv 20 dvtp_mv 20 tox_pct 3}

    # Letters outside ASCII are written as escapes, so the text does not
    # depend on the encoding that source reads this file with.
    variable quantities [list \
        dvtn_mv [list label "\u0394Vtn" unit mV short dvtn] \
        dvtp_mv [list label "\u0394Vtp" unit mV short dvtp] \
        tox_pct [list label Tox         unit %  short tox]]
}

# ----------------------------------------------------------------------------
# Decode through the user's command
# ----------------------------------------------------------------------------

# Starts bin/omrosense decode on a measurement file as a child process,
# with the committed model unless another is given.
proc ::omrosense::extract::start {path fit supplies log {model ""}} {
    set command [list [info nameofexecutable] [file join $::omrosense::root bin omrosense] \
        decode $path --fit $fit]
    if {[llength $supplies]} {
        lappend command --supplies [join $supplies ,]
    }
    if {$model ne ""} {
        lappend command --model $model
    }
    return [open |[concat $command [list 2> $log]] r]
}

# Reads a child to its end.  Exit 3 (a die out of range) and exit 4 (a
# die of poor fit) come after every die is printed, so the benches report
# them as values and go on, and a planted fault fails on a figure.  Any
# other failure is an error.
proc ::omrosense::extract::finish {channel path log} {
    set text [read $channel]
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] ni {3 4}} {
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

# Runs jobs {key path fit supplies ?model?} with at most workers children
# at once.  Returns a dict key -> decoded lines.
proc ::omrosense::extract::decode_jobs {jobs folder} {
    variable workers
    file mkdir $folder
    set out [dict create]
    set running {}
    set index 0
    while {$index < [llength $jobs] || [llength $running]} {
        while {$index < [llength $jobs] && [llength $running] < $workers} {
            lassign [lindex $jobs $index] key path fit supplies model
            set log [file join $folder decode$index.err]
            lappend running [list $key [start $path $fit $supplies $log $model] $path $log]
            incr index
        }
        set running [lassign $running first]
        lassign $first key channel path log
        dict set out $key [finish $channel $path $log]
    }
    return $out
}

# Decode records: the decoded lines of one job
# joined with the simulated points.
proc ::omrosense::extract::records {kind fit decoded points} {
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

# Takes the runs of the unseen and split points from their passes (the
# committed runs with each set's sample run afresh) and decodes both with
# both fits at all three supplies.  The passes work under the bench's own
# folder, because bin/omrosense validate writes build/unseen at the same
# time under sign-off.
proc ::omrosense::extract::run {root build} {
    variable point_files
    set folder [file join $build extract]
    set jobs {}
    set points [dict create]
    set passes [dict create]
    foreach kind [dict keys $point_files] {
        set pass [::omrosense::unseen::pass $root [file join $folder $kind] $kind]
        dict set passes $kind $pass
        dict set points $kind [::omrosense::study::read_points [file join [dict get $pass folder] points.csv]]
        foreach fit $::omrosense::model::fits {
            lappend jobs [list [list $kind $fit] [file join [dict get $pass folder] frequencies.csv] $fit {}]
        }
    }
    set records {}
    dict for {key decoded} [decode_jobs $jobs $folder] {
        lassign $key kind fit
        lappend records {*}[records $kind $fit $decoded [dict get $points $kind]]
    }
    return [dict create records $records passes $passes]
}

proc ::omrosense::extract::select {records kind fit} {
    return [lmap record $records {
        expr {[dict get $record kind] eq $kind && [dict get $record fit] eq $fit ? $record : [continue]}
    }]
}

# Worst error of a quantity, or of either shift for the split points.
proc ::omrosense::extract::worst_value {records quantities} {
    set worst ""
    foreach quantity $quantities {
        set found [worst $records $quantity]
        if {$worst eq "" || [dict get $found value] > [dict get $worst value]} {
            set worst [dict merge $found [dict create quantity $quantity]]
        }
    }
    return $worst
}

proc ::omrosense::extract::figures {result} {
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
    foreach flag {extrapolated out_of_range poor_fit} {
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
    lappend pairs {*}[::omrosense::unseen::figures [dict get $result passes split]]
    return $pairs
}

# A point file may hold decimal shifts, which are printed as written.
proc ::omrosense::extract::shift_text {value} {
    return [format %.10g [::omrosense::measure::number $value "shift"]]
}

proc ::omrosense::extract::sections {result} {
    set records [dict get $result records]
    set lines [list "## Decoded points" "" \
        [::omrosense::unseen::sentence [dict get $result passes split]] "" \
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
            set cells [list $die [format "%s, %s, %.3f" [shift_text [dict get $record true_dvtn_mv]] \
                [shift_text [dict get $record true_dvtp_mv]] [dict get $record true_tox]]]
            foreach entry [list $record [dict get $whole $die]] {
                set errors [errors $entry]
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
# Extraction errors
# ----------------------------------------------------------------------------

# A field as a number, or an error naming the die and key.
proc ::omrosense::extract::field {record key} {
    set die [expr {[dict exists $record die] ? [dict get $record die] : "?"}]
    if {![dict exists $record $key]} {
        error "decode record of die '$die' has no $key"
    }
    return [::omrosense::measure::number [dict get $record $key] "die '$die': $key"]
}

# Errors are rounded to six decimals, so that a decoded Tox of 1.03
# against 1.00 reads exactly 3 % and falls on the edge, not just past it.
proc ::omrosense::extract::errors {record} {
    set true_tox [field $record true_tox]
    if {$true_tox <= 0} {
        error "die '[dict get $record die]': true_tox '[dict get $record true_tox]' is not positive"
    }
    set dvtn [expr {[field $record dvtn_mv] - [field $record true_dvtn_mv]}]
    set dvtp [expr {[field $record dvtp_mv] - [field $record true_dvtp_mv]}]
    set tox  [expr {([field $record tox] - $true_tox) / $true_tox * 100.0}]
    return [dict create \
        dvtn_mv [rounded $dvtn] \
        dvtp_mv [rounded $dvtp] \
        tox_pct [rounded $tox]]
}

proc ::omrosense::extract::rounded {value} {
    return [expr {round($value * 1e6) / 1e6}]
}

proc ::omrosense::extract::quantity {name} {
    variable quantities
    if {![dict exists $quantities $name]} {
        error "quantity '$name' is not one of [join [dict keys $quantities] {, }]"
    }
    return [dict get $quantities $name]
}

# The record of largest absolute error, the first of equal ones kept.
proc ::omrosense::extract::worst {records name} {
    quantity $name
    if {[llength $records] == 0} {
        error "no decode records to pick the worst $name from"
    }
    set found ""
    foreach record $records {
        set value [expr {abs([dict get [errors $record] $name])}]
        if {$found eq "" || $value > [dict get $found value]} {
            set found [dict create value $value record $record]
        }
    }
    return $found
}

# A value equal to its limit passes.
proc ::omrosense::extract::verdict {name value} {
    variable limits
    quantity $name
    set value [::omrosense::measure::number $value "worst $name"]
    return [expr {abs($value) <= [dict get $limits $name] ? "pass" : "miss"}]
}
