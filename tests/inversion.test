# ----------------------------------------------------------------------------
# inversion.test   Extraction bench figures and decode jobs
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::scratch [scratch_dir inversion]

# Decoded line as search::parse returns it
proc line {die dvtn dvtp tox {flags {}}} {
    return [dict create die $die dvtn_mv $dvtn dvtp_mv $dvtp tox $tox \
        residual_pct 0.3 supplies {1080 1200 1320} flags $flags]
}

proc point {dvtn dvtp tox} {
    return [dict create dvtn_mv $dvtn dvtp_mv $dvtp tox $tox]
}

# Records of two unseen dies and two split dies for both fits
proc records_of {unseen_split split_split unseen_whole split_whole} {
    set points_unseen [dict create u01 [point 10 -20 1.000] u02 [point -150 120 0.980]]
    set points_split  [dict create s01 [point 60 -40 1.010] s02 [point -90 10 0.960]]
    set out {}
    foreach {kind fit decoded points} [list \
            unseen split $unseen_split $points_unseen split split $split_split $points_split \
            unseen whole $unseen_whole $points_unseen split whole $split_whole $points_split] {
        lappend out {*}[::omrosense::inversion::records $kind $fit $decoded $points]
    }
    return $out
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

test inversion-records-1 {a decoded line joins its simulated point} -body {
    set record [lindex [::omrosense::inversion::records unseen split \
        [list [line u01 13 -22 0.99]] [dict create u01 [point 10 -20 1.000]]] 0]
    lmap key {kind die fit true_dvtn_mv dvtn_mv true_tox tox} {dict get $record $key}
} -result {unseen u01 split 10 13 1.000 0.99}

test inversion-records-2 {a decoded die without a point is refused} -body {
    ::omrosense::inversion::records unseen split [list [line u09 0 0 1.00]] \
        [dict create u01 [point 10 -20 1.000]]
} -returnCodes error -result {decoded die 'u09' has no process point}

test inversion-records-3 {a die left undecoded is refused} -body {
    ::omrosense::inversion::records unseen split [list [line u01 0 0 1.00]] \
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
    return [::omrosense::inversion::figures [dict create records $records]]
}

test inversion-figures-1 {worst errors of the split fit and the whole-range fit} -body {
    set figures [figures_of]
    lmap name {vtn_worst_mv vtp_worst_mv tox_worst_pct split_worst_mv
        whole_range_vtn_worst_mv whole_range_vtp_worst_mv whole_range_tox_worst_pct
        whole_range_split_worst_mv} {dict get $figures $name}
} -result {7 4 2.041 9 30 30 12.245 30}

test inversion-figures-2 {flag counts are of the split fit only} -body {
    set figures [figures_of]
    lmap name {extrapolated_dies out_of_range_dies decoded_dies split_dies} {dict get $figures $name}
} -result {1 0 2 2}

test inversion-worst-1 {the larger shift error wins in both orders} -body {
    set records [records_of \
        [list [line u01 10 -20 1.00] [line u02 -150 120 0.98]] \
        [list [line s01 52 -37 1.01] [line s02 -90 16 0.96]] \
        [list [line u01 10 -20 1.00] [line u02 -150 120 0.98]] \
        [list [line s01 60 -40 1.01] [line s02 -90 10 0.96]]]
    set split [::omrosense::inversion::select $records split split]
    set forward [::omrosense::inversion::worst_value $split {dvtn_mv dvtp_mv}]
    set backward [::omrosense::inversion::worst_value [lreverse $split] {dvtp_mv dvtn_mv}]
    list [dict get $forward value] [dict get $forward quantity] \
        [dict get $backward value] [dict get $backward quantity]
} -result {8.0 dvtn_mv 8.0 dvtn_mv}

test inversion-worst-2 {a larger dVtp error beats a dVtn error} -body {
    set records [records_of \
        [list [line u01 10 -20 1.00] [line u02 -150 120 0.98]] \
        [list [line s01 52 -40 1.01] [line s02 -90 19 0.96]] \
        [list [line u01 10 -20 1.00] [line u02 -150 120 0.98]] \
        [list [line s01 60 -40 1.01] [line s02 -90 10 0.96]]]
    set split [::omrosense::inversion::select $records split split]
    set worst [::omrosense::inversion::worst_value $split {dvtn_mv dvtp_mv}]
    list [dict get $worst value] [dict get $worst quantity] [dict get $worst record die]
} -result {9.0 dvtp_mv s02}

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

test inversion-finish-1 {exit 3 is a decoded die out of range, read as a value} -body {
    set decoded [::omrosense::inversion::finish [stub_job out 3] stub [file join $::scratch out.err]]
    dict get [lindex $decoded 0] flags
} -result {extrapolated out_of_range}

test inversion-finish-2 {any other failure of the child is an error} -body {
    ::omrosense::inversion::finish [stub_job broken 1] stub [file join $::scratch broken.err]
} -returnCodes error -match glob -result {decode of stub failed: *stub: exit 1}

test inversion-finish-3 {a clean exit reads the lines} -body {
    llength [::omrosense::inversion::finish [stub_job clean 0] stub [file join $::scratch clean.err]]
} -result 1

cleanupTests
