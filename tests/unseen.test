# ----------------------------------------------------------------------------
# unseen.test        Committed point-set runs and their samples
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::scratch        [scratch_dir unseen]
set ::supplies       {1080 1200 1320}
set ::point_columns  {die dvtn_mv dvtp_mv tox}
set ::direct_columns {die supply_mv ring direct_ps step_ps seconds}

proc die_number {die} {
    regexp {([0-9]+)$} $die -> digits
    scan $digits %d number
    return $number
}

# Made-up process point of a die, from the number in its name
proc made_up_point {die} {
    set number [die_number $die]
    return [dict create die $die dvtn_mv [expr {$number * 10 - 200}] \
        dvtp_mv [expr {190 - $number * 10}] tox [format %.4f [expr {0.95 + $number * 0.0025}]]]
}

# Made-up frequency in Hz, distinct for every run.  Ring frequencies of
# 150 to 560 MHz are written with one decimal, as a tester's file holds
# them, unless ::fraction_hz is set to 0 for whole numbers.
set ::fraction_hz 0.3

proc made_up_frequency {die supply ring} {
    set number [die_number $die]
    set supply_index [lsearch $::supplies $supply]
    set ring_index [lsearch $::omrosense::rings::names $ring]
    return [expr {1.5e8 + $number * 1.0e7 + $supply_index * 3.0e6 + $ring_index * 1.0e6 + $::fraction_hz}]
}

# Direct delays are written with four decimals, as study::measure writes
# them.  ::direct_given sets chosen runs, keyed {die supply ring}.
set ::direct_given {}

proc made_up_direct {die supply ring} {
    if {[dict exists $::direct_given [list $die $supply $ring]]} {
        return [dict get $::direct_given [list $die $supply $ring]]
    }
    return [format %.4f [expr {1e12 / (18.0 * [made_up_frequency $die $supply $ring])}]]
}

# Made-up stored step in ps, distinct for every run of a die
proc made_up_step {die supply ring} {
    set supply_index [lsearch $::supplies $supply]
    set ring_index [lsearch $::omrosense::rings::names $ring]
    return [format %.2f [expr {2.0 + [die_number $die] * 0.01 + $supply_index * 0.3 + $ring_index * 0.1}]]
}

proc write_points {path dies} {
    return [::omrosense::study::write_csv $path $::point_columns \
        [lmap die $dies {made_up_point $die}]]
}

# A value moved by its gap in percent, if the gaps name it.  Gaps are
# keyed by {die supply ring quantity}.
proc moved {value gaps die supply ring quantity} {
    if {![dict exists $gaps [list $die $supply $ring $quantity]]} {
        return $value
    }
    set moved [expr {$value * (1 + [dict get $gaps [list $die $supply $ring $quantity]] / 100.0)}]
    return [expr {$quantity eq "direct_ps" ? [format %.4f $moved] : $moved}]
}

# A measured folder of the dies at their made-up steps
proc write_folder {folder dies {seconds 1.500}} {
    set frequencies {}
    set direct {}
    foreach die $dies {
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                lappend frequencies [dict create die $die supply_mv $supply ring $ring \
                    stages 9 frequency_hz [made_up_frequency $die $supply $ring]]
                lappend direct [dict create die $die supply_mv $supply ring $ring \
                    direct_ps [made_up_direct $die $supply $ring] \
                    step_ps [made_up_step $die $supply $ring] seconds $seconds]
            }
        }
    }
    file mkdir $folder
    write_points [file join $folder points.csv] $dies
    ::omrosense::measure::write [file join $folder frequencies.csv] $frequencies
    ::omrosense::study::write_csv [file join $folder direct.csv] $::direct_columns $direct
    return $folder
}

# Good table of two dies
set ::folder [write_folder [file join $::scratch made_up] {unseen01 unseen02}]
set ::good   [::omrosense::unseen::format_text $::folder unseen-test]
set ::good_points [::omrosense::study::read_points [write_points [file join $::scratch points.csv] {unseen01 unseen02}]]

# Message of a refused table text, with its path shown as FILE
proc refusal {name text {points ""} {set unseen}} {
    if {$points eq ""} {
        set points $::good_points
    }
    set path [file join $::scratch $name.csv]
    write_file $path $text
    if {![catch {::omrosense::unseen::read $path $points $::supplies $set} message]} {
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
# Point sets
# ----------------------------------------------------------------------------

test unseen-sets-1 {the three sets and their files} -body {
    lmap name {unseen split review} {
        set entry [::omrosense::unseen::set_of $name]
        list [file tail [dict get $entry points]] [file tail [dict get $entry runs]]
    }
} -result {{unseen_points.csv unseen_runs.csv} {split_points.csv split_runs.csv} {review_points.csv review_runs.csv}}

test unseen-sets-2 {each set's sample} -body {
    lmap name {unseen split review} {
        dict get [::omrosense::unseen::set_of $name] sample
    }
} -result {{unseen01 unseen11 unseen21 unseen31} split02 review02}

test unseen-sets-3 {each sample point is in its set's points file} -body {
    lmap name {unseen split review} {
        set entry [::omrosense::unseen::set_of $name]
        set points [::omrosense::study::read_points [dict get $entry points]]
        lmap die [dict get $entry sample] {dict exists $points $die}
    }
} -result {{1 1 1 1} 1 1}

test unseen-sets-4 {a set that is not one of the three is refused} -body {
    set found {}
    foreach name {nokit Unseen {} {split review}} {
        catch {::omrosense::unseen::set_of $name} message
        lappend found $message
    }
    set found
} -result {{point set 'nokit' is not one of unseen, split, review} {point set 'Unseen' is not one of unseen, split, review} {point set '' is not one of unseen, split, review} {point set 'split review' is not one of unseen, split, review}}

test unseen-sets-5 {pass, read and format_text refuse an unknown set before any run} -body {
    set ::stand_in_calls {}
    list [catch {::omrosense::unseen::pass $::shipped_root [scratch_dir nokit] nokit} pass] $pass \
        [refusal nokit $::good "" nokit] \
        [catch {::omrosense::unseen::format_text $::folder unseen-test nokit} text] $text \
        [llength $::stand_in_calls]
} -result {1 {point set 'nokit' is not one of unseen, split, review} {point set 'nokit' is not one of unseen, split, review} 1 {point set 'nokit' is not one of unseen, split, review} 0}

test unseen-sets-6 {generator of each set} -body {
    lmap name {unseen split review} {::omrosense::unseen::generator $name}
} -result {{bin/omrosense unseen} {bin/omrosense unseen split} {bin/omrosense unseen review}}

# ----------------------------------------------------------------------------
# Committed tables
# ----------------------------------------------------------------------------

# Each committed table reads whole against its points file and names its
# generator and run.
test unseen-committed-1 {the three committed tables read whole} -body {
    lmap name {unseen split review} {
        set entry [::omrosense::unseen::set_of $name]
        set points [::omrosense::study::read_points [dict get $entry points]]
        set rows [::omrosense::unseen::read [dict get $entry runs] $points $::supplies $name]
        set head [lindex [split [read_file [dict get $entry runs]] \n] 3]
        list [dict size $rows] [expr {[dict size $rows] == [dict size $points]}] \
            [regexp "^# Generated by [::omrosense::unseen::generator $name] from its own ngspice runs, run \[0-9\]{8}T\[0-9\]{6}Z-\[0-9a-f\]{8};\$" $head]
    }
} -result {{40 1 1} {8 1 1} {2 1 1}}

test unseen-committed-2 {a missing runs file is refused with its name} -body {
    lmap name {unseen split review} {
        set path [file join $::scratch missing [file tail [dict get [::omrosense::unseen::set_of $name] runs]]]
        catch {::omrosense::unseen::read $path $::good_points $::supplies $name} message
        string map [list [file join $::scratch missing] MISSING] $message
    }
} -result {{MISSING/unseen_runs.csv: file not found} {MISSING/split_runs.csv: file not found} {MISSING/review_runs.csv: file not found}}

test unseen-committed-3 {a garbled line of each committed table is refused with file and line} -body {
    lmap name {unseen split review} {
        set entry [::omrosense::unseen::set_of $name]
        set lines [split [read_file [dict get $entry runs]] \n]
        set path [file join $::scratch garbled [file tail [dict get $entry runs]]]
        write_file $path [join [lreplace $lines 9 9 "[lindex $lines 9],"] \n]
        catch {::omrosense::unseen::read $path \
            [::omrosense::study::read_points [dict get $entry points]] $::supplies $name} message
        string map [list $path FILE] $message
    }
} -result {{FILE line 10: 8 fields where 7 are expected} {FILE line 10: 8 fields where 7 are expected} {FILE line 10: 8 fields where 7 are expected}}

test unseen-committed-4 {a die of another set is refused, naming the set} -body {
    lmap name {unseen split review} {
        set entry [::omrosense::unseen::set_of $name]
        set lines [split [read_file [dict get $entry runs]] \n]
        set fields [split [lindex $lines 6] ,]
        lset fields 0 nokit01
        set path [file join $::scratch other [file tail [dict get $entry runs]]]
        write_file $path [join [lreplace $lines 6 6 [join $fields ,]] \n]
        catch {::omrosense::unseen::read $path \
            [::omrosense::study::read_points [dict get $entry points]] $::supplies $name} message
        string map [list $path FILE] $message
    }
} -result {{FILE line 7: die 'nokit01' is not one of the unseen points} {FILE line 7: die 'nokit01' is not one of the split points} {FILE line 7: die 'nokit01' is not one of the review points}}

# ----------------------------------------------------------------------------
# Table text
# ----------------------------------------------------------------------------

# Layout: banner on lines 1 to 5, the column line on line 6, and the 18
# rows of two dies on lines 7 to 24.
test unseen-format-1 {banner, run name and column line} -body {
    set lines [split $::good \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] \
        [lindex $lines 5] [llength $lines]
} -result [list "# [string repeat - 76]" \
    "# unseen_runs.csv        Ring runs at the 40 unseen points" \
    "# [string repeat - 76]" \
    "# Generated by bin/omrosense unseen from its own ngspice runs, run unseen-test;" \
    "# do not edit." die,supply_mv,ring,stages,frequency_hz,direct_ps,step_ps 25]

test unseen-format-2 {rows follow the frequency file, with the direct delay and step} -body {
    set lines [split $::good \n]
    list [lindex $lines 6] [lindex $lines 23] [lindex $lines 24]
} -result [list "unseen01,1080,base,9,160000000.3,[made_up_direct unseen01 1080 base],2.01" \
    "unseen02,1320,nwide,9,178000000.3,[made_up_direct unseen02 1320 nwide],2.82" ""]

test unseen-format-3 {read takes the text back with the same values} -body {
    set path [file join $::scratch round_trip.csv]
    write_file $path $::good
    set rows [::omrosense::unseen::read $path $::good_points $::supplies]
    set count 0
    set found {}
    foreach die {unseen01 unseen02} {
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                incr count
                set row [dict get $rows $die $supply $ring]
                if {[dict get $row frequency_hz] != [made_up_frequency $die $supply $ring]
                    || [dict get $row direct_ps] ne [made_up_direct $die $supply $ring]
                    || [dict get $row step_ps] ne [made_up_step $die $supply $ring]} {
                    lappend found "$die $supply $ring"
                }
            }
        }
    }
    list $count [dict size $rows] [lsort [dict keys [dict get $rows unseen01 1200 pwide]]] $found
} -result {18 2 {direct_ps frequency_hz step_ps} {}}

test unseen-format-4 {a run without a direct delay is refused} -body {
    set folder [write_folder [file join $::scratch no_direct] {unseen01 unseen02}]
    set path [file join $folder direct.csv]
    set lines [split [read_file $path] \n]
    write_file $path [join [lreplace $lines 5 5] \n]
    set code [catch {::omrosense::unseen::format_text $folder unseen-test} message]
    list $code [string map [list $folder FOLDER] $message]
} -result {1 {FOLDER: no direct delay of unseen01, pwide at 1200 mV}}

test unseen-format-5 {the split and review tables name their set and generator} -body {
    set folder [write_folder [file join $::scratch split_folder] {split02 split05}]
    set split [split [::omrosense::unseen::format_text $folder split-test split] \n]
    set folder [write_folder [file join $::scratch review_folder] {review01 review02}]
    set review [split [::omrosense::unseen::format_text $folder review-test review] \n]
    list [lindex $split 1] [lindex $split 3] [lindex $review 1] [lindex $review 3] [lindex $review 6]
} -result [list \
    "# split_runs.csv         Ring runs at the 8 split points" \
    "# Generated by bin/omrosense unseen split from its own ngspice runs, run split-test;" \
    "# review_runs.csv        Ring runs at the 2 review points" \
    "# Generated by bin/omrosense unseen review from its own ngspice runs, run review-test;" \
    "review01,1080,base,9,160000000.3,[made_up_direct review01 1080 base],2.01"]

# ----------------------------------------------------------------------------
# Table reader
# ----------------------------------------------------------------------------

test unseen-read-1 {a die that is not an unseen point is refused} -body {
    refusal die [with_field 7 0 unseen99]
} -result {FILE line 7: die 'unseen99' is not one of the unseen points}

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
    refusal extra_point $::good [dict merge $::good_points [dict create unseen03 [dict create dvtn_mv 0 dvtp_mv 0 tox 1.00]]]
} -result {FILE: no base run of unseen03 at 1080 mV}

test unseen-read-10 {a wrong header is refused} -body {
    refusal header [edited 6 die,supply_mv,ring,stages,frequency_hz,direct_ps,delay_ps]
} -result {FILE line 6: header 'die,supply_mv,ring,stages,frequency_hz,direct_ps,delay_ps' is not 'die,supply_mv,ring,stages,frequency_hz,direct_ps,step_ps'}

test unseen-read-11 {a short row and an empty file are refused} -body {
    list [refusal short [edited 15 unseen01,1200,base,9,163000000.3,277.7778]] [refusal empty ""]
} -result {{FILE line 15: 6 fields where 7 are expected} {FILE line 1: file is empty}}

test unseen-read-12 {a table of the old form, without steps, is refused on its column line} -body {
    set lines [split $::good \n]
    set old [lmap line $lines {
        expr {[string match #* $line] || $line eq "" ? $line : [join [lrange [split $line ,] 0 5] ,]}
    }]
    refusal old_form [join $old \n]
} -result {FILE line 6: header 'die,supply_mv,ring,stages,frequency_hz,direct_ps' is not 'die,supply_mv,ring,stages,frequency_hz,direct_ps,step_ps'}

test unseen-read-13 {a missing stored step is refused} -body {
    refusal no_step [with_field 16 6 ""]
} -result {FILE line 16: stored time step '' ps is not a positive number of whole 0.01 ps}

test unseen-read-14 {a garbled stored step is refused} -body {
    lmap value {0 -2.01 abc 2.015 0x10 2,0} {
        refusal step [with_field 17 6 $value]
    }
} -result {{FILE line 17: stored time step '0' ps is not a positive number of whole 0.01 ps} {FILE line 17: stored time step '-2.01' ps is not a positive number of whole 0.01 ps} {FILE line 17: stored time step 'abc' ps is not a positive number of whole 0.01 ps} {FILE line 17: stored time step '2.015' ps is not a positive number of whole 0.01 ps} {FILE line 17: stored time step '0x10' ps is not a positive number of whole 0.01 ps} {FILE line 17: 8 fields where 7 are expected}}

test unseen-read-15 {steps of 0.01 ps and of whole ps are read} -body {
    list [refusal fine [with_field 18 6 0.01]] [refusal whole [with_field 18 6 3]]
} -result {accepted accepted}

# ----------------------------------------------------------------------------
# Pass with a stand-in for the ring runs
# ----------------------------------------------------------------------------

# Two points outside the sample, so both kinds of row are merged
set ::pass_dies {unseen01 unseen02 unseen11 unseen21 unseen31 unseen40}

# Stand-in for rings::measure: the made-up runs of the points, moved by
# the gaps of ::stand_in_gaps, at the step each run was given.  The die
# follows from the made-up point's dVtn.
proc stand_in_rings {root runs args} {
    lappend ::stand_in_calls [list $root $runs $args]
    set results {}
    foreach run $runs {
        dict with run {}
        set die [format $::stand_in_prefix%02d [expr {($dvtn_mv + 200) / 10}]]
        set frequency [moved [made_up_frequency $die $supply_mv $ring] $::stand_in_gaps \
            $die $supply_mv $ring frequency_hz]
        set direct [moved [made_up_direct $die $supply_mv $ring] $::stand_in_gaps \
            $die $supply_mv $ring direct_ps]
        lappend results [dict create frequency_hz $frequency direct_ps $direct \
            step_ps $step_ps seconds 1.5 pilot_seconds 0.0]
    }
    return $results
}

# Runs a script with the stand-in in place and a set's table and points
# file of the given dies in its entry, all restored afterwards.
proc with_stand_in {point_dies table_dies script {set unseen}} {
    set folder [scratch_dir pass_table]
    set points_path [write_points [file join $folder points.csv] $point_dies]
    set committed [write_folder [file join $folder committed] $table_dies]
    set table_path [file join $folder runs.csv]
    write_file $table_path [::omrosense::unseen::format_text $committed unseen-test $set]

    set saved $::omrosense::unseen::sets
    dict set ::omrosense::unseen::sets $set points $points_path
    dict set ::omrosense::unseen::sets $set runs $table_path
    regexp {^[a-z]+} [lindex $point_dies 0] ::stand_in_prefix
    set ::stand_in_calls {}
    rename ::omrosense::rings::measure ::omrosense::rings::measure_real
    interp alias {} ::omrosense::rings::measure {} stand_in_rings
    try {
        uplevel 1 $script
    } finally {
        rename ::omrosense::rings::measure {}
        rename ::omrosense::rings::measure_real ::omrosense::rings::measure
        set ::omrosense::unseen::sets $saved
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
    lassign [lindex $::stand_in_calls 0] root runs extra
    set dies [lsort -unique [lmap run $runs {dict get $run dvtn_mv}]]
    list [llength $::stand_in_calls] [expr {$root eq $::shipped_root}] $extra [llength $runs] $dies \
        [lindex $runs 9] \
        [file exists [file join $folder sample direct.csv]] \
        [expr {[dict get $pass folder] eq [file join $folder all]}] \
        [dict get $pass runs] [dict get $pass points] [dict get $pass supplies] \
        [dict get $pass set] [dict get $pass sample]
} -result {1 1 {{}} 36 {-190 -90 10 110} {ring base supply_mv 1080 dvtn_mv -90 dvtp_mv 80 tox 0.9775 stages 9 step_ps 2.11} 1 1 36 4 {1080 1200 1320} unseen {unseen01 unseen11 unseen21 unseen31}}

test unseen-pass-2 {every sample run carries its stored step, so no pilot runs} -body {
    set ::stand_in_gaps {}
    with_stand_in $::pass_dies $::pass_dies {
        ::omrosense::unseen::pass $::shipped_root [scratch_dir pass]
    }
    set wrong {}
    foreach run [lindex $::stand_in_calls 0 1] {
        dict with run {}
        set die [format unseen%02d [expr {($dvtn_mv + 200) / 10}]]
        if {$step_ps ne [made_up_step $die $supply_mv $ring]} {
            lappend wrong "$die $supply_mv $ring $step_ps"
        }
    }
    set wrong
} -result {}

test unseen-pass-3 {a sample run at another step than its stored one fails} -body {
    set ::stand_in_gaps {}
    with_stand_in $::pass_dies $::pass_dies {
        proc ::stand_in_drift {root runs args} {
            set results [stand_in_rings $root $runs {*}$args]
            lset results 4 [dict replace [lindex $results 4] step_ps 9.99]
            return $results
        }
        interp alias {} ::omrosense::rings::measure {} ::stand_in_drift
        set code [catch {::omrosense::unseen::pass $::shipped_root [scratch_dir pass]} message]
        interp alias {} ::omrosense::rings::measure {} stand_in_rings
        rename ::stand_in_drift {}
    }
    list $code $message
} -result {1 {run of unseen01, pwide at 1200 mV ran at 9.99 ps, not its stored 2.41 ps}}

test unseen-pass-4 {the stand-in and the set's files are restored} -body {
    pass_with {}
    set entry [::omrosense::unseen::set_of unseen]
    list [info commands ::omrosense::rings::measure_real] [llength [info procs ::omrosense::rings::measure]] \
        [expr {[dict get $entry points] eq [file join $::project tests cases unseen_points.csv]}] \
        [expr {[dict get $entry runs] eq [file join $::project tests cases unseen_runs.csv]}] \
        [expr {$::omrosense::unseen::points eq [file join $::project tests cases unseen_points.csv]}]
} -result {{} 1 1 1 1}

test unseen-pass-5 {the merged folder holds every point in file order} -body {
    set pass [pass_with $::gaps]
    set folder [dict get $pass folder]
    set points [::omrosense::study::read_csv [file join $folder points.csv] $::point_columns]
    set frequencies [::omrosense::study::read_csv [file join $folder frequencies.csv] $::omrosense::measure::columns]
    set direct [::omrosense::study::read_direct [file join $folder direct.csv]]
    list [lmap row $points {dict get $row die}] [llength $frequencies] [llength $direct] \
        [dict get [lindex $points 5] tox]
} -result {{unseen01 unseen02 unseen11 unseen21 unseen31 unseen40} 54 54 1.0500}

test unseen-pass-6 {sample dies carry the fresh rows, the others the committed} -body {
    set pass [pass_with $::gaps]
    set rows [::omrosense::unseen::read_folder [dict get $pass folder] $::supplies]
    set stale {}
    set kept {}
    foreach die $::pass_dies {
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                set row [dict get $rows $die $supply $ring]
                set seconds table
                if {$die in [dict get $pass sample]} {
                    set seconds 1.500
                }
                if {"[dict get $row step_ps] [dict get $row seconds]" ne "[made_up_step $die $supply $ring] $seconds"} {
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
    160480000.3 [format %.4f [expr {[made_up_direct unseen31 1320 nwide] * 1.002}]]]

test unseen-pass-7 {the merged folder is a table again} -body {
    set pass [pass_with $::gaps]
    set path [file join [scratch_dir merged] unseen_runs.csv]
    write_file $path [::omrosense::unseen::format_text [dict get $pass folder] merged]
    set rows [::omrosense::unseen::read $path \
        [::omrosense::study::read_points [file join [dict get $pass folder] points.csv]] $::supplies]
    list [dict size $rows] [dict get $rows unseen40 1320 nwide frequency_hz] \
        [dict get $rows unseen40 1320 nwide step_ps]
} -result {6 558000000.3 3.20}

test unseen-pass-8 {no gap at all gives a worst of zero} -body {
    lindex [worst_of [pass_with {}]] 0
} -result 0.0000

# split02 is the set's sample, split05 stays committed.
test unseen-pass-9 {a split pass runs its one sample point} -setup {
    set ::direct_given [dict create {split02 1200 nwide} 300.0000]
} -body {
    set ::stand_in_gaps [dict create {split02 1200 nwide direct_ps} 0.04]
    with_stand_in {split02 split05} {split02 split05} {
        set pass [::omrosense::unseen::pass $::shipped_root [scratch_dir split] split]
    } split
    set runs [lindex $::stand_in_calls 0 1]
    list [llength $runs] [lsort -unique [lmap run $runs {dict get $run dvtn_mv}]] \
        [worst_of $pass] [::omrosense::unseen::figures $pass]
} -cleanup {
    set ::stand_in_gaps {}
    set ::direct_given {}
} -result {9 -180 {0.0400 split02 1200 nwide direct_ps} {split_sample_error_pct 0.040000 split_sample_points 1 split_sample_runs 9}}

test unseen-pass-10 {a review pass runs its one sample point} -body {
    set ::stand_in_gaps {}
    with_stand_in {review01 review02} {review01 review02} {
        set pass [::omrosense::unseen::pass $::shipped_root [scratch_dir review] review]
    } review
    set runs [lindex $::stand_in_calls 0 1]
    list [llength $runs] [lsort -unique [lmap run $runs {dict get $run dvtn_mv}]] \
        [dict get $pass sample] [::omrosense::unseen::figures $pass]
} -result {9 -180 review02 {review_sample_error_pct 0.000000 review_sample_points 1 review_sample_runs 9}}

test unseen-pass-11 {a split table without the sample point's rows is refused} -body {
    set ::stand_in_gaps {}
    with_stand_in {split02 split05} {split05} {
        set code [catch {::omrosense::unseen::pass $::shipped_root [scratch_dir split] split} message]
        set message [string map [list [dict get $::omrosense::unseen::sets split runs] FILE] $message]
    } split
    list $code $message [llength $::stand_in_calls]
} -result {1 {FILE: no base run of split02 at 1080 mV} 0}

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
        set message [string map [list [dict get $::omrosense::unseen::sets unseen points] FILE] $message]
    }
    list $code $message [llength $::stand_in_calls]
} -result {1 {sample point 'unseen21' is not in FILE} 0}

test unseen-worst-7 {a sample run missing from the fresh folder fails} -body {
    set ::stand_in_gaps {}
    with_stand_in $::pass_dies $::pass_dies {
        rename ::omrosense::measure::write ::omrosense::measure::write_real
        proc ::omrosense::measure::write {path rows} {
            if {[file tail [file dirname $path]] eq "sample"} {
                set rows [lrange $rows 0 end-1]
            }
            ::omrosense::measure::write_real $path $rows
        }
        set code [catch {::omrosense::unseen::pass $::shipped_root [scratch_dir pass]} message]
        rename ::omrosense::measure::write {}
        rename ::omrosense::measure::write_real ::omrosense::measure::write
    }
    list $code [string match {*: no frequency for unseen31, nwide at 1320 mV} $message]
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

test unseen-worst-9 {equal gaps keep the first sample run} -setup {
    set ::direct_given [dict create {unseen11 1080 base} 300.0000 \
        {unseen21 1080 base} 300.0000 {unseen11 1320 nwide} 300.0000]
} -body {
    list [worst_of [pass_with [dict create \
        {unseen21 1080 base direct_ps}  0.20 \
        {unseen11 1080 base direct_ps}  0.20]]] \
        [worst_of [pass_with [dict create \
        {unseen11 1320 nwide direct_ps} 0.20 \
        {unseen11 1080 base direct_ps}  0.20]]]
} -cleanup {
    set ::direct_given {}
} -result {{0.2000 unseen11 1080 base direct_ps} {0.2000 unseen11 1080 base direct_ps}}

# ----------------------------------------------------------------------------
# Figures and sentence
# ----------------------------------------------------------------------------

test unseen-figures-1 {figures of a pass} -body {
    ::omrosense::unseen::figures [pass_with $::gaps]
} -result {unseen_sample_error_pct 0.300000 unseen_sample_points 4 unseen_sample_runs 36}

# 300 ps moved by 0.01 % is 300.0300 ps, and by 0.0101 % 300.0303 ps.
test unseen-figures-2 {a gap just past 0.01 % reads above 0.01 and misses the limit} -setup {
    set ::direct_given [dict create {unseen11 1200 pwide} 300.0000]
} -body {
    set pass [pass_with [dict create {unseen11 1200 pwide direct_ps} 0.0101]]
    set value [dict get [::omrosense::unseen::figures $pass] unseen_sample_error_pct]
    list $value [::omrosense::measure::within_sample_limit [lindex [dict get $pass worst] 0]]
} -cleanup {
    set ::direct_given {}
} -result {0.010100 0}

test unseen-figures-3 {a gap of exactly 0.01 % reads 0.010000 and passes} -setup {
    set ::direct_given [dict create {unseen11 1200 pwide} 300.0000]
} -body {
    set pass [pass_with [dict create {unseen11 1200 pwide direct_ps} 0.01]]
    set value [dict get [::omrosense::unseen::figures $pass] unseen_sample_error_pct]
    list $value [::omrosense::measure::within_sample_limit [lindex [dict get $pass worst] 0]]
} -cleanup {
    set ::direct_given {}
} -result {0.010000 1}

test unseen-figures-4 {a gap just under 0.01 % reads below 0.01} -setup {
    set ::direct_given [dict create {unseen11 1200 pwide} 300.0000]
} -body {
    set pass [pass_with [dict create {unseen11 1200 pwide direct_ps} 0.0099]]
    set value [dict get [::omrosense::unseen::figures $pass] unseen_sample_error_pct]
    list $value [::omrosense::measure::within_sample_limit [lindex [dict get $pass worst] 0]]
} -cleanup {
    set ::direct_given {}
} -result {0.009900 1}

test unseen-sentence-1 {the sentence names the sample points and the worst gap} -setup {
    set ::direct_given [dict create {unseen31 1320 nwide} 300.0000]
} -body {
    set text [::omrosense::unseen::sentence [pass_with [dict create \
        {unseen01 1080 base frequency_hz}  0.20 \
        {unseen31 1320 nwide direct_ps}    0.30]]]
    list [string match "The direct runs at the unseen points are those of tests/cases/unseen_runs.csv, written by `bin/omrosense unseen`. *" $text] \
        [string match "*The points unseen01, unseen11, unseen21, unseen31 were run again*" $text] \
        [string match "*worst gap against the committed runs is 0.300000 % (unseen31, nwide ring, 1320 mV, direct_ps)." $text]
} -cleanup {
    set ::direct_given {}
} -result {1 1 1}

test unseen-sentence-2 {one sample point reads in the singular} -body {
    ::omrosense::unseen::sentence [dict create set split sample split02 \
        worst {0.0012 split02 1080 pwide frequency_hz}]
} -result {The direct runs at the split points are those of tests/cases/split_runs.csv, written by `bin/omrosense unseen split`. The point split02 was run again in this pass, and its runs stand in place of the committed ones. Its worst gap against the committed runs is 0.001200 % (split02, pwide ring, 1080 mV, frequency_hz).}

cleanupTests
