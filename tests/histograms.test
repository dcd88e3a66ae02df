# ----------------------------------------------------------------------------
# histograms.test   Supply-set histograms, report text and pictures
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::shift_edges {2 5 10 20 50}
set ::tox_edges   {0.5 1 2 3 5}
set ::run         20261220T000000Z-6b3d1d9b

# A decode at the true point (10, -20 mV, Tox 1.00), changed by the caller
proc decode {args} {
    set record [dict create \
        kind unseen die u01 fit split supplies {1080 1200 1320} \
        true_dvtn_mv 10 true_dvtp_mv -20 true_tox 1.00 \
        dvtn_mv 10 dvtp_mv -20 tox 1.00 residual_pct 0.12 flags {}]
    foreach {key value} $args {
        dict set record $key $value
    }
    return $record
}

# Error of one decode off the true point by the given amounts
proc off {die dvtn dvtp tox args} {
    return [decode die $die dvtn_mv [expr {10 + $dvtn}] dvtp_mv [expr {-20 + $dvtp}] tox $tox {*}$args]
}

proc has_line {text line} {
    return [expr {$line in [split $text \n]}]
}

proc has_text {text part} {
    return [expr {[string first $part $text] >= 0}]
}

# Three unseen dies at all three supplies for both fits, and one split
# point and one fitted point at 1200 mV alone
proc small_set {whole_dvtn} {
    set records {}
    foreach fit {split whole} {
        set dvtn [expr {$fit eq "whole" ? $whole_dvtn : 4}]
        lappend records \
            [off u01 1 -3 1.01 fit $fit] \
            [off u02 $dvtn 6 0.98 fit $fit] \
            [off u03 -2 0 1.02 fit $fit]
    }
    lappend records \
        [off u01 2 1 1.00 supplies {1080 1200}] \
        [off u02 -7 12 0.99 supplies {1080 1200}] \
        [off s01 3 -4 1.01 kind split supplies 1200] \
        [off g01 0 0 1.00 kind fitted supplies 1200 flags extrapolated]
    return $records
}

# Sets each variable of changes, or removes it when its value is empty,
# and returns what restore_env needs to put them back
proc change_env {changes} {
    set saved {}
    dict for {name value} $changes {
        dict set saved $name [array get ::env $name]
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    return $saved
}

proc restore_env {saved} {
    dict for {name pair} $saved {
        if {[llength $pair] > 0} {
            set ::env($name) [lindex $pair 1]
        } else {
            unset -nocomplain ::env($name)
        }
    }
}

# A child tclsh with the given PATH and locale variables (as change_env
# takes them) that draws one decode into folder, and prints its result or
# error with the folder shown as FOLDER
proc plot_in_child {path folder {locale {}}} {
    set script [file join [scratch_dir child] plot.tcl]
    write_file $script [join [list \
        [list lappend auto_path [file join $::project lib]] \
        "package require omrosense" \
        [list set folder $folder] \
        [list set records [list [decode]]] \
        "if {\[catch {::omrosense::histograms::plot \$records \$folder run1} message\]} {" \
        "    puts \[string map \[list \$folder FOLDER\] \$message\]" \
        "    exit 1" \
        "}" \
        "puts ok"] \n]\n
    set saved [change_env [dict merge $locale [list PATH $path]]]
    try {
        set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    } finally {
        restore_env $saved
    }
    return [list $code [lindex [split $output \n] 0]]
}

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# Child result, then each picture's name and contents, drawn under locale
proc child_pictures {locale} {
    set folder [scratch_dir plot]
    set result [plot_in_child $::env(PATH) $folder $locale]
    set pictures {}
    foreach path [lsort [glob -nocomplain -directory $folder *.png]] {
        lappend pictures [file tail $path] [read_bytes $path]
    }
    return [list $result $pictures]
}

proc png_signature {path} {
    set channel [open $path rb]
    set bytes [read $channel 8]
    close $channel
    binary scan $bytes H* hex
    return $hex
}

# ----------------------------------------------------------------------------
# Supply sets
# ----------------------------------------------------------------------------

test histograms-sets-1 {seven sets, singles then pairs then all three} -body {
    ::omrosense::histograms::supply_sets {1080 1200 1320}
} -result {1080 1200 1320 {1080 1200} {1080 1320} {1200 1320} {1080 1200 1320}}

test histograms-sets-2 {supplies given out of order give the same sets} -body {
    ::omrosense::histograms::supply_sets {1320 1080 1200}
} -result {1080 1200 1320 {1080 1200} {1080 1320} {1200 1320} {1080 1200 1320}}

test histograms-sets-3 {two supplies are refused} -body {
    ::omrosense::histograms::supply_sets {1080 1320}
} -returnCodes error -result {supplies '1080 1320' are not three distinct whole millivolt values}

test histograms-sets-4 {a repeated supply is refused} -body {
    ::omrosense::histograms::supply_sets {1080 1080 1320}
} -returnCodes error -result {supplies '1080 1080 1320' are not three distinct whole millivolt values}

test histograms-sets-5 {a garbled supply is refused} -body {
    ::omrosense::histograms::supply_sets {1080 12OO 1320}
} -returnCodes error -result {supplies '1080 12OO 1320' are not three distinct whole millivolt values}

# ----------------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------------

test histograms-histogram-1 {a shift on each edge falls in the lower bin} -body {
    ::omrosense::histograms::histogram {0 2 5 10 20 50} $::shift_edges
} -result {2 1 1 1 1 0}

test histograms-histogram-2 {a shift just past each edge falls in the upper bin} -body {
    ::omrosense::histograms::histogram {2.001 5.001 10.001 20.001 50.001} $::shift_edges
} -result {0 1 1 1 1 1}

test histograms-histogram-3 {negative shifts are counted by magnitude} -body {
    list [::omrosense::histograms::histogram {-2 -5 -10 -20 -50} $::shift_edges] \
        [::omrosense::histograms::histogram {-2.001 -5.001 -10.001 -20.001 -50.001} $::shift_edges]
} -result {{1 1 1 1 1 0} {0 1 1 1 1 1}}

test histograms-histogram-4 {a Tox error on each edge falls in the lower bin} -body {
    ::omrosense::histograms::histogram {0 0.5 1 2 3 5} $::tox_edges
} -result {2 1 1 1 1 0}

test histograms-histogram-5 {a Tox error just past each edge falls in the upper bin} -body {
    ::omrosense::histograms::histogram {0.501 1.001 2.001 3.001 5.001} $::tox_edges
} -result {0 1 1 1 1 1}

test histograms-histogram-6 {negative Tox errors are counted by magnitude} -body {
    list [::omrosense::histograms::histogram {-0.5 -1 -2 -3 -5} $::tox_edges] \
        [::omrosense::histograms::histogram {-0.501 -1.001 -2.001 -3.001 -5.001} $::tox_edges]
} -result {{1 1 1 1 1 0} {0 1 1 1 1 1}}

# In floating point 1.03 - 1.00 is 0.0300000000000000027, which would put
# an error of exactly 3 % past the 3 % edge.
test histograms-histogram-7 {decoded Tox 3 % off lands on the edge, both ways} -body {
    set values [lmap tox {1.03 0.97} {
        dict get [::omrosense::extract::errors [decode tox $tox]] tox_pct
    }]
    ::omrosense::histograms::histogram $values $::tox_edges
} -result {0 0 0 2 0 0}

test histograms-histogram-8 {no values give empty bins} -body {
    ::omrosense::histograms::histogram {} $::shift_edges
} -result {0 0 0 0 0 0}

test histograms-histogram-9 {a garbled value is refused} -body {
    lmap value {2O 0x10 {} Inf 1e999} {
        catch {::omrosense::histograms::histogram [list 1 $value 3] $::shift_edges} message
        set message
    }
} -result {{error '2O' is not a number} {error '0x10' is not a number} {error '' is not a number} {error 'Inf' is not a number} {error '1e999' is not a finite number}}

test histograms-histogram-10 {edges out of order are refused} -body {
    ::omrosense::histograms::histogram {1 2} {2 10 5}
} -returnCodes error -result {bin edges '2 10 5' are not positive and ascending}

# ----------------------------------------------------------------------------
# Report sections
# ----------------------------------------------------------------------------

test histograms-sections-1 {histogram rows of each set, with worst and die} -body {
    set text [::omrosense::histograms::tables [small_set 5] $::run]
    list \
        [has_line $text "| 1080+1200 | 1 | 0 | 1 | 0 | 0 | 0 | 7.0 | u02 |"] \
        [has_line $text "| 1080+1200+1320 | 2 | 1 | 0 | 0 | 0 | 0 | 4.0 | u02 |"] \
        [has_line $text "| 1080+1200 | 1 | 0 | 0 | 1 | 0 | 0 | 12.0 | u02 |"] \
        [has_line $text "| 1080+1200+1320 | 0 | 1 | 2 | 0 | 0 | 0 | 2.00 | u02 |"]
} -result {1 1 1 1}

test histograms-sections-2 {sets appear singles first, then pairs, then all three} -body {
    set text [::omrosense::histograms::tables [list \
        [off u01 0 0 1.00 supplies {1080 1200 1320}] [off u01 0 0 1.00 supplies {1200 1320}] \
        [off u01 0 0 1.00 supplies 1320] [off u01 0 0 1.00 supplies {1080 1320}] \
        [off u01 0 0 1.00 supplies 1080]] $::run]
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^\| ([0-9+]+) \|} $line -> label] && $label ni $labels} {
            lappend labels $label
        }
    }
    set labels
} -result {1080 1320 1080+1320 1200+1320 1080+1200+1320}

test histograms-sections-3 {whole-range fit misses, split fit passes} -body {
    set text [::omrosense::histograms::tables [small_set 21] $::run]
    list \
        [has_line $text "| split | \u0394Vtn (mV) | 4.0 | 20 | pass | u02 |"] \
        [has_line $text "| whole range | \u0394Vtn (mV) | 21.0 | 20 | miss | u02 |"] \
        [has_line $text "| whole range | Tox (%) | 2.00 | 3 | pass | u02 |"] \
        [has_line $text "The split fit is within all three limits, and the whole-range fit misses the \u0394Vtn limit."]
} -result {1 1 1 1}

test histograms-sections-4 {both fits pass, whole range on its limit} -body {
    set text [::omrosense::histograms::tables [small_set 20] $::run]
    list \
        [has_line $text "| whole range | \u0394Vtn (mV) | 20.0 | 20 | pass | u02 |"] \
        [has_line $text "Both fits are within all three limits."] \
        [has_text $text "misses"]
} -result {1 1 0}

test histograms-sections-5 {both fits miss} -body {
    set records [small_set -30]
    lappend records [off u04 0 25 1.04] [off u04 0 0 1.00 fit whole]
    set text [::omrosense::histograms::tables $records $::run]
    has_line $text "The split fit misses the \u0394Vtp and Tox limits, and the whole-range fit misses the \u0394Vtn limit."
} -result 1

test histograms-sections-6 {a missing fit is said plainly} -body {
    set text [::omrosense::histograms::tables [list [off u01 3 0 1.00]] $::run]
    has_line $text "The split fit is within all three limits, and the whole-range fit was not decoded with all three supplies at the unseen points, so its limits are not judged."
} -result 1

test histograms-sections-7 {kinds in order, fitted points labelled as such} -body {
    set text [::omrosense::histograms::tables [small_set 5] $::run]
    set unseen [string first "## Extraction error at the 3 unseen points" $text]
    set split  [string first "## Extraction error at the 1 split points" $text]
    set fitted [string first "## Extraction error at the 1 fitted points" $text]
    expr {$unseen >= 0 && $unseen < $split && $split < $fitted}
} -result 1

test histograms-sections-8 {absent kinds and sets are left out} -body {
    set text [::omrosense::histograms::tables [list \
        [off u01 1 1 1.00 supplies 1200] [off u01 1 1 1.00]] $::run]
    list [has_text $text "split points"] [has_text $text "fitted points"] \
        [has_text $text "| 1080 |"] [has_text $text "| 1080+1200 |"] \
        [has_text $text "| 1200 |"] [has_text $text "| 1080+1200+1320 |"]
} -result {0 0 0 0 1 1}

test histograms-sections-9 {no unseen point at all three supplies is said plainly} -body {
    set text [::omrosense::histograms::tables [list [off g01 1 1 1.00 kind fitted]] $::run]
    list [regexp -all {## Extraction error at the} $text] [has_text $text "at the 1 fitted points"] \
        [has_line $text "No unseen point was decoded with all three supplies, so the extraction limits are not judged in this report."]
} -result {1 1 1}

test histograms-sections-10 {flagged decodes counted by kind and fit} -body {
    set records [small_set 5]
    lappend records [off u04 0 0 1.00 flags {extrapolated out_of_range}] \
        [off u05 0 0 1.00 flags out_of_range fit whole]
    set text [::omrosense::histograms::tables $records $::run]
    list \
        [has_line $text "| unseen points | split | 6 | 1 | 1 | 0 |"] \
        [has_line $text "| unseen points | whole range | 4 | 0 | 1 | 0 |"] \
        [has_line $text "| split points | split | 1 | 0 | 0 | 0 |"] \
        [has_line $text "| fitted points | split | 1 | 1 | 0 | 0 |"]
} -result {1 1 1 1}

test histograms-sections-11 {every table is introduced by a sentence} -body {
    set lines [split [::omrosense::histograms::tables [small_set 5] $::run] \n]
    set bare {}
    for {set i 1} {$i < [llength $lines]} {incr i} {
        if {[string match "|*" [lindex $lines $i]] && [lindex $lines $i-1] eq ""} {
            set before [lindex $lines $i-2]
            if {![string match "*table below*" $before]} {
                lappend bare $i
            }
        }
    }
    set bare
} -result {}

test histograms-sections-12 {no records are refused} -body {
    ::omrosense::histograms::tables {} $::run
} -returnCodes error -result {no decode records}

test histograms-sections-13 {a bad kind, fit, flag or supply list is refused} -body {
    lmap change {{kind grid} {fit half} {flags clamped} {supplies {1200 1080}} {supplies {}}} {
        catch {::omrosense::histograms::tables [list [decode {*}$change]] $::run} message
        set message
    }
} -result {{decode record of die 'u01': kind 'grid' is not one of unseen, split, fitted} {decode record of die 'u01': fit 'half' is not one of split, whole} {decode record of die 'u01': flag 'clamped' is not one of extrapolated, out_of_range, poor_fit, one_supply} {decode record of die 'u01': supplies '1200 1080' are not one to three ascending millivolt values} {decode record of die 'u01': supplies '' are not one to three ascending millivolt values}}

test histograms-sections-14 {a record without a residual is refused} -body {
    ::omrosense::histograms::tables [list [dict remove [decode] residual_pct]] $::run
} -returnCodes error -result {decode record of die 'u01' has no residual_pct}

test histograms-sections-15 {poor fits counted in their own row, one supply not counted} -body {
    set records [small_set 5]
    lappend records [off s02 0 0 1.00 kind split supplies 1080 flags {poor_fit one_supply}] \
        [off u06 0 0 1.00 fit whole flags {extrapolated poor_fit}] \
        [off g02 0 0 1.00 kind fitted supplies 1320 flags one_supply]
    set text [::omrosense::histograms::tables $records $::run]
    list \
        [has_line $text "| points | fit | decodes | extrapolated | out of range | poor fit |"] \
        [has_line $text "| unseen points | split | 5 | 0 | 0 | 0 |"] \
        [has_line $text "| unseen points | whole range | 4 | 1 | 0 | 1 |"] \
        [has_line $text "| split points | split | 2 | 0 | 0 | 1 |"] \
        [has_line $text "| fitted points | split | 2 | 1 | 0 | 0 |"]
} -result {1 1 1 1 1}

test histograms-sections-16 {the flag sentence names the poor-fit rule} -body {
    set text [::omrosense::histograms::tables [small_set 5] $::run]
    has_line $text "A decode beyond \u00b1200 mV in either shift, or at a Tox outside 0.95 to 1.05, is flagged as extrapolated. One on the \u00b1250 mV or Tox edge of the search, or whose die fits better past that edge, is out of range. A decode whose residual is above the decoder's limit is flagged as a poor fit. The table below counts the three flags for each set of points and fit."
} -result 1

test histograms-sections-17 {poor_fit and one_supply pass the record check, near names do not} -body {
    lmap flags {poor_fit one_supply {one_supply poor_fit extrapolated} poor-fit one_supplies Poor_fit} {
        catch {::omrosense::histograms::check [decode flags $flags]} message
        expr {[string match "decode record*" $message] ? $message : "ok"}
    }
} -result {ok ok ok {decode record of die 'u01': flag 'poor-fit' is not one of extrapolated, out_of_range, poor_fit, one_supply} {decode record of die 'u01': flag 'one_supplies' is not one of extrapolated, out_of_range, poor_fit, one_supply} {decode record of die 'u01': flag 'Poor_fit' is not one of extrapolated, out_of_range, poor_fit, one_supply}}

# ----------------------------------------------------------------------------
# Residuals
# ----------------------------------------------------------------------------

# Three-supply decodes of every kind and fit, with the given residuals for
# the split fit's unseen dies, and a larger residual at two supplies
proc residual_set {first second} {
    set records [list \
        [decode die u01 residual_pct $first] [decode die u02 residual_pct $second] \
        [decode die u03 residual_pct 9.5 supplies {1080 1200}] \
        [decode die u01 fit whole residual_pct 3.25] \
        [decode die g01 kind fitted residual_pct 0.75] \
        [decode die g01 kind fitted fit whole residual_pct 4.5]]
    set mismatch [dict create \
        split [list [dict create die mm01 residual_pct 6.25] [dict create die mm02 residual_pct 7.5]] \
        whole [list [dict create die mm01 residual_pct 9.75] [dict create die mm02 residual_pct 2.0]]]
    set review [dict create \
        split [list [dict create die review01 residual_pct 0.5] [dict create die review02 residual_pct 0.25]] \
        whole [list [dict create die review01 residual_pct 5.5] [dict create die review02 residual_pct 6.0]]]
    return [dict create records $records supplies {1080 1200 1320} \
        residual_only [dict create mismatch $mismatch review $review]]
}

test histograms-residual-1 {the greatest residual wins in both orders} -body {
    lmap order {{0.25 0.5} {0.5 0.25}} {
        set found [::omrosense::histograms::worst_residual [lrange [dict get [residual_set {*}$order] records] 0 1]]
        list [dict get $found value] [dict get $found record die]
    }
} -result {{0.5 u02} {0.5 u01}}

test histograms-residual-2 {equal residuals keep the first} -body {
    dict get [::omrosense::histograms::worst_residual [lrange [dict get [residual_set 0.5 0.5] records] 0 1]] record die
} -result u01

test histograms-residual-3 {no records and a garbled residual are refused} -body {
    lmap records [list {} [list [decode residual_pct 0,5]]] {
        catch {::omrosense::histograms::worst_residual $records} message
        set message
    }
} -result {{no decode records to pick the worst residual from} {die 'u01': residual_pct '0,5' is not a number}}

test histograms-residual-4 {residual figures hold the three-supply worst of each kind and fit} -body {
    set figures [::omrosense::histograms::residual_figures [residual_set 0.25 0.5] {unseen fitted review mismatch}]
    lmap name {unseen_split_residual_worst_pct unseen_whole_residual_worst_pct
            fitted_split_residual_worst_pct fitted_whole_residual_worst_pct
            review_split_residual_worst_pct review_whole_residual_worst_pct
            mismatch_split_residual_worst_pct mismatch_whole_residual_worst_pct} {
        dict get $figures $name
    }
} -result {0.5000 3.2500 0.7500 4.5000 0.5000 6.0000 7.5000 9.7500}

test histograms-residual-5 {the residual table names the die and the limit of each fit} -body {
    set lines [::omrosense::histograms::residual_lines [residual_set 0.5 0.25] {unseen fitted review mismatch}]
    list [lindex $lines 6] [lindex $lines 9] [lindex $lines 11] [lindex $lines 13] \
        [string match "*table below*" [lindex $lines 2]]
} -result [list "| unseen points | split | 0.5000 | u01 | [::omrosense::search::residual_limit split] |" \
    "| fitted points | whole range | 4.5000 | g01 | [::omrosense::search::residual_limit whole] |" \
    "| review points | whole range | 6.0000 | review02 | [::omrosense::search::residual_limit whole] |" \
    "| dies with kit mismatch | whole range | 9.7500 | mm01 | [::omrosense::search::residual_limit whole] |" 1]

test histograms-residual-6 {the study's residual table holds the fitted points alone} -body {
    set lines [::omrosense::histograms::residual_lines [residual_set 0.5 0.25] fitted]
    list [lrange $lines 6 end] [string match "*kit mismatch*" [lindex $lines 2]]
} -result [list [list "| fitted points | split | 0.7500 | g01 | [::omrosense::search::residual_limit split] |" \
    "| fitted points | whole range | 4.5000 | g01 | [::omrosense::search::residual_limit whole] |"] 0]

test histograms-residual-7 {residual tables list the records' kind ahead of review and mismatch} -body {
    set result [residual_set 0.5 0.25]
    dict set result records [lrange [dict get $result records] 0 3]
    ::omrosense::histograms::residual_order $result
} -result {unseen review mismatch}

# ----------------------------------------------------------------------------
# Fixed grid dies
# ----------------------------------------------------------------------------

# A decoded line as the decoder's output reads back, with its fit
proc sample_decode {fit die dvtn dvtp tox residual supplies {flags {}}} {
    return [dict create fit $fit die $die dvtn_mv $dvtn dvtp_mv $dvtp tox $tox \
        residual_pct $residual supplies $supplies flags $flags]
}

# Three committed decodes: two dies with the split fit at two supplies,
# one with the whole-range fit
proc sample_decodes {} {
    return [list \
        [sample_decode split n0_p0_t1.00 1 -1 1.00 1.0000 {1080 1200}] \
        [sample_decode split n150_p-150_t0.95 148 -151 0.95 0.9999 {1080 1200} extrapolated] \
        [sample_decode whole n0_p0_t1.00 -3 2 1.01 4.2500 {1080 1200 1320}]]
}

# A committed decode file of the given decodes in the scratch folder
proc sample_file {decodes {digest 0123abcd}} {
    set path [file join [scratch_dir sample] grid_decodes.csv]
    write_file $path [::omrosense::histograms::sample_text [dict create \
        run 20261222T000000Z-89abcdef table_digest $digest sample $decodes]]
    return $path
}

# Fresh decodes keyed as the comparison takes them
proc fresh_decodes {decodes} {
    set fresh [dict create]
    foreach decode $decodes {
        dict set fresh [::omrosense::histograms::sample_key [dict get $decode fit] \
            [dict get $decode supplies] [dict get $decode die]] [dict remove $decode fit]
    }
    return $fresh
}

# The comparison of the committed decodes with the same decodes changed,
# its message with the file shown as FILE
proc compare_changed {index args} {
    set decodes [sample_decodes]
    set path [sample_file $decodes]
    set changed [lindex $decodes $index]
    foreach {key value} $args {
        dict set changed $key $value
    }
    lset decodes $index $changed
    set code [catch {::omrosense::histograms::compare_sample \
        [::omrosense::histograms::read_sample $path] [fresh_decodes $decodes]} result]
    return [list $code [string map [list $path FILE] $result]]
}

# The message of reading a committed file whose line number holds text
proc garbled {number text} {
    set path [sample_file [sample_decodes]]
    set lines [split [read_file $path] \n]
    lset lines [expr {$number - 1}] $text
    write_file $path [join $lines \n]
    catch {::omrosense::histograms::read_sample $path} message
    return [string map [list $path FILE] $message]
}

test histograms-sample-1 {27 fixed dies, the shift pairs of -150, 0 and +150 mV at each Tox} -body {
    set dies [::omrosense::histograms::sample_dies]
    list [llength $dies] [llength [lsort -unique $dies]] [lrange $dies 0 3] [lindex $dies end] \
        [lsort -unique [lmap die $dies {regsub {^.*_t} $die {}}]]
} -result {27 27 {n-150_p-150_t0.95 n-150_p0_t0.95 n-150_p150_t0.95 n0_p-150_t0.95} n150_p150_t1.05 {0.95 1.00 1.05}}

test histograms-sample-2 {the table cut to the fixed dies, in their order} -body {
    set rows {}
    foreach die [lreverse [::omrosense::histograms::sample_dies]] {
        lappend rows [dict create die $die]
    }
    lappend rows [dict create die n200_p200_t1.05]
    set table [::omrosense::histograms::sample_table [dict create path grid rows $rows]]
    expr {[lmap row [dict get $table rows] {dict get $row die}] eq [::omrosense::histograms::sample_dies]}
} -result 1

test histograms-sample-3 {a table without one of the fixed dies is refused} -body {
    set rows [lmap die [::omrosense::histograms::sample_dies] {
        expr {$die eq "n0_p150_t1.05" ? [continue] : [dict create die $die]}
    }]
    ::omrosense::histograms::sample_table [dict create path grid rows $rows]
} -returnCodes error -result {grid: no row of fixed grid die 'n0_p150_t1.05'}

test histograms-sample-4 {the committed file reads back as written} -body {
    set stored [::omrosense::histograms::read_sample [sample_file [sample_decodes]]]
    list [dict get $stored header] [dict keys [dict get $stored decodes]] \
        [dict get $stored decodes {split 1080+1200 n150_p-150_t0.95}]
} -result {{run 20261222T000000Z-89abcdef table_digest 0123abcd} {{split 1080+1200 n0_p0_t1.00} {split 1080+1200 n150_p-150_t0.95} {whole 1080+1200+1320 n0_p0_t1.00}} {dvtn_mv 148 dvtp_mv -151 tox 0.95 residual_pct 0.9999 flags extrapolated line 10}}

test histograms-sample-5 {the head names generator, run and table digest} -body {
    lrange [split [read_file [sample_file [sample_decodes]]] \n] 3 9
} -result {{# Generated by bin/omrosense fitted from the committed grid table and} {# model, decoding only; do not edit.} {# run          20261222T000000Z-89abcdef} {# table_digest 0123abcd} fit,die,dvtn_mv,dvtp_mv,tox,residual_pct,supplies_mv,flags {split,n0_p0_t1.00,1,-1,1.00,1.0000,1080 1200,none} {split,n150_p-150_t0.95,148,-151,0.95,0.9999,1080 1200,extrapolated}}

test histograms-sample-6 {a missing committed file is refused with its name} -body {
    set path [file join [scratch_dir sample] grid_decodes.csv]
    catch {::omrosense::histograms::read_sample $path} message
    string map [list $path FILE] $message
} -result {FILE: file not found}

test histograms-sample-7 {garbled decode lines are refused with file and line} -body {
    lmap text {
        {split,n0_p0_t1.00,1,-1,1.00,1.0000,1080 1200}
        {half,n0_p0_t1.00,1,-1,1.00,1.0000,1080 1200,none}
        {split,n0_p50_t1.00,1,-1,1.00,1.0000,1080 1200,none}
        {split,n0_p0_t1.00,1.5,-1,1.00,1.0000,1080 1200,none}
        {split,n0_p0_t1.00,1,0x10,1.00,1.0000,1080 1200,none}
        {split,n0_p0_t1.00,1,-1,1.0,1.0000,1080 1200,none}
        {split,n0_p0_t1.00,1,-1,1.00,1.0O00,1080 1200,none}
        {split,n0_p0_t1.00,1,-1,1.00,-0.5,1080 1200,none}
        {split,n0_p0_t1.00,1,-1,1.00,1.0000,1200 1080,none}
        {split,n0_p0_t1.00,1,-1,1.00,1.0000,,none}
        {split,n0_p0_t1.00,1,-1,1.00,1.0000,1080 1200,clamped}
        {split,n0_p0_t1.00,1,-1,1.00,1.0000,1080 1200,}
        {split,n150_p-150_t0.95,148,-151,0.95,0.9999,1080 1200,extrapolated}
    } {
        garbled 9 $text
    }
} -result {{FILE line 9: 7 fields where 8 are expected} {FILE line 9: fit 'half' is not one of split, whole} {FILE line 9: die 'n0_p50_t1.00' is not one of the 27 fixed grid dies} {FILE line 9: shifts '1.5', '-1' are not whole millivolts} {FILE line 9: shifts '1', '0x10' are not whole millivolts} {FILE line 9: tox '1.0' is not a decoded ratio} {FILE line 9: residual '1.0O00' % is not a number of at least 0} {FILE line 9: residual '-0.5' % is not a number of at least 0} {FILE line 9: supplies '1200 1080' are not one to three ascending millivolt values} {FILE line 9: supplies '' are not one to three ascending millivolt values} {FILE line 9: flag 'clamped' is not one of extrapolated, out_of_range, poor_fit, one_supply} {FILE line 9: flags are empty, where none is written for no flag} {FILE line 10: die n150_p-150_t0.95, split fit, supplies 1080+1200 is given twice}}

test histograms-sample-8 {a garbled head is refused with file and line} -body {
    list [garbled 6 "# run"] [garbled 7 "# digest 0123abcd"] [garbled 6 "# table_digest 0123abcd"] \
        [garbled 8 "fit,die,dvtn_mv,dvtp_mv,tox,residual_pct,supplies,flags"]
} -result {{FILE line 8: no '# run' line ahead of the header} {FILE line 8: no '# table_digest' line ahead of the header} {FILE line 7: table_digest is given twice} {FILE line 8: header 'fit,die,dvtn_mv,dvtp_mv,tox,residual_pct,supplies,flags' is not 'fit,die,dvtn_mv,dvtp_mv,tox,residual_pct,supplies_mv,flags'}}

test histograms-sample-9 {an empty file and a file of head lines alone are refused} -body {
    set path [file join [scratch_dir sample] grid_decodes.csv]
    write_file $path ""
    catch {::omrosense::histograms::read_sample $path} empty
    set lines [lrange [split [read_file [sample_file [sample_decodes]]] \n] 0 7]
    write_file $path [join $lines \n]\n
    catch {::omrosense::histograms::read_sample $path} bare
    string map [list $path FILE] [list $empty $bare]
} -result {{FILE line 1: no header line} {FILE line 8: no decodes}}

test histograms-compare-1 {equal decodes pass, with a gap of zero} -body {
    set decodes [sample_decodes]
    set result [::omrosense::histograms::compare_sample \
        [::omrosense::histograms::read_sample [sample_file $decodes]] [fresh_decodes $decodes]]
    list [dict get $result count] [dict get $result worst]
} -result {3 {0.0 split 1080+1200 n0_p0_t1.00}}

test histograms-compare-2 {a point 1 mV off, either shift and either way, fails} -body {
    list [compare_changed 0 dvtn_mv 2] [compare_changed 0 dvtn_mv 0] \
        [compare_changed 2 dvtp_mv 1] [compare_changed 2 dvtp_mv 3]
} -result {{1 {fixed grid dies against FILE:
die n0_p0_t1.00, split fit, supplies 1080+1200: decoded (2, -1 mV, Tox 1.00, no flag) where FILE line 9 has (1, -1 mV, Tox 1.00, no flag)}} {1 {fixed grid dies against FILE:
die n0_p0_t1.00, split fit, supplies 1080+1200: decoded (0, -1 mV, Tox 1.00, no flag) where FILE line 9 has (1, -1 mV, Tox 1.00, no flag)}} {1 {fixed grid dies against FILE:
die n0_p0_t1.00, whole-range fit, supplies 1080+1200+1320: decoded (-3, 1 mV, Tox 1.01, no flag) where FILE line 11 has (-3, 2 mV, Tox 1.01, no flag)}} {1 {fixed grid dies against FILE:
die n0_p0_t1.00, whole-range fit, supplies 1080+1200+1320: decoded (-3, 3 mV, Tox 1.01, no flag) where FILE line 11 has (-3, 2 mV, Tox 1.01, no flag)}}}

test histograms-compare-3 {a Tox step or a changed flag fails} -body {
    list [compare_changed 1 tox 0.96] [compare_changed 1 flags {}] \
        [compare_changed 0 flags poor_fit]
} -result {{1 {fixed grid dies against FILE:
die n150_p-150_t0.95, split fit, supplies 1080+1200: decoded (148, -151 mV, Tox 0.96, extrapolated) where FILE line 10 has (148, -151 mV, Tox 0.95, extrapolated)}} {1 {fixed grid dies against FILE:
die n150_p-150_t0.95, split fit, supplies 1080+1200: decoded (148, -151 mV, Tox 0.95, no flag) where FILE line 10 has (148, -151 mV, Tox 0.95, extrapolated)}} {1 {fixed grid dies against FILE:
die n0_p0_t1.00, split fit, supplies 1080+1200: decoded (1, -1 mV, Tox 1.00, poor_fit) where FILE line 9 has (1, -1 mV, Tox 1.00, no flag)}}}

# 1.0000 against 1.0001 is exactly 0.01 %, and 0.9999 against 1.0000 is
# 0.010001 %, which gap_text must not print as the limit.
test histograms-compare-4 {a residual gap of exactly 0.01 % passes} -body {
    set result [compare_changed 0 residual_pct 1.0001]
    list [lindex $result 0] [dict get [lindex $result 1] worst] [dict get [lindex $result 1] count]
} -result {0 {0.01 split 1080+1200 n0_p0_t1.00} 3}

test histograms-compare-5 {a residual gap just past 0.01 % fails, either way} -body {
    list [compare_changed 1 residual_pct 1.0000] [compare_changed 0 residual_pct 0.999899]
} -result {{1 {fixed grid dies against FILE:
die n150_p-150_t0.95, split fit, supplies 1080+1200: residual 1.0000 % against 0.9999 % at FILE line 10, a gap of 0.010001 % past the 0.01 % limit}} {1 {fixed grid dies against FILE:
die n0_p0_t1.00, split fit, supplies 1080+1200: residual 0.999899 % against 1.0000 % at FILE line 9, a gap of 0.010100 % past the 0.01 % limit}}}

test histograms-compare-13 {a residual 0.01 % below its committed value passes} -body {
    set result [compare_changed 0 residual_pct 0.9999]
    list [lindex $result 0] [dict get [lindex $result 1] worst]
} -result {0 {0.01 split 1080+1200 n0_p0_t1.00}}

test histograms-compare-6 {the greatest residual gap wins in both orders} -body {
    lmap order {{0 1} {1 0}} {
        set decodes [lmap index $order {lindex [sample_decodes] $index}]
        set path [sample_file $decodes]
        set fresh [fresh_decodes $decodes]
        dict set fresh {split 1080+1200 n0_p0_t1.00} residual_pct 1.00005
        dict set fresh {split 1080+1200 n150_p-150_t0.95} residual_pct 0.99982
        set result [::omrosense::histograms::compare_sample [::omrosense::histograms::read_sample $path] $fresh]
        lrange [dict get $result worst] 0 end
    }
} -result {{0.0080008 split 1080+1200 n150_p-150_t0.95} {0.0080008 split 1080+1200 n150_p-150_t0.95}}

test histograms-compare-7 {a die missing from the fresh decodes fails} -body {
    set decodes [sample_decodes]
    set path [sample_file $decodes]
    catch {::omrosense::histograms::compare_sample [::omrosense::histograms::read_sample $path] \
        [fresh_decodes [lrange $decodes 0 1]]} message
    string map [list $path FILE] $message
} -result {fixed grid dies against FILE:
die n0_p0_t1.00, whole-range fit, supplies 1080+1200+1320: not decoded in this pass (FILE line 11)}

test histograms-compare-8 {a die missing from the committed decodes fails} -body {
    set decodes [sample_decodes]
    set path [sample_file [lrange $decodes 1 2]]
    catch {::omrosense::histograms::compare_sample [::omrosense::histograms::read_sample $path] \
        [fresh_decodes $decodes]} message
    string map [list $path FILE] $message
} -result {fixed grid dies against FILE:
die n0_p0_t1.00, split fit, supplies 1080+1200: decoded in this pass but not in FILE}

test histograms-compare-9 {a committed residual of zero cannot be compared and fails} -body {
    set decodes [sample_decodes]
    lset decodes 0 [dict replace [lindex $decodes 0] residual_pct 0.0000]
    set path [sample_file $decodes]
    catch {::omrosense::histograms::compare_sample [::omrosense::histograms::read_sample $path] \
        [fresh_decodes $decodes]} message
    string map [list $path FILE] $message
} -result {fixed grid dies against FILE:
die n0_p0_t1.00, split fit, supplies 1080+1200: residual against FILE line 9: committed value '0.0' is not positive}

test histograms-compare-10 {every difference is named, not the first alone} -body {
    set decodes [sample_decodes]
    set path [sample_file $decodes]
    lset decodes 0 [dict replace [lindex $decodes 0] dvtn_mv 5]
    lset decodes 2 [dict replace [lindex $decodes 2] residual_pct 4.26]
    catch {::omrosense::histograms::compare_sample [::omrosense::histograms::read_sample $path] \
        [fresh_decodes $decodes]} message
    llength [split $message \n]
} -result 3

test histograms-compare-11 {decodes of another grid table are refused} -body {
    set stored [::omrosense::histograms::read_sample [sample_file [sample_decodes] 0123abcd]]
    dict set stored path grid_decodes.csv
    list [catch {::omrosense::histograms::check_digest $stored [dict create digest 0123abcd path grid]}] \
        [catch {::omrosense::histograms::check_digest $stored [dict create digest 0123abce path grid]} message] \
        $message
} -result {0 1 {grid_decodes.csv was decoded from the grid table of digest 0123abcd, and grid has digest 0123abce; run bin/omrosense fitted}}

test histograms-compare-12 {the report names the study's run, the count and the worst gap} -body {
    set decodes [sample_decodes]
    set stored [::omrosense::histograms::read_sample [sample_file $decodes]]
    set fresh [fresh_decodes $decodes]
    dict set fresh {whole 1080+1200+1320 n0_p0_t1.00} residual_pct 4.2504
    set result [dict create stored [dict get $stored header] \
        sample [::omrosense::histograms::compare_sample $stored $fresh]]
    lindex [::omrosense::histograms::sample_lines $result] 2
} -result "The figures of the 243 fitted points are in reports/fitted.md, written by `bin/omrosense fitted` in run 20261222T000000Z-89abcdef from the grid table of digest 0123abcd. This pass decoded 27 fixed grid dies, the shifts \u2212150, 0 and +150 mV of both transistors at each Tox level, with the seven supply sets and the whole-range fit. Each of the 3 decodes was held to tests/cases/grid_decodes.csv of the same run, every decoded point exactly and every residual within 0.01 %. The worst residual gap is 0.009412 % (n0_p0_t1.00, whole-range fit, supplies 1080+1200+1320 mV)."

test histograms-run-1 {a decoding run is named by its start and its inputs} -body {
    set model [file join [scratch_dir run] model]
    write_file $model "model text\n"
    set first [::omrosense::histograms::study_run_name 1798070400 [dict create digest 0123abcd] $model]
    set second [::omrosense::histograms::study_run_name 1798070400 [dict create digest 0123abce] $model]
    list [regexp {^20261224T000000Z-[0-9a-f]{8}$} $first] [expr {$first ne $second}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Fitted-point figure against a separate decode of its die
# ----------------------------------------------------------------------------

set ::fitted_report [file join $::project reports fitted.md]

# The study's worst three-supply dVtn error, with the die of the report's
# histogram row and the grid digest it names
proc report_worst {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    if {![regexp -line {^\| fitted_1080_1200_1320_vtn_worst_mv \| ([0-9]+) \|$} $text -> figure]} {
        error "$path: no figure fitted_1080_1200_1320_vtn_worst_mv"
    }
    if {![regexp {model/sg13g2_rings.grid \(digest ([0-9a-f]{8})\)} $text -> digest]} {
        error "$path: no grid digest"
    }
    # the first histogram table is the dVtn one
    if {![regexp -line {^\| 1080\+1200\+1320 \|.* \| ([0-9.]+) \| (\S+) \|$} $text -> worst die]} {
        error "$path: no three-supply histogram row"
    }
    return [list $figure $worst $die $digest]
}

# Measurement rows of one die from the grid table's text, F = 1/(2nT)
proc grid_rows {path die} {
    set stages ""
    set names ""
    set rows {}
    foreach line [split [read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            simulated_stages {
                set stages [lindex $words 1]
            }
            die {
                set names $words
            }
            default {
                if {[lindex $words 0] ne $die} {
                    continue
                }
                foreach name $names value $words {
                    if {[regexp {^(base|pwide|nwide)_([0-9]+)$} $name -> ring supply]} {
                        lappend rows [list $die $supply $ring $stages \
                            [format %.10g [expr {1e12 / (2.0 * $stages * $value)}]]]
                    }
                }
                set true [lindex $words 1]
            }
        }
    }
    if {[llength $rows] != 9} {
        error "$path: [llength $rows] rows of die $die"
    }
    return [list $true $rows]
}

test histograms-second-1 {the committed report and decodes come from one study run and one table} -body {
    set channel [open $::fitted_report r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    regexp {Generated by `bin/omrosense fitted`, run (\S+)\.} $text -> run
    regexp {model/sg13g2_rings.grid \(digest ([0-9a-f]{8})\)} $text -> digest
    set stored [::omrosense::histograms::read_sample $::omrosense::histograms::sample_path]
    expr {[list $run $digest] eq [dict values [dict get $stored header]]}
} -result 1

test histograms-second-2 {the study's worst three-supply dVtn error, decoded again at its die from rows the test builds from the table} -body {
    lassign [report_worst $::fitted_report] figure worst die digest
    set table [::omrosense::grid::read $::omrosense::grid::path]
    if {$digest ne [dict get $table digest]} {
        error "reports/fitted.md names grid digest $digest, the table has [dict get $table digest]; run bin/omrosense fitted"
    }

    lassign [grid_rows $::omrosense::grid::path $die] true rows
    set path [file join [scratch_dir second] $die.csv]
    write_file $path "die,supply_mv,ring,stages,frequency_hz\n[join [lmap row $rows {join $row ,}] \n]\n"
    set output [exec [info nameofexecutable] [file join $::project bin omrosense] decode $path \
        2> [file join [file dirname $path] decode.err]]
    set line [lsearch -inline [split $output \n] $die,*]
    set again [expr {abs([lindex [split $line ,] 1] - $true)}]
    if {$again != $figure || $again != $worst} {
        error "$die decoded again is $again mV off, where reports/fitted.md gives $figure mV and $worst mV in its table"
    }
    expr {$again == $figure}
} -result 1

# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

test histograms-plot-1 {one PNG a kind and quantity} -body {
    set folder [scratch_dir plot]
    set pictures [::omrosense::histograms::plot [small_set 5] $folder $::run]
    list [lmap path $pictures {file tail $path}] \
        [lsort -unique [lmap path $pictures {png_signature $path}]]
} -result {{extraction_unseen_dvtn.png extraction_unseen_dvtp.png extraction_unseen_tox.png extraction_split_dvtn.png extraction_split_dvtp.png extraction_split_tox.png extraction_fitted_dvtn.png extraction_fitted_dvtp.png extraction_fitted_tox.png} 89504e470d0a1a0a}

test histograms-plot-2 {absent kinds get no picture} -body {
    set folder [scratch_dir plot]
    set pictures [::omrosense::histograms::plot [list [off u01 1 1 1.00] [off u01 1 1 1.00 supplies 1080]] $folder $::run]
    list [lmap path $pictures {file tail $path}] [lsort [glob -tails -directory $folder *.png]]
} -result {{extraction_unseen_dvtn.png extraction_unseen_dvtp.png extraction_unseen_tox.png} {extraction_unseen_dvtn.png extraction_unseen_dvtp.png extraction_unseen_tox.png}}

test histograms-plot-3 {the data file holds the counts of each set} -body {
    set folder [scratch_dir plot]
    ::omrosense::histograms::plot [small_set 5] $folder $::run
    read_file [file join $folder extraction_unseen_dvtp.dat]
} -result {bin "1080+1200" "1080+1200+1320"
"0 to 2" 1 1
"2 to 5" 0 1
"5 to 10" 0 1
"10 to 20" 1 0
"20 to 50" 0 0
"above 50" 0 0
}

test histograms-plot-4 {the title names quantity, points, fit and run} -body {
    set folder [scratch_dir plot]
    ::omrosense::histograms::plot [small_set 5] $folder $::run
    has_line [read_file [file join $folder extraction_unseen_tox.gp]] \
        "set title 'Tox error, 3 unseen points, split fit, run $::run'"
} -result 1

test histograms-plot-5 {a set keeps its colour when other sets are absent} -body {
    set folder [scratch_dir plot]
    ::omrosense::histograms::plot [small_set 5] $folder $::run
    list \
        [has_text [read_file [file join $folder extraction_split_dvtn.gp]] "columnheader(2) linecolor rgb '#009e73'"] \
        [has_text [read_file [file join $folder extraction_unseen_dvtn.gp]] "columnheader(2) linecolor rgb '#e69f00'"] \
        [has_text [read_file [file join $folder extraction_unseen_dvtn.gp]] "columnheader(3) linecolor rgb '#e51e10'"]
} -result {1 1 1}

test histograms-plot-6 {no gnuplot on the PATH fails} -body {
    plot_in_child [scratch_dir empty] [scratch_dir plot]
} -result {1 {gnuplot not found on PATH, so the extraction pictures cannot be drawn}}

test histograms-plot-7 {a gnuplot that writes no picture fails} -body {
    set tools [scratch_dir tools]
    write_file [file join $tools gnuplot] "#!/bin/sh\nexit 0\n"
    file attributes [file join $tools gnuplot] -permissions 0755
    plot_in_child $tools [scratch_dir plot]
} -result {1 {gnuplot wrote no picture FOLDER/extraction_unseen_dvtn.png}}

test histograms-plot-8 {a garbled record draws nothing} -body {
    set folder [scratch_dir plot]
    catch {::omrosense::histograms::plot [list [decode dvtp_mv abc]] $folder $::run} message
    list $message [glob -nocomplain -directory $folder *]
} -result {{die 'u01': dvtp_mv 'abc' is not a number} {}}

# gnuplot warns on stderr under a C character type unless it is run with
# a UTF-8 one.  The three PNGs of a child must match a C.UTF-8 child's.
test histograms-plot-9 {LANG=C with LC_ALL and LC_CTYPE unset draws the same pictures} -body {
    lassign [child_pictures {LANG C.UTF-8 LC_ALL {} LC_CTYPE {}}] - reference
    lassign [child_pictures {LANG C LC_ALL {} LC_CTYPE {}}] result pictures
    list $result [dict keys $pictures] [expr {$pictures eq $reference}]
} -result {{0 ok} {extraction_unseen_dvtn.png extraction_unseen_dvtp.png extraction_unseen_tox.png} 1}

test histograms-plot-10 {LC_ALL=C draws the same pictures} -body {
    lassign [child_pictures {LANG C.UTF-8 LC_ALL {} LC_CTYPE {}}] - reference
    lassign [child_pictures {LANG C.UTF-8 LC_ALL C LC_CTYPE {}}] result pictures
    list $result [dict keys $pictures] [expr {$pictures eq $reference}]
} -result {{0 ok} {extraction_unseen_dvtn.png extraction_unseen_dvtp.png extraction_unseen_tox.png} 1}

test histograms-plot-11 {the caller's LC_ALL is put back after drawing} -body {
    set saved [change_env {LC_ALL C}]
    try {
        ::omrosense::histograms::plot [list [decode]] [scratch_dir plot] $::run
        set after [array get ::env LC_ALL]
    } finally {
        restore_env $saved
    }
    set removed [change_env {LC_ALL {}}]
    try {
        ::omrosense::histograms::plot [list [decode]] [scratch_dir plot] $::run
        lappend after [info exists ::env(LC_ALL)]
    } finally {
        restore_env $removed
    }
    set after
} -result {LC_ALL C 0}

test histograms-plot-12 {gnuplot gets LC_ALL=C.UTF-8, and any message it prints fails} -body {
    set tools [scratch_dir tools]
    write_file [file join $tools gnuplot] "#!/bin/sh\necho \"LC_ALL=\$LC_ALL\" >&2\nexit 0\n"
    file attributes [file join $tools gnuplot] -permissions 0755
    plot_in_child $tools [scratch_dir plot] {LANG C LC_ALL C LC_CTYPE {}}
} -result {1 {gnuplot failed on FOLDER/extraction_unseen_dvtn.gp: LC_ALL=C.UTF-8}}

test histograms-plot-13 {a gnuplot that exits with an error fails} -body {
    set tools [scratch_dir tools]
    write_file [file join $tools gnuplot] "#!/bin/sh\nexit 1\n"
    file attributes [file join $tools gnuplot] -permissions 0755
    plot_in_child $tools [scratch_dir plot]
} -result {1 {gnuplot failed on FOLDER/extraction_unseen_dvtn.gp: child process exited abnormally}}

# ----------------------------------------------------------------------------
# Samples of the committed point-set runs
# ----------------------------------------------------------------------------

test histograms-hold-1 {a review pass whose sample is exactly 0.01 % off is decoded} -body {
    set pass [dict create folder x set review worst {0.01 review02 1080 pwide frequency_hz}]
    expr {[::omrosense::histograms::hold_pass $pass review] eq $pass}
} -result 1

test histograms-hold-2 {a review pass whose sample is just past 0.01 % off is refused, naming the run} -body {
    ::omrosense::histograms::hold_pass [dict create folder x set review \
        worst {0.0100001 review02 1080 pwide direct_ps}] review
} -returnCodes error -result {review pass: review02, pwide ring at 1080 mV, direct_ps is 0.010001 % off its committed run, above 0.01 %}

test histograms-hold-3 {a pass without a sample gap is refused} -body {
    ::omrosense::histograms::hold_pass [dict create folder x set unseen worst {}] unseen
} -returnCodes error -result {unseen pass: no sample gap against its committed runs}

cleanupTests
