# ----------------------------------------------------------------------------
# unseen.test        Unseen-point runs table and its CI sample
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::scratch        [scratch_dir unseen]
set ::supplies       {1080 1200 1320}
set ::point_columns  {die dvtn_mv dvtp_mv tox}
set ::direct_columns {die supply_mv ring direct_ps step_ps seconds}

# Made-up process point of an unseen die, from the number in its name
proc made_up_point {die} {
    scan [string range $die 6 end] %d number
    return [dict create die $die dvtn_mv [expr {$number * 10 - 200}] \
        dvtp_mv [expr {190 - $number * 10}] tox [format %.4f [expr {0.95 + $number * 0.0025}]]]
}

# Made-up frequency in Hz, distinct for every run.  Ring frequencies of
# 150 to 560 MHz are written with one decimal, as a tester's file holds
# them, unless ::fraction_hz is set to 0 for whole numbers.
set ::fraction_hz 0.3

proc made_up_frequency {die supply ring} {
    scan [string range $die 6 end] %d number
    set supply_index [lsearch $::supplies $supply]
    set ring_index [lsearch $::omrosense::rings::names $ring]
    return [expr {1.5e8 + $number * 1.0e7 + $supply_index * 3.0e6 + $ring_index * 1.0e6 + $::fraction_hz}]
}

proc made_up_direct {die supply ring} {
    return [format %.6f [expr {1e12 / (18.0 * [made_up_frequency $die $supply $ring])}]]
}

proc write_points {path dies} {
    return [::omrosense::study::write_csv $path $::point_columns \
        [lmap die $dies {made_up_point $die}]]
}

# A measured folder of the dies, each value moved by its gap in percent.
# Gaps are keyed by {die supply ring quantity}.
proc write_folder {folder dies {gaps {}} {step 0.25} {seconds 1.500}} {
    set frequencies {}
    set direct {}
    foreach die $dies {
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                set frequency [made_up_frequency $die $supply $ring]
                set delay [made_up_direct $die $supply $ring]
                if {[dict exists $gaps [list $die $supply $ring frequency_hz]]} {
                    set gap [dict get $gaps [list $die $supply $ring frequency_hz]]
                    set frequency [expr {$frequency * (1 + $gap / 100.0)}]
                }
                if {[dict exists $gaps [list $die $supply $ring direct_ps]]} {
                    set gap [dict get $gaps [list $die $supply $ring direct_ps]]
                    set delay [format %.6f [expr {$delay * (1 + $gap / 100.0)}]]
                }
                lappend frequencies [dict create die $die supply_mv $supply ring $ring \
                    stages 9 frequency_hz $frequency]
                lappend direct [dict create die $die supply_mv $supply ring $ring \
                    direct_ps $delay step_ps $step seconds $seconds]
            }
        }
    }
    file mkdir $folder
    write_points [file join $folder points.csv] $dies
    ::omrosense::measure::write [file join $folder frequencies.csv] $frequencies
    ::omrosense::study::write_csv [file join $folder direct.csv] $::direct_columns $direct
    return $folder
}

proc lines {args} {
    return [join $args \n]\n
}

# Good table of two dies
set ::folder [write_folder [file join $::scratch made_up] {unseen01 unseen02}]
set ::good   [::omrosense::unseen::format_text $::folder unseen-test]
set ::points [::omrosense::study::read_points [write_points [file join $::scratch points.csv] {unseen01 unseen02}]]

# Message of a refused table text, with its path shown as FILE
proc refusal {name text {points ""}} {
    if {$points eq ""} {
        set points $::points
    }
    set path [file join $::scratch $name.csv]
    write_file $path $text
    if {![catch {::omrosense::unseen::read $path $points $::supplies} message]} {
        return accepted
    }
    return [string map [list $path FILE] $message]
}

# Good text with line N replaced by the given lines; none deletes it
proc edited {number args} {
    set lines [split $::good \n]
    set index [expr {$number - 1}]
    return [join [lreplace $lines $index $index {*}$args] \n]
}

# Good text with one field of line N replaced
proc with_field {number index value} {
    set fields [split [lindex [split $::good \n] [expr {$number - 1}]] ,]
    lset fields $index $value
    return [edited $number [join $fields ,]]
}

# ----------------------------------------------------------------------------
# Table text
# ----------------------------------------------------------------------------

# Layout: banner on lines 1 to 5, the column line on line 6, and the 18
# rows of two dies on lines 7 to 24.
test unseen-format-1 {banner, run name and column line} -body {
    set lines [split $::good \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
        [regexp {, run unseen-test;$} [lindex $lines 3]] [lindex $lines 5] [llength $lines]
} -result [list "# [string repeat - 76]" \
    "# unseen_runs.csv        Ring runs at the 40 unseen points" \
    "# [string repeat - 76]" 1 die,supply_mv,ring,stages,frequency_hz,direct_ps 25]

test unseen-format-2 {rows follow the frequency file, with the direct delay} -body {
    set lines [split $::good \n]
    list [lindex $lines 6] [lindex $lines 23] [lindex $lines 24]
} -result [list "unseen01,1080,base,9,160000000.3,[made_up_direct unseen01 1080 base]" \
    "unseen02,1320,nwide,9,178000000.3,[made_up_direct unseen02 1320 nwide]" ""]

test unseen-format-3 {read takes the text back with the same values} -body {
    set path [file join $::scratch round_trip.csv]
    write_file $path $::good
    set rows [::omrosense::unseen::read $path $::points $::supplies]
    set count 0
    set found {}
    foreach die {unseen01 unseen02} {
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                incr count
                set row [dict get $rows $die $supply $ring]
                if {[dict get $row frequency_hz] != [made_up_frequency $die $supply $ring]
                    || [dict get $row direct_ps] != [made_up_direct $die $supply $ring]} {
                    lappend found "$die $supply $ring"
                }
            }
        }
    }
    list $count [dict size $rows] [lsort [dict keys [dict get $rows unseen01 1200 pwide]]] $found
} -result {18 2 {direct_ps frequency_hz} {}}

test unseen-format-4 {a run without a direct delay is refused} -body {
    set folder [write_folder [file join $::scratch no_direct] {unseen01 unseen02}]
    set path [file join $folder direct.csv]
    set lines [split [read_file $path] \n]
    write_file $path [join [lreplace $lines 5 5] \n]
    set code [catch {::omrosense::unseen::format_text $folder unseen-test} message]
    list $code [string map [list $folder FOLDER] $message]
} -result {1 {FOLDER: no direct delay of unseen01, pwide at 1200 mV}}

# ----------------------------------------------------------------------------
# Table reader
# ----------------------------------------------------------------------------

test unseen-read-1 {a die that is not an unseen point is refused} -body {
    refusal die [with_field 7 0 unseen99]
} -result {FILE line 7: die 'unseen99' is not an unseen point}

test unseen-read-2 {a supply not in the list is refused} -body {
    refusal supply [with_field 8 1 1100]
} -result {FILE line 8: supply '1100' mV is not one of 1080, 1200, 1320}

test unseen-read-3 {an unknown ring is refused} -body {
    refusal ring [with_field 9 2 mid]
} -result {FILE line 9: unknown ring 'mid'}

test unseen-read-4 {stage counts of 8, 10 and 09 are refused} -body {
    list [refusal stages_8 [with_field 10 3 8]] [refusal stages_10 [with_field 10 3 10]] \
        [refusal stages_09 [with_field 10 3 09]]
} -result {{FILE line 10: stage count '8' is not the simulated 9} {FILE line 10: stage count '10' is not the simulated 9} {FILE line 10: stage count '09' is not the simulated 9}}

test unseen-read-5 {a frequency of 0, -1 or abc is refused} -body {
    lmap value {0 -1 abc} {
        refusal frequency [with_field 11 4 $value]
    }
} -result {{FILE line 11: frequency_hz '0' is not a positive number} {FILE line 11: frequency_hz '-1' is not a positive number} {FILE line 11: frequency_hz 'abc' is not a positive number}}

test unseen-read-6 {a direct delay of 0, -1 or abc is refused} -body {
    lmap value {0 -1 abc} {
        refusal direct [with_field 12 5 $value]
    }
} -result {{FILE line 12: direct_ps '0' is not a positive number} {FILE line 12: direct_ps '-1' is not a positive number} {FILE line 12: direct_ps 'abc' is not a positive number}}

test unseen-read-7 {a run given twice is refused on its second line} -body {
    set line [lindex [split $::good \n] 12]
    refusal twice [edited 13 $line $line]
} -result {FILE line 14: unseen01, base at 1320 mV is given twice}

test unseen-read-8 {a missing run is refused, first and last row} -body {
    list [refusal first [edited 7]] [refusal last [edited 24]]
} -result {{FILE: no base run of unseen01 at 1080 mV} {FILE: no nwide run of unseen02 at 1320 mV}}

test unseen-read-9 {a point without any rows is refused} -body {
    refusal extra_point $::good [dict merge $::points [dict create unseen03 [dict create dvtn_mv 0 dvtp_mv 0 tox 1.00]]]
} -result {FILE: no base run of unseen03 at 1080 mV}

test unseen-read-10 {a wrong header is refused} -body {
    refusal header [edited 6 die,supply_mv,ring,stages,frequency_hz,delay_ps]
} -result {FILE line 6: header 'die,supply_mv,ring,stages,frequency_hz,delay_ps' is not 'die,supply_mv,ring,stages,frequency_hz,direct_ps'}

test unseen-read-11 {a short row and an empty file are refused} -body {
    list [refusal short [edited 15 unseen01,1200,base,9,163000000.3]] [refusal empty ""]
} -result {{FILE line 15: 5 fields where 6 are expected} {FILE line 1: file is empty}}

# ----------------------------------------------------------------------------
# Pass with a stand-in for the ring runs
# ----------------------------------------------------------------------------

# Two points outside the sample, so both kinds of row are merged
set ::pass_dies {unseen01 unseen02 unseen11 unseen21 unseen31 unseen40}

# Stand-in for study::measure: the made-up runs of the points, moved by
# the gaps of ::stand_in_gaps
proc stand_in_measure {root folder points} {
    lappend ::stand_in_calls [list $root $folder $points]
    write_folder $folder [lmap point $points {dict get $point die}] $::stand_in_gaps
    return [dict create folder $folder runs [expr {[llength $points] * 9}] supplies $::supplies]
}

# Runs a script with the stand-in in place and the table and points file
# of the given dies at the namespace's paths, all restored afterwards.
proc with_stand_in {point_dies table_dies script} {
    set folder [scratch_dir pass_table]
    set points_path [write_points [file join $folder unseen_points.csv] $point_dies]
    set committed [write_folder [file join $folder committed] $table_dies {} table table]
    set table_path [file join $folder unseen_runs.csv]
    write_file $table_path [::omrosense::unseen::format_text $committed unseen-test]

    set saved_points $::omrosense::unseen::points
    set saved_path $::omrosense::unseen::path
    set ::omrosense::unseen::points $points_path
    set ::omrosense::unseen::path $table_path
    set ::stand_in_calls {}
    rename ::omrosense::study::measure ::omrosense::study::measure_real
    interp alias {} ::omrosense::study::measure {} stand_in_measure
    try {
        uplevel 1 $script
    } finally {
        rename ::omrosense::study::measure {}
        rename ::omrosense::study::measure_real ::omrosense::study::measure
        set ::omrosense::unseen::points $saved_points
        set ::omrosense::unseen::path $saved_path
    }
}

# A pass of the six dies with the given gaps
proc pass_with {gaps} {
    set ::stand_in_gaps $gaps
    with_stand_in $::pass_dies $::pass_dies {
        set pass [::omrosense::unseen::pass $::shipped_root [scratch_dir pass]]
    }
    return $pass
}

proc worst_of {pass} {
    lassign [dict get $pass worst] error die supply ring quantity
    return [list [format %.4f $error] $die $supply $ring $quantity]
}

set ::gaps [dict create \
    {unseen01 1080 base frequency_hz}  0.30 \
    {unseen11 1200 pwide direct_ps}    0.05 \
    {unseen31 1320 nwide direct_ps}    0.20]

test unseen-pass-1 {the stand-in runs the sample points once, in order} -body {
    set folder [scratch_dir pass]
    set ::stand_in_gaps {}
    with_stand_in $::pass_dies $::pass_dies {
        set pass [::omrosense::unseen::pass $::shipped_root $folder]
    }
    lassign [lindex $::stand_in_calls 0] root measured points
    list [llength $::stand_in_calls] [expr {$root eq $::shipped_root}] \
        [expr {$measured eq [file join $folder sample]}] \
        [lmap point $points {dict get $point die}] [lindex $points 1] \
        [expr {[dict get $pass folder] eq [file join $folder all]}] \
        [dict get $pass runs] [dict get $pass points] [dict get $pass supplies]
} -result {1 1 1 {unseen01 unseen11 unseen21 unseen31} {die unseen11 dvtn_mv -90 dvtp_mv 80 tox 0.9775} 1 36 4 {1080 1200 1320}}

test unseen-pass-2 {the stand-in and the namespace paths are restored} -body {
    pass_with {}
    list [info commands ::omrosense::study::measure_real] [llength [info procs ::omrosense::study::measure]] \
        [expr {$::omrosense::unseen::points eq [file join $::project tests cases unseen_points.csv]}] \
        [expr {$::omrosense::unseen::path eq [file join $::project tests cases unseen_runs.csv]}]
} -result {{} 1 1 1}

test unseen-pass-3 {the merged folder holds every point in file order} -body {
    set pass [pass_with $::gaps]
    set folder [dict get $pass folder]
    set points [::omrosense::study::read_csv [file join $folder points.csv] $::point_columns]
    set frequencies [::omrosense::study::read_csv [file join $folder frequencies.csv] $::omrosense::measure::columns]
    set direct [::omrosense::study::read_direct [file join $folder direct.csv]]
    list [lmap row $points {dict get $row die}] [llength $frequencies] [llength $direct] \
        [dict get [lindex $points 5] tox]
} -result {{unseen01 unseen02 unseen11 unseen21 unseen31 unseen40} 54 54 1.0500}

test unseen-pass-4 {sample dies carry the fresh rows, the others the committed} -body {
    set pass [pass_with $::gaps]
    set rows [::omrosense::unseen::read_folder [dict get $pass folder] $::supplies]
    set stale {}
    set kept {}
    foreach die $::pass_dies {
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                set row [dict get $rows $die $supply $ring]
                set step [expr {$die in $::omrosense::unseen::sample ? "0.25 1.500" : "table table"}]
                if {"[dict get $row step_ps] [dict get $row seconds]" ne $step} {
                    lappend stale "$die $supply $ring"
                }
                foreach quantity {frequency_hz direct_ps} {
                    set committed [expr {$quantity eq "frequency_hz"
                        ? [made_up_frequency $die $supply $ring] : [made_up_direct $die $supply $ring]}]
                    if {[dict get $row $quantity] != $committed} {
                        lappend kept "$die $supply $ring $quantity"
                    }
                }
            }
        }
    }
    list $stale $kept [dict get $rows unseen01 1080 base frequency_hz] \
        [dict get $rows unseen31 1320 nwide direct_ps]
} -result [list {} {{unseen01 1080 base frequency_hz} {unseen11 1200 pwide direct_ps} {unseen31 1320 nwide direct_ps}} \
    160480000.3 [format %.6f [expr {[made_up_direct unseen31 1320 nwide] * 1.002}]]]

test unseen-pass-5 {the merged folder is a table again} -body {
    set pass [pass_with $::gaps]
    set path [file join [scratch_dir merged] unseen_runs.csv]
    write_file $path [::omrosense::unseen::format_text [dict get $pass folder] merged]
    set rows [::omrosense::unseen::read $path \
        [::omrosense::study::read_points [file join [dict get $pass folder] points.csv]] $::supplies]
    list [dict size $rows] [dict get $rows unseen40 1320 nwide frequency_hz]
} -result {6 558000000.3}

test unseen-pass-6 {no gap at all gives a worst of zero} -body {
    lindex [worst_of [pass_with {}]] 0
} -result 0.0000

# ----------------------------------------------------------------------------
# Worst gap
# ----------------------------------------------------------------------------

test unseen-worst-1 {greatest gap on the first sample die} -body {
    worst_of [pass_with $::gaps]
} -result {0.3000 unseen01 1080 base frequency_hz}

test unseen-worst-2 {greatest gap on the last sample die} -body {
    worst_of [pass_with [dict create \
        {unseen01 1080 base frequency_hz}  0.20 \
        {unseen11 1200 pwide direct_ps}    0.05 \
        {unseen31 1320 nwide direct_ps}    0.30]]
} -result {0.3000 unseen31 1320 nwide direct_ps}

test unseen-worst-3 {frequency ahead of direct delay on one run} -body {
    worst_of [pass_with [dict create \
        {unseen21 1200 pwide frequency_hz} 0.25 \
        {unseen21 1200 pwide direct_ps}    0.15]]
} -result {0.2500 unseen21 1200 pwide frequency_hz}

test unseen-worst-4 {direct delay ahead of frequency on one run} -body {
    worst_of [pass_with [dict create \
        {unseen21 1200 pwide frequency_hz} 0.15 \
        {unseen21 1200 pwide direct_ps}    0.25]]
} -result {0.2500 unseen21 1200 pwide direct_ps}

test unseen-worst-5 {a fresh value below the table counts by its size} -body {
    worst_of [pass_with [dict create \
        {unseen01 1080 base frequency_hz}  0.30 \
        {unseen11 1080 nwide frequency_hz} -0.40]]
} -result {0.4000 unseen11 1080 nwide frequency_hz}

test unseen-worst-6 {a sample die missing from the points file is refused} -body {
    set ::stand_in_gaps {}
    set dies {unseen01 unseen02 unseen11 unseen31 unseen40}
    with_stand_in $dies $dies {
        set code [catch {::omrosense::unseen::pass $::shipped_root [scratch_dir pass]} message]
        set message [string map [list $::omrosense::unseen::points FILE] $message]
    }
    list $code $message [llength $::stand_in_calls]
} -result {1 {sample point 'unseen21' is not in FILE} 0}

test unseen-worst-7 {a sample run missing from the fresh folder fails} -body {
    set ::stand_in_gaps {}
    with_stand_in $::pass_dies $::pass_dies {
        proc ::omrosense::study::measure_short {root folder points} {
            set result [stand_in_measure $root $folder $points]
            set path [file join $folder frequencies.csv]
            set lines [split [read_file $path] \n]
            write_file $path [join [lreplace $lines end-1 end-1] \n]
            return $result
        }
        interp alias {} ::omrosense::study::measure {} ::omrosense::study::measure_short
        set code [catch {::omrosense::unseen::pass $::shipped_root [scratch_dir pass]} message]
        interp alias {} ::omrosense::study::measure {} stand_in_measure
        rename ::omrosense::study::measure_short {}
    }
    list $code [string match *nwide* $message]
} -result {1 1}

# measure::write keeps ten digits, so a frequency whose tenth digit is 0
# is written as a whole number, in the table and in the fresh folder alike.
test unseen-worst-8 {a gap between whole-number frequencies is kept} -setup {
    set ::fraction_hz 0
} -body {
    worst_of [pass_with [dict create {unseen01 1080 base frequency_hz} 0.30]]
} -cleanup {
    set ::fraction_hz 0.3
} -result {0.3000 unseen01 1080 base frequency_hz}

# ----------------------------------------------------------------------------
# Figures and sentence
# ----------------------------------------------------------------------------

test unseen-figures-1 {figures of a pass} -body {
    ::omrosense::unseen::figures [pass_with $::gaps]
} -result {unseen_sample_error_pct 0.300000 unseen_sample_points 4 unseen_sample_runs 36}

test unseen-figures-2 {a gap just past 0.01 % reads above 0.01} -body {
    set figures [::omrosense::unseen::figures [pass_with [dict create \
        {unseen11 1200 pwide frequency_hz} 0.0101]]]
    set value [dict get $figures unseen_sample_error_pct]
    list $value [expr {$value > 0.01}]
} -result {0.010100 1}

test unseen-figures-3 {a gap just under 0.01 % reads below 0.01} -body {
    set figures [::omrosense::unseen::figures [pass_with [dict create \
        {unseen11 1200 pwide frequency_hz} 0.0099]]]
    set value [dict get $figures unseen_sample_error_pct]
    list $value [expr {$value > 0.01}]
} -result {0.009900 0}

test unseen-sentence-1 {the sentence names the sample points and the worst gap} -body {
    set text [::omrosense::unseen::sentence [pass_with [dict create \
        {unseen01 1080 base frequency_hz}  0.20 \
        {unseen31 1320 nwide direct_ps}    0.30]]]
    list [string match "*The points unseen01, unseen11, unseen21, unseen31 were run again*" $text] \
        [string match "*worst gap against the committed runs is 0.300000 % (unseen31, nwide ring, 1320 mV, direct_ps).*" $text]
} -result {1 1}

cleanupTests
