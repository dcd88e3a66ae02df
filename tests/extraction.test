# ----------------------------------------------------------------------------
# extraction.test   Extraction errors, histograms, report text and pictures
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

# A child tclsh with the given PATH that draws one decode into folder, and
# prints its result or error with the folder shown as FOLDER
proc plot_in_child {path folder} {
    set script [file join [scratch_dir child] plot.tcl]
    write_file $script [join [list \
        [list lappend auto_path [file join $::project lib]] \
        "package require omrosense" \
        [list set folder $folder] \
        [list set records [list [decode]]] \
        "if {\[catch {::omrosense::extraction::plot \$records \$folder run1} message\]} {" \
        "    puts \[string map \[list \$folder FOLDER\] \$message\]" \
        "    exit 1" \
        "}" \
        "puts ok"] \n]\n
    set saved $::env(PATH)
    set ::env(PATH) $path
    try {
        set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    } finally {
        set ::env(PATH) $saved
    }
    return [list $code [lindex [split $output \n] 0]]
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

test extraction-sets-1 {seven sets, singles then pairs then all three} -body {
    ::omrosense::extraction::supply_sets {1080 1200 1320}
} -result {1080 1200 1320 {1080 1200} {1080 1320} {1200 1320} {1080 1200 1320}}

test extraction-sets-2 {supplies given out of order give the same sets} -body {
    ::omrosense::extraction::supply_sets {1320 1080 1200}
} -result {1080 1200 1320 {1080 1200} {1080 1320} {1200 1320} {1080 1200 1320}}

test extraction-sets-3 {two supplies are refused} -body {
    ::omrosense::extraction::supply_sets {1080 1320}
} -returnCodes error -result {supplies '1080 1320' are not three distinct whole millivolt values}

test extraction-sets-4 {a repeated supply is refused} -body {
    ::omrosense::extraction::supply_sets {1080 1080 1320}
} -returnCodes error -result {supplies '1080 1080 1320' are not three distinct whole millivolt values}

test extraction-sets-5 {a garbled supply is refused} -body {
    ::omrosense::extraction::supply_sets {1080 12OO 1320}
} -returnCodes error -result {supplies '1080 12OO 1320' are not three distinct whole millivolt values}

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

test extraction-errors-1 {decoded below the true point gives negative errors} -body {
    ::omrosense::extraction::errors [decode dvtn_mv 3 dvtp_mv -24 tox 0.98]
} -result {dvtn_mv -7.0 dvtp_mv -4.0 tox_pct -2.0}

test extraction-errors-2 {decoded above the true point gives positive errors} -body {
    ::omrosense::extraction::errors [decode dvtn_mv 16 dvtp_mv -11 tox 1.03]
} -result {dvtn_mv 6.0 dvtp_mv 9.0 tox_pct 3.0}

# (1.01 - 0.961) / 0.961 = 5.0988 %, and (0.94 - 0.961) / 0.961 = -2.1852 %
test extraction-errors-3 {Tox error is relative to the true Tox} -body {
    list [dict get [::omrosense::extraction::errors [decode true_tox 0.961 tox 1.01]] tox_pct] \
        [dict get [::omrosense::extraction::errors [decode true_tox 0.961 tox 0.94]] tox_pct]
} -result {5.098855 -2.185224}

test extraction-errors-4 {a missing key is refused} -body {
    ::omrosense::extraction::errors [dict remove [decode] true_dvtp_mv]
} -returnCodes error -result {decode record of die 'u01' has no true_dvtp_mv}

test extraction-errors-5 {a garbled value is refused} -body {
    lmap value {1.0x 0x10 {} NaN} {
        catch {::omrosense::extraction::errors [decode dvtn_mv $value]} message
        set message
    }
} -result {{die 'u01': dvtn_mv '1.0x' is not a number} {die 'u01': dvtn_mv '0x10' is not a number} {die 'u01': dvtn_mv '' is not a number} {die 'u01': dvtn_mv 'NaN' is not a number}}

test extraction-errors-6 {a true Tox of zero is refused} -body {
    ::omrosense::extraction::errors [decode true_tox 0]
} -returnCodes error -result {die 'u01': true_tox '0' is not positive}

# ----------------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------------

test extraction-histogram-1 {a shift on each edge falls in the lower bin} -body {
    ::omrosense::extraction::histogram {0 2 5 10 20 50} $::shift_edges
} -result {2 1 1 1 1 0}

test extraction-histogram-2 {a shift just past each edge falls in the upper bin} -body {
    ::omrosense::extraction::histogram {2.001 5.001 10.001 20.001 50.001} $::shift_edges
} -result {0 1 1 1 1 1}

test extraction-histogram-3 {negative shifts are counted by magnitude} -body {
    list [::omrosense::extraction::histogram {-2 -5 -10 -20 -50} $::shift_edges] \
        [::omrosense::extraction::histogram {-2.001 -5.001 -10.001 -20.001 -50.001} $::shift_edges]
} -result {{1 1 1 1 1 0} {0 1 1 1 1 1}}

test extraction-histogram-4 {a Tox error on each edge falls in the lower bin} -body {
    ::omrosense::extraction::histogram {0 0.5 1 2 3 5} $::tox_edges
} -result {2 1 1 1 1 0}

test extraction-histogram-5 {a Tox error just past each edge falls in the upper bin} -body {
    ::omrosense::extraction::histogram {0.501 1.001 2.001 3.001 5.001} $::tox_edges
} -result {0 1 1 1 1 1}

test extraction-histogram-6 {negative Tox errors are counted by magnitude} -body {
    list [::omrosense::extraction::histogram {-0.5 -1 -2 -3 -5} $::tox_edges] \
        [::omrosense::extraction::histogram {-0.501 -1.001 -2.001 -3.001 -5.001} $::tox_edges]
} -result {{1 1 1 1 1 0} {0 1 1 1 1 1}}

# In floating point 1.03 - 1.00 is 0.0300000000000000027, which would put
# an error of exactly 3 % past the 3 % edge.
test extraction-histogram-7 {decoded Tox 3 % off lands on the edge, both ways} -body {
    set values [lmap tox {1.03 0.97} {
        dict get [::omrosense::extraction::errors [decode tox $tox]] tox_pct
    }]
    ::omrosense::extraction::histogram $values $::tox_edges
} -result {0 0 0 2 0 0}

test extraction-histogram-8 {no values give empty bins} -body {
    ::omrosense::extraction::histogram {} $::shift_edges
} -result {0 0 0 0 0 0}

test extraction-histogram-9 {a garbled value is refused} -body {
    lmap value {2O 0x10 {} Inf 1e999} {
        catch {::omrosense::extraction::histogram [list 1 $value 3] $::shift_edges} message
        set message
    }
} -result {{error '2O' is not a number} {error '0x10' is not a number} {error '' is not a number} {error 'Inf' is not a number} {error '1e999' is not a finite number}}

test extraction-histogram-10 {edges out of order are refused} -body {
    ::omrosense::extraction::histogram {1 2} {2 10 5}
} -returnCodes error -result {bin edges '2 10 5' are not positive and ascending}

# ----------------------------------------------------------------------------
# Worst and limits
# ----------------------------------------------------------------------------

test extraction-worst-1 {worst shift, larger one last} -body {
    set found [::omrosense::extraction::worst [list [off u01 3 0 1.00] [off u02 -8 0 1.00]] dvtn_mv]
    list [dict get $found value] [dict get $found record die]
} -result {8.0 u02}

test extraction-worst-2 {worst shift, larger one first} -body {
    set found [::omrosense::extraction::worst [list [off u02 -8 0 1.00] [off u01 3 0 1.00]] dvtn_mv]
    list [dict get $found value] [dict get $found record die]
} -result {8.0 u02}

test extraction-worst-3 {worst Tox, both orders} -body {
    lmap order {{1.02 0.96} {0.96 1.02}} {
        set records [lmap tox $order {off d$tox 0 0 $tox}]
        set found [::omrosense::extraction::worst $records tox_pct]
        list [dict get $found value] [dict get $found record die]
    }
} -result {{4.0 d0.96} {4.0 d0.96}}

test extraction-worst-4 {equal errors keep the first} -body {
    lmap order {{u01 u02} {u02 u01}} {
        lassign $order first second
        set records [list [off $first 0 5 1.00] [off $second 0 -5 1.00]]
        dict get [::omrosense::extraction::worst $records dvtp_mv] record die
    }
} -result {u01 u02}

test extraction-worst-5 {no records are refused} -body {
    ::omrosense::extraction::worst {} dvtn_mv
} -returnCodes error -result {no decode records to pick the worst dvtn_mv from}

test extraction-worst-6 {an unknown quantity is refused} -body {
    ::omrosense::extraction::worst [list [decode]] vtn
} -returnCodes error -result {quantity 'vtn' is not one of dvtn_mv, dvtp_mv, tox_pct}

test extraction-worst-7 {a garbled record is refused} -body {
    ::omrosense::extraction::worst [list [decode] [decode die u02 tox 1,01]] tox_pct
} -returnCodes error -result {die 'u02': tox '1,01' is not a number}

test extraction-limits-1 {the specification's limits} -body {
    set ::omrosense::extraction::limits
} -result {dvtn_mv 20 dvtp_mv 20 tox_pct 3}

test extraction-limits-2 {on each limit passes, just past misses} -body {
    lmap {name value} {dvtn_mv 20 dvtn_mv 20.001 dvtn_mv -20.001 dvtp_mv 20 dvtp_mv 20.001
            tox_pct 3 tox_pct 3.001 tox_pct -3.001} {
        ::omrosense::extraction::verdict $name $value
    }
} -result {pass miss miss pass miss pass miss miss}

test extraction-limits-3 {a garbled value is refused} -body {
    ::omrosense::extraction::verdict tox_pct 3%
} -returnCodes error -result {worst tox_pct '3%' is not a number}

# ----------------------------------------------------------------------------
# Report sections
# ----------------------------------------------------------------------------

test extraction-sections-1 {histogram rows of each set, with worst and die} -body {
    set text [::omrosense::extraction::sections [small_set 5] $::run]
    list \
        [has_line $text "| 1080+1200 | 1 | 0 | 1 | 0 | 0 | 0 | 7.0 | u02 |"] \
        [has_line $text "| 1080+1200+1320 | 2 | 1 | 0 | 0 | 0 | 0 | 4.0 | u02 |"] \
        [has_line $text "| 1080+1200 | 1 | 0 | 0 | 1 | 0 | 0 | 12.0 | u02 |"] \
        [has_line $text "| 1080+1200+1320 | 0 | 1 | 2 | 0 | 0 | 0 | 2.00 | u02 |"]
} -result {1 1 1 1}

test extraction-sections-2 {sets appear singles first, then pairs, then all three} -body {
    set text [::omrosense::extraction::sections [list \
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

test extraction-sections-3 {whole-range fit misses, split fit passes} -body {
    set text [::omrosense::extraction::sections [small_set 21] $::run]
    list \
        [has_line $text "| split | \u0394Vtn (mV) | 4.0 | 20 | pass | u02 |"] \
        [has_line $text "| whole range | \u0394Vtn (mV) | 21.0 | 20 | miss | u02 |"] \
        [has_line $text "| whole range | Tox (%) | 2.00 | 3 | pass | u02 |"] \
        [has_line $text "The split fit is within all three limits, and the whole-range fit misses the \u0394Vtn limit."]
} -result {1 1 1 1}

test extraction-sections-4 {both fits pass, whole range on its limit} -body {
    set text [::omrosense::extraction::sections [small_set 20] $::run]
    list \
        [has_line $text "| whole range | \u0394Vtn (mV) | 20.0 | 20 | pass | u02 |"] \
        [has_line $text "Both fits are within all three limits."] \
        [has_text $text "misses"]
} -result {1 1 0}

test extraction-sections-5 {both fits miss} -body {
    set records [small_set -30]
    lappend records [off u04 0 25 1.04] [off u04 0 0 1.00 fit whole]
    set text [::omrosense::extraction::sections $records $::run]
    has_line $text "The split fit misses the \u0394Vtp and Tox limits, and the whole-range fit misses the \u0394Vtn limit."
} -result 1

test extraction-sections-6 {a missing fit is said plainly} -body {
    set text [::omrosense::extraction::sections [list [off u01 3 0 1.00]] $::run]
    has_line $text "The split fit is within all three limits, and the whole-range fit was not decoded with all three supplies at the unseen points, so its limits are not judged."
} -result 1

test extraction-sections-7 {kinds in order, fitted points labelled as such} -body {
    set text [::omrosense::extraction::sections [small_set 5] $::run]
    set unseen [string first "## Extraction error at the 3 unseen points" $text]
    set split  [string first "## Extraction error at the 1 split points" $text]
    set fitted [string first "## Extraction error at the 1 fitted points" $text]
    expr {$unseen >= 0 && $unseen < $split && $split < $fitted}
} -result 1

test extraction-sections-8 {absent kinds and sets are left out} -body {
    set text [::omrosense::extraction::sections [list \
        [off u01 1 1 1.00 supplies 1200] [off u01 1 1 1.00]] $::run]
    list [has_text $text "split points"] [has_text $text "fitted points"] \
        [has_text $text "| 1080 |"] [has_text $text "| 1080+1200 |"] \
        [has_text $text "| 1200 |"] [has_text $text "| 1080+1200+1320 |"]
} -result {0 0 0 0 1 1}

test extraction-sections-9 {no unseen point at all three supplies is said plainly} -body {
    set text [::omrosense::extraction::sections [list [off g01 1 1 1.00 kind fitted]] $::run]
    list [regexp -all {## Extraction error at the} $text] [has_text $text "at the 1 fitted points"] \
        [has_line $text "No unseen point was decoded with all three supplies, so the extraction limits are not judged in this report."]
} -result {1 1 1}

test extraction-sections-10 {flagged decodes counted by kind and fit} -body {
    set records [small_set 5]
    lappend records [off u04 0 0 1.00 flags {extrapolated out_of_range}] \
        [off u05 0 0 1.00 flags out_of_range fit whole]
    set text [::omrosense::extraction::sections $records $::run]
    list \
        [has_line $text "| unseen points | split | 6 | 1 | 1 |"] \
        [has_line $text "| unseen points | whole range | 4 | 0 | 1 |"] \
        [has_line $text "| split points | split | 1 | 0 | 0 |"] \
        [has_line $text "| fitted points | split | 1 | 1 | 0 |"]
} -result {1 1 1 1}

test extraction-sections-11 {every table is introduced by a sentence} -body {
    set lines [split [::omrosense::extraction::sections [small_set 5] $::run] \n]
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

test extraction-sections-12 {no records are refused} -body {
    ::omrosense::extraction::sections {} $::run
} -returnCodes error -result {no decode records}

test extraction-sections-13 {a bad kind, fit, flag or supply list is refused} -body {
    lmap change {{kind grid} {fit half} {flags clamped} {supplies {1200 1080}} {supplies {}}} {
        catch {::omrosense::extraction::sections [list [decode {*}$change]] $::run} message
        set message
    }
} -result {{decode record of die 'u01': kind 'grid' is not one of unseen, split, fitted} {decode record of die 'u01': fit 'half' is not one of split, whole} {decode record of die 'u01': flag 'clamped' is not one of extrapolated, out_of_range} {decode record of die 'u01': supplies '1200 1080' are not one to three ascending millivolt values} {decode record of die 'u01': supplies '' are not one to three ascending millivolt values}}

test extraction-sections-14 {a record without a residual is refused} -body {
    ::omrosense::extraction::sections [list [dict remove [decode] residual_pct]] $::run
} -returnCodes error -result {decode record of die 'u01' has no residual_pct}

# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

test extraction-plot-1 {one PNG a kind and quantity} -body {
    set folder [scratch_dir plot]
    set pictures [::omrosense::extraction::plot [small_set 5] $folder $::run]
    list [lmap path $pictures {file tail $path}] \
        [lsort -unique [lmap path $pictures {png_signature $path}]]
} -result {{extraction_unseen_dvtn.png extraction_unseen_dvtp.png extraction_unseen_tox.png extraction_split_dvtn.png extraction_split_dvtp.png extraction_split_tox.png extraction_fitted_dvtn.png extraction_fitted_dvtp.png extraction_fitted_tox.png} 89504e470d0a1a0a}

test extraction-plot-2 {absent kinds get no picture} -body {
    set folder [scratch_dir plot]
    set pictures [::omrosense::extraction::plot [list [off u01 1 1 1.00] [off u01 1 1 1.00 supplies 1080]] $folder $::run]
    list [lmap path $pictures {file tail $path}] [lsort [glob -tails -directory $folder *.png]]
} -result {{extraction_unseen_dvtn.png extraction_unseen_dvtp.png extraction_unseen_tox.png} {extraction_unseen_dvtn.png extraction_unseen_dvtp.png extraction_unseen_tox.png}}

test extraction-plot-3 {the data file holds the counts of each set} -body {
    set folder [scratch_dir plot]
    ::omrosense::extraction::plot [small_set 5] $folder $::run
    read_file [file join $folder extraction_unseen_dvtp.dat]
} -result {bin "1080+1200" "1080+1200+1320"
"0 to 2" 1 1
"2 to 5" 0 1
"5 to 10" 0 1
"10 to 20" 1 0
"20 to 50" 0 0
"above 50" 0 0
}

test extraction-plot-4 {the title names quantity, points, fit and run} -body {
    set folder [scratch_dir plot]
    ::omrosense::extraction::plot [small_set 5] $folder $::run
    has_line [read_file [file join $folder extraction_unseen_tox.gp]] \
        "set title 'Tox error, 3 unseen points, split fit, run $::run'"
} -result 1

test extraction-plot-5 {a set keeps its colour when other sets are absent} -body {
    set folder [scratch_dir plot]
    ::omrosense::extraction::plot [small_set 5] $folder $::run
    list \
        [has_text [read_file [file join $folder extraction_split_dvtn.gp]] "columnheader(2) linecolor rgb '#009e73'"] \
        [has_text [read_file [file join $folder extraction_unseen_dvtn.gp]] "columnheader(2) linecolor rgb '#e69f00'"] \
        [has_text [read_file [file join $folder extraction_unseen_dvtn.gp]] "columnheader(3) linecolor rgb '#e51e10'"]
} -result {1 1 1}

test extraction-plot-6 {no gnuplot on the PATH fails} -body {
    plot_in_child [scratch_dir empty] [scratch_dir plot]
} -result {1 {gnuplot not found on PATH, so the extraction pictures cannot be drawn}}

test extraction-plot-7 {a gnuplot that writes no picture fails} -body {
    set tools [scratch_dir tools]
    write_file [file join $tools gnuplot] "#!/bin/sh\nexit 0\n"
    file attributes [file join $tools gnuplot] -permissions 0755
    plot_in_child $tools [scratch_dir plot]
} -result {1 {gnuplot wrote no picture FOLDER/extraction_unseen_dvtn.png}}

test extraction-plot-8 {a garbled record draws nothing} -body {
    set folder [scratch_dir plot]
    catch {::omrosense::extraction::plot [list [decode dvtp_mv abc]] $folder $::run} message
    list $message [glob -nocomplain -directory $folder *]
} -result {{die 'u01': dvtp_mv 'abc' is not a number} {}}

cleanupTests
