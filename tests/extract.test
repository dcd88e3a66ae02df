# ----------------------------------------------------------------------------
# extract.test     Extraction bench, errors and decode jobs
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::scratch [scratch_dir extract]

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

# Decoded line as search::parse returns it
proc line {die dvtn dvtp tox {flags {}}} {
    return [dict create die $die dvtn_mv $dvtn dvtp_mv $dvtp tox $tox \
        residual_pct 0.3 supplies {1080 1200 1320} flags $flags]
}

proc point {dvtn dvtp tox} {
    return [dict create dvtn_mv $dvtn dvtp_mv $dvtp tox $tox]
}

# A split pass as unseen::pass returns it, with its worst gap in percent
proc split_pass {{gap 0.0042}} {
    return [dict create folder [file join $::scratch split all] \
        worst [list $gap split02 1200 nwide direct_ps] runs 9 points 1 \
        supplies {1080 1200 1320} set split sample split02]
}

proc result_of {records} {
    return [dict create records $records passes [dict create split [split_pass]]]
}

# Records of two unseen dies and two split dies for both fits
proc records_of {unseen_split split_split unseen_whole split_whole} {
    set points_unseen [dict create u01 [point 10 -20 1.000] u02 [point -150 120 0.980]]
    set points_split  [dict create s01 [point 60 -40 1.010] s02 [point -90 10 0.960]]
    set out {}
    foreach {kind fit decoded points} [list \
            unseen split $unseen_split $points_unseen split split $split_split $points_split \
            unseen whole $unseen_whole $points_unseen split whole $split_whole $points_split] {
        lappend out {*}[::omrosense::extract::records $kind $fit $decoded $points]
    }
    return $out
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

test extract-records-1 {a decoded line joins its simulated point} -body {
    set record [lindex [::omrosense::extract::records unseen split \
        [list [line u01 13 -22 0.99]] [dict create u01 [point 10 -20 1.000]]] 0]
    lmap key {kind die fit true_dvtn_mv dvtn_mv true_tox tox} {dict get $record $key}
} -result {unseen u01 split 10 13 1.000 0.99}

test extract-records-2 {a decoded die without a point is refused} -body {
    ::omrosense::extract::records unseen split [list [line u09 0 0 1.00]] \
        [dict create u01 [point 10 -20 1.000]]
} -returnCodes error -result {decoded die 'u09' has no process point}

test extract-records-3 {a die left undecoded is refused} -body {
    ::omrosense::extract::records unseen split [list [line u01 0 0 1.00]] \
        [dict create u01 [point 10 -20 1.000] u02 [point 0 0 1.000]]
} -returnCodes error -result {unseen: 1 dies decoded of 2}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# u01 is off by (+3, -2 mV, -1 %) and u02 by (-7, +4 mV, +2.04 %); s01 by
# (-5, +9 mV) and s02 by (+1, -1 mV).  The whole-range fit is off by more.
proc figures_of {} {
    set records [records_of \
        [list [line u01 13 -22 0.99] [line u02 -157 124 1.00]] \
        [list [line s01 55 -31 1.01] [line s02 -89 9 0.96 extrapolated]] \
        [list [line u01 40 -20 1.00] [line u02 -150 90 1.10 {extrapolated out_of_range}]] \
        [list [line s01 60 -40 1.01] [line s02 -60 10 0.96]]]
    return [::omrosense::extract::figures [result_of $records]]
}

test extract-figures-1 {worst errors of the split fit and the whole-range fit} -body {
    set figures [figures_of]
    lmap name {vtn_worst_mv vtp_worst_mv tox_worst_pct split_worst_mv
        whole_range_vtn_worst_mv whole_range_vtp_worst_mv whole_range_tox_worst_pct
        whole_range_split_worst_mv} {dict get $figures $name}
} -result {7 4 2.041 9 30 30 12.245 30}

test extract-figures-2 {flag counts are of the split fit only} -body {
    set figures [figures_of]
    lmap name {extrapolated_dies out_of_range_dies poor_fit_dies decoded_dies split_dies} {dict get $figures $name}
} -result {1 0 0 2 2}

test extract-figures-3 {poor_fit decodes are counted, the whole-range fit's not} -body {
    set records [records_of \
        [list [line u01 13 -22 0.99 poor_fit] [line u02 -157 124 1.00]] \
        [list [line s01 55 -31 1.01 {extrapolated out_of_range poor_fit}] [line s02 -89 9 0.96]] \
        [list [line u01 40 -20 1.00 poor_fit] [line u02 -150 90 1.10 poor_fit]] \
        [list [line s01 60 -40 1.01] [line s02 -60 10 0.96]]]
    set figures [::omrosense::extract::figures [result_of $records]]
    lmap name {extrapolated_dies out_of_range_dies poor_fit_dies} {dict get $figures $name}
} -result {1 1 2}

test extract-figures-4 {the split sample's figures close the list} -body {
    lrange [figures_of] end-5 end
} -result {split_sample_error_pct 0.004200 split_sample_points 1 split_sample_runs 9}

test extract-figures-5 {a split sample gap just past 0.01 % never prints as 0.010000} -body {
    lmap gap {0.01 0.010000001 0.0100001} {
        dict get [::omrosense::extract::figures [dict create records [records_of \
            [list [line u01 10 -20 1.00] [line u02 -150 120 0.98]] \
            [list [line s01 60 -40 1.01] [line s02 -90 10 0.96]] \
            [list [line u01 10 -20 1.00] [line u02 -150 120 0.98]] \
            [list [line s01 60 -40 1.01] [line s02 -90 10 0.96]]] \
            passes [dict create split [split_pass $gap]]]] split_sample_error_pct
    }
} -result {0.010000 0.010001 0.010001}

test extract-figures-6 {a result without its split pass is refused} -body {
    set records [records_of \
        [list [line u01 10 -20 1.00] [line u02 -150 120 0.98]] \
        [list [line s01 60 -40 1.01] [line s02 -90 10 0.96]] \
        [list [line u01 10 -20 1.00] [line u02 -150 120 0.98]] \
        [list [line s01 60 -40 1.01] [line s02 -90 10 0.96]]]
    list [catch {::omrosense::extract::figures [dict create records $records]}] \
        [catch {::omrosense::extract::figures [dict create records $records passes {}]}]
} -result {1 1}

# A point file may hold shifts such as -108.3 mV, which the report once
# printed with %d and failed on after every run had ended.
test extract-sections-1 {decimal true shifts are printed as written} -body {
    set points [dict create u01 [point -108.3 20.25 1.000]]
    set records {}
    foreach fit {split whole} {
        lappend records {*}[::omrosense::extract::records unseen $fit \
            [list [line u01 -110 20 1.00]] $points]
    }
    set text [::omrosense::extract::sections [result_of $records]]
    lindex [split $text \n] end
} -result {| u01 | -108.3, 20.25, 1.000 | -110, 20, 1.00 | -2, -0, +0.00 | -110, 20, 1.00 | -2, -0, +0.00 |}

test extract-sections-2 {whole shifts print as before} -body {
    set points [dict create u01 [point -57 15 0.952]]
    set records {}
    foreach fit {split whole} {
        lappend records {*}[::omrosense::extract::records unseen $fit \
            [list [line u01 -50 13 0.94 extrapolated]] $points]
    }
    lindex [split [::omrosense::extract::sections [result_of $records]] \n] end
} -result {| u01 | -57, 15, 0.952 | -50, 13, 0.94 (extrapolated) | +7, -2, -1.26 | -50, 13, 0.94 (extrapolated) | +7, -2, -1.26 |}

test extract-sections-3 {the split sample's sentence comes ahead of the table} -body {
    set points [dict create u01 [point -57 15 0.952]]
    set records {}
    foreach fit {split whole} {
        lappend records {*}[::omrosense::extract::records unseen $fit \
            [list [line u01 -50 13 0.94]] $points]
    }
    lrange [split [::omrosense::extract::sections [result_of $records]] \n] 0 3
} -result {{## Decoded points} {} {The direct runs at the split points are those of tests/cases/split_runs.csv, written by `bin/omrosense unseen split`. The point split02 was run again in this pass, and its runs stand in place of the committed ones. Its worst gap against the committed runs is 0.004200 % (split02, nwide ring, 1200 mV, direct_ps).} {}}

test extract-worst-1 {the larger shift error wins in both orders} -body {
    set records [records_of \
        [list [line u01 10 -20 1.00] [line u02 -150 120 0.98]] \
        [list [line s01 52 -37 1.01] [line s02 -90 16 0.96]] \
        [list [line u01 10 -20 1.00] [line u02 -150 120 0.98]] \
        [list [line s01 60 -40 1.01] [line s02 -90 10 0.96]]]
    set split [::omrosense::extract::select $records split split]
    set forward [::omrosense::extract::worst_value $split {dvtn_mv dvtp_mv}]
    set backward [::omrosense::extract::worst_value [lreverse $split] {dvtp_mv dvtn_mv}]
    list [dict get $forward value] [dict get $forward quantity] \
        [dict get $backward value] [dict get $backward quantity]
} -result {8.0 dvtn_mv 8.0 dvtn_mv}

test extract-worst-2 {a larger dVtp error beats a dVtn error} -body {
    set records [records_of \
        [list [line u01 10 -20 1.00] [line u02 -150 120 0.98]] \
        [list [line s01 52 -40 1.01] [line s02 -90 19 0.96]] \
        [list [line u01 10 -20 1.00] [line u02 -150 120 0.98]] \
        [list [line s01 60 -40 1.01] [line s02 -90 10 0.96]]]
    set split [::omrosense::extract::select $records split split]
    set worst [::omrosense::extract::worst_value $split {dvtn_mv dvtp_mv}]
    list [dict get $worst value] [dict get $worst quantity] [dict get $worst record die]
} -result {9.0 dvtp_mv s02}

# ----------------------------------------------------------------------------
# Bench with stand-ins for the passes and the decodes
# ----------------------------------------------------------------------------

# Stand-in for unseen::pass: a merged folder of two points of the set
proc stand_in_pass {root folder {name unseen}} {
    lappend ::pass_calls [list [expr {$root eq $::shipped_root}] $folder $name]
    set points [expr {$name eq "unseen"
        ? [list [dict create die u01 dvtn_mv 10 dvtp_mv -20 tox 1.000] \
              [dict create die u02 dvtn_mv -150 dvtp_mv 120 tox 0.980]]
        : [list [dict create die s01 dvtn_mv 60 dvtp_mv -40 tox 1.010] \
              [dict create die s02 dvtn_mv -90 dvtp_mv 10 tox 0.960]]}]
    set merged [file join $folder all]
    ::omrosense::study::write_csv [file join $merged points.csv] {die dvtn_mv dvtp_mv tox} $points
    return [dict create folder $merged worst [list 0.0031 [dict get [lindex $points 0] die] 1080 base frequency_hz] \
        runs [expr {$name eq "unseen" ? 36 : 9}] points [expr {$name eq "unseen" ? 4 : 1}] \
        supplies {1080 1200 1320} set $name sample [dict get [lindex $points 0] die]]
}

# Stand-in for decode_jobs: every die decoded 2 mV above its true dVtn
proc stand_in_decode {jobs folder} {
    set ::decode_calls [list $jobs $folder]
    set out [dict create]
    foreach job $jobs {
        lassign $job key path
        set lines {}
        foreach row [::omrosense::study::read_csv [file join [file dirname $path] points.csv] {die dvtn_mv dvtp_mv tox}] {
            dict with row {}
            lappend lines [line $die [expr {$dvtn_mv + 2}] $dvtp_mv $tox]
        }
        dict set out $key $lines
    }
    return $out
}

proc with_bench_stand_ins {script} {
    set ::pass_calls {}
    rename ::omrosense::unseen::pass ::omrosense::unseen::pass_real
    rename ::omrosense::extract::decode_jobs ::omrosense::extract::decode_jobs_real
    interp alias {} ::omrosense::unseen::pass {} stand_in_pass
    interp alias {} ::omrosense::extract::decode_jobs {} stand_in_decode
    try {
        uplevel 1 $script
    } finally {
        rename ::omrosense::unseen::pass {}
        rename ::omrosense::extract::decode_jobs {}
        rename ::omrosense::unseen::pass_real ::omrosense::unseen::pass
        rename ::omrosense::extract::decode_jobs_real ::omrosense::extract::decode_jobs
    }
}

test extract-run-1 {both sets come from their passes, under the bench's own folder} -body {
    set build [scratch_dir build]
    with_bench_stand_ins {
        set result [::omrosense::extract::run $::shipped_root $build]
    }
    list [string map [list $build BUILD] $::pass_calls] \
        [string map [list $build BUILD] [lmap job [lindex $::decode_calls 0] {lrange $job 0 2}]] \
        [lsort [dict keys [dict get $result passes]]] [llength [dict get $result records]]
} -result {{{1 BUILD/extract/unseen unseen} {1 BUILD/extract/split split}} {{{unseen whole} BUILD/extract/unseen/all/frequencies.csv whole} {{unseen split} BUILD/extract/unseen/all/frequencies.csv split} {{split whole} BUILD/extract/split/all/frequencies.csv whole} {{split split} BUILD/extract/split/all/frequencies.csv split}} {split unseen} 8}

test extract-run-2 {the bench's figures carry the split pass's sample} -body {
    with_bench_stand_ins {
        set result [::omrosense::extract::run $::shipped_root [scratch_dir build]]
    }
    set figures [::omrosense::extract::figures $result]
    lmap name {vtn_worst_mv split_worst_mv split_dies split_sample_error_pct split_sample_points
        split_sample_runs} {dict get $figures $name}
} -result {2 2 2 0.003100 1 9}

test extract-run-3 {the stand-ins are removed} -body {
    list [info commands ::omrosense::unseen::pass_real] [info commands ::omrosense::extract::decode_jobs_real] \
        [llength [info procs ::omrosense::unseen::pass]] [llength [info procs ::omrosense::extract::decode_jobs]]
} -result {{} {} 1 1}

# ----------------------------------------------------------------------------
# Decode jobs
# ----------------------------------------------------------------------------

# A stand-in for bin/omrosense decode, which exits with the code it is
# given after printing a decode header and one line.
proc stub_job {name code} {
    set path [file join $::scratch $name.tcl]
    write_file $path [string map [list @CODE@ $code] {
        puts "die,dvtn_mv,dvtp_mv,tox,residual_pct,supplies_mv,flags"
        puts "u01,250,0,1.00,0.5000,1080 1200 1320,extrapolated out_of_range"
        puts stderr "stub: exit @CODE@"
        exit @CODE@
    }]
    return [open |[list [info nameofexecutable] $path 2> [file join $::scratch $name.err]] r]
}

test extract-finish-1 {exit 3 is a decoded die out of range, read as a value} -body {
    set decoded [::omrosense::extract::finish [stub_job out 3] stub [file join $::scratch out.err]]
    dict get [lindex $decoded 0] flags
} -result {extrapolated out_of_range}

test extract-finish-2 {any other failure of the child is an error} -body {
    ::omrosense::extract::finish [stub_job broken 1] stub [file join $::scratch broken.err]
} -returnCodes error -match glob -result {decode of stub failed: *stub: exit 1}

test extract-finish-4 {exit 4 is a die of poor fit, read as a value} -body {
    set decoded [::omrosense::extract::finish [stub_job poor 4] stub [file join $::scratch poor.err]]
    dict get [lindex $decoded 0] flags
} -result {extrapolated out_of_range}

test extract-finish-5 {exit 5 is an error} -body {
    ::omrosense::extract::finish [stub_job five 5] stub [file join $::scratch five.err]
} -returnCodes error -match glob -result {decode of stub failed: *stub: exit 5}

test extract-finish-3 {a clean exit reads the lines} -body {
    llength [::omrosense::extract::finish [stub_job clean 0] stub [file join $::scratch clean.err]]
} -result 1

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

test extract-errors-1 {decoded below the true point gives negative errors} -body {
    ::omrosense::extract::errors [decode dvtn_mv 3 dvtp_mv -24 tox 0.98]
} -result {dvtn_mv -7.0 dvtp_mv -4.0 tox_pct -2.0}

test extract-errors-2 {decoded above the true point gives positive errors} -body {
    ::omrosense::extract::errors [decode dvtn_mv 16 dvtp_mv -11 tox 1.03]
} -result {dvtn_mv 6.0 dvtp_mv 9.0 tox_pct 3.0}

# (1.01 - 0.961) / 0.961 = 5.0988 %, and (0.94 - 0.961) / 0.961 = -2.1852 %
test extract-errors-3 {Tox error is relative to the true Tox} -body {
    list [dict get [::omrosense::extract::errors [decode true_tox 0.961 tox 1.01]] tox_pct] \
        [dict get [::omrosense::extract::errors [decode true_tox 0.961 tox 0.94]] tox_pct]
} -result {5.098855 -2.185224}

test extract-errors-4 {a missing key is refused} -body {
    ::omrosense::extract::errors [dict remove [decode] true_dvtp_mv]
} -returnCodes error -result {decode record of die 'u01' has no true_dvtp_mv}

test extract-errors-5 {a garbled value is refused} -body {
    lmap value {1.0x 0x10 {} NaN} {
        catch {::omrosense::extract::errors [decode dvtn_mv $value]} message
        set message
    }
} -result {{die 'u01': dvtn_mv '1.0x' is not a number} {die 'u01': dvtn_mv '0x10' is not a number} {die 'u01': dvtn_mv '' is not a number} {die 'u01': dvtn_mv 'NaN' is not a number}}

test extract-errors-6 {a true Tox of zero is refused} -body {
    ::omrosense::extract::errors [decode true_tox 0]
} -returnCodes error -result {die 'u01': true_tox '0' is not positive}

# ----------------------------------------------------------------------------
# Worst and limits
# ----------------------------------------------------------------------------

test extract-worst-1 {worst shift, larger one last} -body {
    set found [::omrosense::extract::worst [list [off u01 3 0 1.00] [off u02 -8 0 1.00]] dvtn_mv]
    list [dict get $found value] [dict get $found record die]
} -result {8.0 u02}

test extract-worst-2 {worst shift, larger one first} -body {
    set found [::omrosense::extract::worst [list [off u02 -8 0 1.00] [off u01 3 0 1.00]] dvtn_mv]
    list [dict get $found value] [dict get $found record die]
} -result {8.0 u02}

test extract-worst-3 {worst Tox, both orders} -body {
    lmap order {{1.02 0.96} {0.96 1.02}} {
        set records [lmap tox $order {off d$tox 0 0 $tox}]
        set found [::omrosense::extract::worst $records tox_pct]
        list [dict get $found value] [dict get $found record die]
    }
} -result {{4.0 d0.96} {4.0 d0.96}}

test extract-worst-4 {equal errors keep the first} -body {
    lmap order {{u01 u02} {u02 u01}} {
        lassign $order first second
        set records [list [off $first 0 5 1.00] [off $second 0 -5 1.00]]
        dict get [::omrosense::extract::worst $records dvtp_mv] record die
    }
} -result {u01 u02}

test extract-worst-5 {no records are refused} -body {
    ::omrosense::extract::worst {} dvtn_mv
} -returnCodes error -result {no decode records to pick the worst dvtn_mv from}

test extract-worst-6 {an unknown quantity is refused} -body {
    ::omrosense::extract::worst [list [decode]] vtn
} -returnCodes error -result {quantity 'vtn' is not one of dvtn_mv, dvtp_mv, tox_pct}

test extract-worst-7 {a garbled record is refused} -body {
    ::omrosense::extract::worst [list [decode] [decode die u02 tox 1,01]] tox_pct
} -returnCodes error -result {die 'u02': tox '1,01' is not a number}

test extract-limits-1 {the specification's limits} -body {
    set ::omrosense::extract::limits
} -result {dvtn_mv 20 dvtp_mv 20 tox_pct 3}

test extract-limits-2 {on each limit passes, just past misses} -body {
    lmap {name value} {dvtn_mv 20 dvtn_mv 20.001 dvtn_mv -20.001 dvtp_mv 20 dvtp_mv 20.001
            tox_pct 3 tox_pct 3.001 tox_pct -3.001} {
        ::omrosense::extract::verdict $name $value
    }
} -result {pass miss miss pass miss pass miss miss}

test extract-limits-3 {a garbled value is refused} -body {
    ::omrosense::extract::verdict tox_pct 3%
} -returnCodes error -result {worst tox_pct '3%' is not a number}

cleanupTests
