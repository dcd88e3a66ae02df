# ----------------------------------------------------------------------------
# study.test        Fit grid, process-point files and residuals
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::grid [::omrosense::study::grid]
set ::point_columns {die dvtn_mv dvtp_mv tox}

proc lines {args} {
    return [join $args \n]\n
}

# Message of a refused points file, with its path shown as FILE
proc refused_points {text} {
    set path [file join [scratch_dir points] points.csv]
    write_file $path $text
    if {![catch {::omrosense::study::read_points $path} message]} {
        return accepted
    }
    return [string map [list $path FILE] $message]
}

# Message of a refused CSV file, with its path shown as FILE
proc refused_csv {text} {
    set path [file join [scratch_dir csv] rows.csv]
    write_file $path $text
    if {![catch {::omrosense::study::read_csv $path $::point_columns} message]} {
        return accepted
    }
    return [string map [list $path FILE] $message]
}

# A model whose whole-range base ring reads 100 ps everywhere at 1200 mV
proc flat_model {} {
    set table [dict create]
    foreach name [::omrosense::model::names] {
        dict set table $name 0.0
    }
    dict set table B00 100.0
    return [dict create tables [dict create whole [dict create base [dict create 1200 [dict create all $table]]]]]
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

test study-grid-1 {243 points, each die named once} -body {
    list [llength $::grid] [llength [lsort -unique [lmap point $::grid {dict get $point die}]]]
} -result {243 243}

test study-grid-2 {81 points at each Tox} -body {
    lmap tox {0.95 1.00 1.05} {
        llength [lmap point $::grid {expr {[dict get $point tox] == $tox ? 1 : [continue]}}]
    }
} -result {81 81 81}

test study-grid-3 {nine distinct pilots at each Tox} -body {
    lmap tox {0.95 1.00 1.05} {
        set pilots {}
        foreach point $::grid {
            if {[dict get $point tox] == $tox} {
                lappend pilots [dict get $point pilot_at]
            }
        }
        llength [lsort -unique $pilots]
    }
} -result {9 9 9}

# A positive shift slows the ring, so the pilot sits at the block's
# fastest corner: no shift greater than its point's and within the block.
test study-grid-4 {every pilot is its block's fastest corner} -body {
    set found {}
    foreach point $::grid {
        set pilot [dict get $point pilot_at]
        foreach name {dvtn_mv dvtp_mv} {
            set gap [expr {[dict get $point $name] - [dict get $pilot $name]}]
            if {$gap < 0 || $gap > 100} {
                lappend found [dict get $point die]
            }
        }
        if {[dict get $pilot tox] != [dict get $point tox]} {
            lappend found [dict get $point die]
        }
    }
    set found
} -result {}

test study-grid-5 {pilot shifts are the lowest values of the three blocks} -body {
    lsort -unique -integer [lmap point $::grid {dict get $point pilot_at dvtn_mv}]
} -result {-200 -50 100}

# ----------------------------------------------------------------------------
# CSV reader
# ----------------------------------------------------------------------------

test study-csv-1 {a wrong header is refused} -body {
    refused_csv [lines die,dvtn,dvtp,tox u01,10,20,1.01]
} -result {FILE line 1: header 'die,dvtn,dvtp,tox' is not 'die,dvtn_mv,dvtp_mv,tox'}

test study-csv-2 {a short row is refused} -body {
    refused_csv [lines die,dvtn_mv,dvtp_mv,tox u01,10,20,1.01 u02,10,20]
} -result {FILE line 3: 3 fields where 4 are expected}

test study-csv-3 {an empty file is refused} -body {
    refused_csv ""
} -result {FILE line 1: file is empty}

test study-csv-4 {a file of comments only is empty} -body {
    refused_csv [lines "# points" "#"]
} -result {FILE line 1: file is empty}

test study-csv-5 {comment and blank lines are skipped, line numbers kept} -body {
    set path [file join [scratch_dir csv] rows.csv]
    write_file $path [lines "# generated" die,dvtn_mv,dvtp_mv,tox u01,10,20,1.01 \
        "  # between rows" "" u02,-30,40,0.99]
    lmap row [::omrosense::study::read_csv $path $::point_columns] {
        list [dict get $row die] [dict get $row line]
    }
} -result {{u01 3} {u02 6}}

# ----------------------------------------------------------------------------
# Process points
# ----------------------------------------------------------------------------

test study-points-1 {points read by die} -body {
    set path [file join [scratch_dir points] points.csv]
    write_file $path [lines die,dvtn_mv,dvtp_mv,tox u01,-176,161,0.961 u02,12,-3,1.043]
    ::omrosense::study::read_points $path
} -result {u01 {dvtn_mv -176 dvtp_mv 161 tox 0.961} u02 {dvtn_mv 12 dvtp_mv -3 tox 1.043}}

test study-points-2 {a die listed twice is refused} -body {
    refused_points [lines die,dvtn_mv,dvtp_mv,tox u01,10,20,1.01 u02,10,20,1.01 u01,-10,-20,0.99]
} -result {FILE line 4: die 'u01' is listed twice}

test study-points-3 {a bad Tox is refused} -body {
    lmap tox {0 -1.0 2.5 1.0x {}} {
        refused_points [lines die,dvtn_mv,dvtp_mv,tox u01,10,20,$tox]
    }
} -result {{FILE line 2: tox '0' is not an oxide ratio} {FILE line 2: tox '-1.0' is not an oxide ratio} {FILE line 2: tox '2.5' is not an oxide ratio} {FILE line 2: tox '1.0x' is not an oxide ratio} {FILE line 2: tox '' is not an oxide ratio}}

test study-points-4 {a bad shift is refused} -body {
    refused_points [lines die,dvtn_mv,dvtp_mv,tox u01,10,2O,1.01]
} -result {FILE line 2: dvtp_mv '2O' is not a shift in mV}

# expr reads 0100 as octal 64, and the deck and the region lookup both use
# expr, so the shift must be refused or read as 100 mV.
test study-points-5 {a shift with a leading zero is not read as octal} -body {
    set path [file join [scratch_dir points] points.csv]
    write_file $path [lines die,dvtn_mv,dvtp_mv,tox u01,0100,-20,1.01]
    set code [catch {::omrosense::study::read_points $path} points]
    expr {$code == 1 || [dict get $points u01 dvtn_mv] == 100}
} -result 1

test study-points-6 {a header without points is refused} -body {
    refused_points [lines die,dvtn_mv,dvtp_mv,tox]
} -result {FILE: no process points}

# ----------------------------------------------------------------------------
# Direct runs and samples
# ----------------------------------------------------------------------------

test study-direct-1 {direct runs carry their process point} -body {
    set folder [scratch_dir direct]
    write_file [file join $folder points.csv] [lines die,dvtn_mv,dvtp_mv,tox u01,-176,161,0.961]
    write_file [file join $folder direct.csv] [lines die,supply_mv,ring,direct_ps,step_ps,seconds \
        u01,1200,base,391.25,8.89,1.5]
    ::omrosense::study::direct_runs $folder
} -result {{dvtn_mv -176 dvtp_mv 161 tox 0.961 die u01 ring base supply_mv 1200 direct_ps 391.25}}

test study-direct-2 {a die without a process point is refused} -body {
    set folder [scratch_dir direct]
    write_file [file join $folder points.csv] [lines die,dvtn_mv,dvtp_mv,tox u01,-176,161,0.961 u02,12,-3,1.043]
    set path [file join $folder direct.csv]
    write_file $path [lines die,supply_mv,ring,direct_ps,step_ps,seconds \
        u01,1200,base,391.25,8.89,1.5 u03,1200,base,402.5,9.14,1.6]
    string map [list $path FILE] [catch {::omrosense::study::direct_runs $folder} message]$message
} -result {1FILE line 3: die 'u03' has no process point}

# 1 / (2 x 5 x 1e9 Hz) = 100 ps, and 2e9 Hz gives 50 ps
test study-samples-1 {stage delays gathered by ring and supply} -body {
    set folder [scratch_dir samples]
    write_file [file join $folder points.csv] [lines die,dvtn_mv,dvtp_mv,tox u01,-50,100,1.00]
    write_file [file join $folder frequencies.csv] [lines die,supply_mv,ring,stages,frequency_hz \
        u01,1200,base,5,1e9 u01,1200,pwide,5,2e9 u01,1200,nwide,5,4e9]
    ::omrosense::study::samples $folder {1080 1200 1320}
} -result {base {1200 {{-50 100 1.00 100.0}}} pwide {1200 {{-50 100 1.00 50.0}}} nwide {1200 {{-50 100 1.00 25.0}}}}

# ----------------------------------------------------------------------------
# Residuals
# ----------------------------------------------------------------------------

# Against a flat 100 ps: 2 / 102 = 1.9608 % and 5 / 95 = 5.2632 %
test study-residuals-1 {worst residual when it comes last} -body {
    set samples {base {1200 {{10 20 1.00 102.0} {-30 40 0.97 95.0}}}}
    lassign [dict get [::omrosense::study::residuals [flat_model] whole $samples] base 1200] error dvtn dvtp tox
    list [format %.4f $error] $dvtn $dvtp $tox
} -result {5.2632 -30 40 0.97}

test study-residuals-2 {worst residual when it comes first} -body {
    set samples {base {1200 {{-30 40 0.97 95.0} {10 20 1.00 102.0}}}}
    lassign [dict get [::omrosense::study::residuals [flat_model] whole $samples] base 1200] error dvtn dvtp tox
    list [format %.4f $error] $dvtn $dvtp $tox
} -result {5.2632 -30 40 0.97}

# ----------------------------------------------------------------------------
# Reference check
# ----------------------------------------------------------------------------

# Frequencies of 9-stage rings: 1 / (18 x 2.5e8 Hz) = 222.2222 ps and
# 1 / (18 x 1.25e8 Hz) = 444.4444 ps
proc reference_folder {first second} {
    set folder [scratch_dir reference]
    write_file [file join $folder frequencies.csv] [lines die,supply_mv,ring,stages,frequency_hz \
        u01,1200,base,9,2.5e8 u01,1200,pwide,9,2.5e8 u01,1200,nwide,9,2.5e8 \
        u02,1200,base,9,1.25e8 u02,1200,pwide,9,1.25e8 u02,1200,nwide,9,1.25e8]
    write_file [file join $folder direct.csv] [lines die,supply_mv,ring,direct_ps,step_ps,seconds \
        u01,1200,base,$first,5,1 u01,1200,pwide,222.2222,5,1 u01,1200,nwide,222.2222,5,1 \
        u02,1200,base,$second,5,1 u02,1200,pwide,444.4444,5,1 u02,1200,nwide,444.4444,5,1]
    return $folder
}

proc reference {first second} {
    lassign [::omrosense::study::reference_error [reference_folder $first $second] {1080 1200 1320}] \
        error die supply ring
    list [format %.3f $error] $die $supply $ring
}

# 222.2222 / 220 - 1 = 1.010 %, 444.4444 / 440 - 1 = 1.010 % as well, so
# the second run is made worse: 444.4444 / 400 - 1 = 11.111 %
test study-reference-1 {worst reference gap when it comes last} -body {
    reference 220.0 400.0
} -result {11.111 u02 1200 base}

test study-reference-2 {worst reference gap when it comes first} -body {
    reference 400.0 440.0
} -result {44.444 u01 1200 base}

test study-reference-3 {a gap just past 0.1 % stops the grid} -body {
    ::omrosense::study::check_reference {0.1001 n200_p200_t1.05 1080 pwide}
} -returnCodes error -result {grid run n200_p200_t1.05, pwide ring at 1080 mV: T from F is 0.1001 % off its direct stage delay, above 0.1 %}

test study-reference-4 {a gap of 0.1 % passes} -body {
    ::omrosense::study::check_reference {0.1 n200_p200_t1.05 1080 pwide}
} -result {0.1 n200_p200_t1.05 1080 pwide}

test study-reference-5 {a run without a frequency is refused} -body {
    set folder [reference_folder 222.2222 444.4444]
    set path [file join $folder direct.csv]
    set channel [open $path a]
    puts $channel u03,1200,base,300,5,1
    close $channel
    string map [list $path FILE] [catch {::omrosense::study::reference_error $folder {1080 1200 1320}} message]$message
} -result {1FILE line 8: no frequency for u03, base at 1200 mV}

test study-reference-6 {a direct delay that is not a number is refused} -body {
    set folder [reference_folder failed 444.4444]
    set path [file join $folder direct.csv]
    string map [list $path FILE] [catch {::omrosense::study::reference_error $folder {1080 1200 1320}} message]$message
} -result {1FILE line 2: direct delay 'failed' ps is not a positive number}

# ----------------------------------------------------------------------------
# Playback at the review draw
# ----------------------------------------------------------------------------

# Worst playback of one die under one fit against the 5 % limit, with the
# ring and supply where it lies above
proc review_worst {result die fit} {
    set runs {}
    foreach run [dict get $result runs] {
        if {[dict get $run die] eq $die} {
            lappend runs $run
        }
    }
    set worst [dict get [::omrosense::model::playback [dict get $result model] $fit $runs] worst]
    if {[dict get $worst score_pct] > 5} {
        return [list above 5 [dict get $worst ring] [dict get $worst supply_mv]]
    }
    return [list within 5]
}

# Base-ring runs at 1200 mV against the flat 100 ps model
proc review_result {args} {
    set runs {}
    foreach {die direct_ps} $args {
        lappend runs [dict create die $die ring base supply_mv 1200 \
            dvtn_mv 0 dvtp_mv 0 tox 1.00 direct_ps $direct_ps]
    }
    return [dict create model [flat_model] runs $runs]
}

# 5.2633 / 105.2633 = 5.0001 % and 5.2631 / 105.2631 = 4.9999 %
test study-review-1 {a score just past 5 is above the limit} -body {
    list [review_worst [review_result r1 105.2633] r1 whole] \
        [review_worst [review_result r1 105.2631] r1 whole]
} -result {{above 5 base 1200} {within 5}}

# 6.4 / 106.4 = 6.02 % at r1 and 1 / 101 = 0.99 % at r2
test study-review-2 {each die is judged on its own runs, in either order} -body {
    list [review_worst [review_result r1 106.4 r2 101.0] r2 whole] \
        [review_worst [review_result r2 101.0 r1 106.4] r2 whole] \
        [review_worst [review_result r2 101.0 r1 106.4] r1 whole]
} -result {{within 5} {within 5} {above 5 base 1200}}

test study-review-3 {a die without runs is refused} -body {
    review_worst [review_result r1 101.0] r2 whole
} -returnCodes error -result {no direct runs to play back}

# The whole-range fit misses 5 % on the pwide ring at 1080 mV at both
# points of the review draw.  The case is a listed miss of signoff/pending
# (rows miss:review_draw_196_167 and miss:review_draw_192_194), so the test
# expects the miss and does not fail CI while it stands.  Once the
# whole-range fit meets 5 % there, the test fails and both rows must go.
# The 36 runs, pilots included, are taken from the pool's cache under
# build/runs when present.
test study-review-4 {review draw: whole-range fit above 5 % on pwide at 1080 mV, split within} -constraints ngspice -body {
    set result [::omrosense::study::validate $::shipped_root \
        [file join $::project model sg13g2_rings.model] \
        [file join $::tests_dir cases review_points.csv] [scratch_dir review]]
    set found {}
    foreach die {review01 review02} {
        lappend found $die
        foreach fit {whole split} {
            lappend found $fit [review_worst $result $die $fit]
        }
    }
    set found
} -result {review01 whole {above 5 pwide 1080} split {within 5} review02 whole {above 5 pwide 1080} split {within 5}}

cleanupTests
