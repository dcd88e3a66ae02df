# ----------------------------------------------------------------------------
# grid.test        Grid table, its reader and the CI sample
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::scratch  [scratch_dir grid]
set ::supplies {1080 1200 1320}

# Made-up stage delay in ps: a quadratic in the shifts, so that both fits
# are exact, with a factor for each ring, Tox and supply.  The odd terms
# keep every one of the 2187 values distinct.
proc made_up_delay {ring supply dvtn_mv dvtp_mv tox} {
    set x [expr {$dvtn_mv / 1000.0}]
    set y [expr {$dvtp_mv / 1000.0}]
    set factor [dict get {base 1.0 pwide 1.0131 nwide 0.9873} $ring]
    return [expr {300.0 * (1 + 0.8137 * $x + 0.6071 * $y + 0.0513 * $x * $x
        + 0.0291 * $y * $y + 0.0217 * $x * $y) * $tox * (1200.0 / $supply) * $factor}]
}

# Made-up time step: a 200th of the delay rounded down to 0.01 ps, so that
# the stand-in simulator's 150 ps stage keeps every step within T/40.
proc made_up_step {delay} {
    return [expr {floor($delay / 200.0 * 100.0) / 100.0}]
}

proc made_up_rows {} {
    set rows {}
    foreach point [::omrosense::study::grid] {
        set delays [dict create]
        set steps [dict create]
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                set delay [made_up_delay $ring $supply \
                    [dict get $point dvtn_mv] [dict get $point dvtp_mv] [dict get $point tox]]
                dict set delays $ring $supply $delay
                dict set steps $ring $supply [made_up_step $delay]
            }
        }
        lappend rows [dict merge [dict filter $point key die dvtn_mv dvtp_mv tox] \
            [dict create delays $delays steps $steps]]
    }
    return $rows
}

proc table_row {die} {
    foreach row [dict get $::table rows] {
        if {[dict get $row die] eq $die} {
            return $row
        }
    }
    error "no die $die in the table"
}

proc table_delays {die} {
    return [dict get [table_row $die] delays]
}

proc table_steps {die} {
    return [dict get [table_row $die] steps]
}

proc made_up_header {args} {
    set header [dict merge [dict create generator "bin/omrosense study" run grid-test] \
        [::omrosense::grid::deck_header $::supplies]]
    return [dict merge $header $args]
}

set ::rows   [made_up_rows]
set ::header [made_up_header]
set ::good   [::omrosense::grid::format_text $::header $::rows]
set ::table_path [::omrosense::grid::write [file join $::scratch good.grid] $::header $::rows]
set ::table  [::omrosense::grid::read $::table_path]

# Message of a refused table text, with its path shown as FILE
proc refusal {name text} {
    set path [file join $::scratch $name.grid]
    write_file $path $text
    if {![catch {::omrosense::grid::read $path} message]} {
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

# Fields of line N of the good text
proc fields {number} {
    return [regexp -all -inline {\S+} [lindex [split $::good \n] [expr {$number - 1}]]]
}

# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

# Layout of the good text: header keys on lines 9 to 19, the column line
# on line 21, rows on lines 22 to 264 and 'end grid' on line 266.
test grid-write-1 {layout of the written table} -body {
    set lines [split $::good \n]
    list [lindex $lines 8] [lindex [fields 21] 0] [lindex [fields 22] 0] \
        [lindex [fields 264] 0] [lindex $lines 265] [llength $lines]
} -result {{generator          bin/omrosense study} die n-200_p-200_t0.95 n200_p200_t1.05 {end grid} 267}

# Hand values at (-200, -200 mV, Tox 0.95), 1080 mV: the base delay is
# 300 x 0.719924 x 0.95 x 1200 / 1080 = 227.976 ps, a step of 1.13 ps, and
# the pwide delay 1.0131 times that, 230.962 ps, a step of 1.15 ps.
test grid-write-5 {the steps follow the delays, one column a ring and supply} -body {
    list [lrange [fields 21] 12 end] [llength [fields 22]] [lrange [fields 22] 13 14]
} -result {{nwide_1320 step_base_1080 step_pwide_1080 step_nwide_1080 step_base_1200 step_pwide_1200 step_nwide_1200 step_base_1320 step_pwide_1320 step_nwide_1320} 22 {1.13 1.15}}

test grid-write-2 {every made-up delay is distinct} -body {
    set values {}
    foreach row $::rows {
        dict for {ring bySupply} [dict get $row delays] {
            lappend values {*}[lmap delay [dict values $bySupply] {format %.6f $delay}]
        }
    }
    list [llength $values] [llength [lsort -unique $values]]
} -result {2187 2187}

test grid-write-3 {a row without one delay is refused on writing} -body {
    set row [lindex $::rows 0]
    dict unset row delays pwide 1200
    ::omrosense::grid::format_text $::header [lreplace $::rows 0 0 $row]
} -returnCodes error -result {grid row n-200_p-200_t0.95 has no pwide delay at 1200 mV}

test grid-write-4 {a header without run is refused on writing} -body {
    ::omrosense::grid::format_text [dict remove $::header run] $::rows
} -returnCodes error -result {grid header has no run}

test grid-write-6 {a row without one step is refused on writing} -body {
    set row [lindex $::rows 0]
    dict unset row steps nwide 1320
    ::omrosense::grid::format_text $::header [lreplace $::rows 0 0 $row]
} -returnCodes error -result {grid row n-200_p-200_t0.95 has no nwide step at 1320 mV}

# Two decimals are written, so a step of 0.001 ps more would not run again
# as it ran.
test grid-write-7 {a step of more than two decimals is refused on writing} -body {
    set row [lindex $::rows 0]
    dict set row steps base 1200 1.291
    ::omrosense::grid::format_text $::header [lreplace $::rows 0 0 $row]
} -returnCodes error -result {grid row n-200_p-200_t0.95: base step '1.291' ps at 1200 mV is not a positive number of whole 0.01 ps}

test grid-read-1 {read gives back the header} -body {
    set found {}
    dict for {key value} $::header {
        if {[dict get $::table header $key] ne $value} {
            lappend found $key
        }
    }
    list [lsort [dict keys [dict get $::table header]]] [lsort [dict keys $::header]] $found
} -result {{generator k kit l_um m run silicon_stages simulated_stages supplies_mv wn_um wp_um} {generator k kit l_um m run silicon_stages simulated_stages supplies_mv wn_um wp_um} {}}

test grid-read-2 {read gives back every row in order} -body {
    set found {}
    foreach written $::rows read [dict get $::table rows] {
        foreach name {die dvtn_mv dvtp_mv tox} {
            if {[dict get $written $name] != [dict get $read $name]} {
                lappend found "[dict get $written die] $name"
            }
        }
    }
    list [llength [dict get $::table rows]] $found
} -result {243 {}}

# Six decimals are written, so each delay comes back within half of 1e-6 ps.
test grid-read-3 {read gives back every delay within the written precision} -body {
    set count 0
    set found {}
    foreach written $::rows read [dict get $::table rows] {
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                incr count
                set gap [expr {abs([dict get $read delays $ring $supply] - [dict get $written delays $ring $supply])}]
                if {$gap > 5.0001e-7} {
                    lappend found "[dict get $written die] $ring $supply"
                }
            }
        }
    }
    list $count $found
} -result {2187 {}}

test grid-read-5 {read gives back every step as written} -body {
    set count 0
    set found {}
    foreach written $::rows read [dict get $::table rows] {
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                incr count
                if {[dict get $read steps $ring $supply] ne [format %.2f [dict get $written steps $ring $supply]]} {
                    lappend found "[dict get $written die] $ring $supply"
                }
            }
        }
    }
    list $count $found [dict get [lindex [dict get $::table rows] 0] steps base 1080]
} -result {2187 {} 1.13}

test grid-read-4 {the digest is eight hex digits and follows the text} -body {
    set copy [::omrosense::grid::write [file join $::scratch copy.grid] $::header $::rows]
    set other [::omrosense::grid::write [file join $::scratch other.grid] [made_up_header run grid-other] $::rows]
    list [regexp {^[0-9a-f]{8}$} [dict get $::table digest]] \
        [expr {[dict get [::omrosense::grid::read $copy] digest] eq [dict get $::table digest]}] \
        [expr {[dict get [::omrosense::grid::read $other] digest] eq [dict get $::table digest]}] \
        [file exists $copy.tmp]
} -result {1 1 0 0}

# ----------------------------------------------------------------------------
# Reader refusals
# ----------------------------------------------------------------------------

test grid-refuse-1 {a missing 'end grid'} -body {
    refusal no_end [edited 266]
} -result {FILE line 266: file ends before 'end grid'}

test grid-refuse-2 {a row with one field fewer} -body {
    refusal short_row [edited 22 [join [lrange [fields 22] 0 end-1]]]
} -result {FILE line 22: 21 fields where 22 are expected}

test grid-refuse-3 {a delay that is not a positive number} -body {
    list [refusal negative [edited 23 [join [lreplace [fields 23] 4 4 -1]]]] \
        [refusal garbled [edited 23 [join [lreplace [fields 23] 12 12 abc]]]] \
        [refusal zero [edited 23 [join [lreplace [fields 23] 8 8 0.000000]]]]
} -result {{FILE line 23: base_1080 delay '-1' ps is not a positive number} {FILE line 23: nwide_1320 delay 'abc' ps is not a positive number} {FILE line 23: pwide_1200 delay '0.000000' ps is not a positive number}}

test grid-refuse-4 {a die given twice} -body {
    refusal twice [edited 23 [join [fields 22]]]
} -result {FILE line 23: die 'n-200_p-200_t0.95' is given twice}

test grid-refuse-5 {a die name that does not match its shifts} -body {
    refusal misnamed [edited 22 [join [lreplace [fields 22] 0 0 n-200_p-150_t0.95]]]
} -result {FILE line 22: die 'n-200_p-150_t0.95' does not name (-200, -200 mV, Tox 0.95)}

test grid-refuse-6 {a shift off the grid} -body {
    list [refusal off_n [edited 22 [join [lreplace [fields 22] 1 1 25]]]] \
        [refusal off_p [edited 22 [join [lreplace [fields 22] 2 2 -250]]]] \
        [refusal octal [edited 22 [join [lreplace [fields 22] 1 1 0x10]]]]
} -result {{FILE line 22: shift '25' mV is not a grid value} {FILE line 22: shift '-250' mV is not a grid value} {FILE line 22: shift '0x10' mV is not a grid value}}

test grid-refuse-7 {a Tox off the grid} -body {
    refusal tox [edited 22 [join [lreplace [fields 22] 3 3 1.10]]]
} -result {FILE line 22: tox '1.10' is not a grid value}

# n0_p0_t1.00 is the 122nd row, on line 143.
test grid-refuse-8 {a missing grid point, 242 rows} -body {
    list [lindex [fields 143] 0] [refusal missing_point [edited 143]]
} -result {n0_p0_t1.00 {FILE line 266: 1 grid points missing, first n0_p0_t1.00}}

test grid-refuse-9 {an unknown header key} -body {
    refusal unknown_key [edited 20 "corner             tt"]
} -result {FILE line 20: unknown line 'corner             tt'}

test grid-refuse-10 {a header key given twice} -body {
    refusal twice_key [edited 20 "k                  20"]
} -result {FILE line 20: k is given twice}

test grid-refuse-11 {a header key missing} -body {
    refusal no_run [edited 10]
} -result {FILE line 266: header has no run}

test grid-refuse-12 {a column line with two columns swapped} -body {
    refusal swapped [edited 21 [join [lreplace [fields 21] 4 5 pwide_1080 base_1080]]]
} -result {FILE line 21: columns 'die dvtn_mv dvtp_mv tox pwide_1080 base_1080 nwide_1080 base_1200 pwide_1200 nwide_1200 base_1320 pwide_1320 nwide_1320 step_base_1080 step_pwide_1080 step_nwide_1080 step_base_1200 step_pwide_1200 step_nwide_1200 step_base_1320 step_pwide_1320 step_nwide_1320' are not 'die dvtn_mv dvtp_mv tox base_1080 pwide_1080 nwide_1080 base_1200 pwide_1200 nwide_1200 base_1320 pwide_1320 nwide_1320 step_base_1080 step_pwide_1080 step_nwide_1080 step_base_1200 step_pwide_1200 step_nwide_1200 step_base_1320 step_pwide_1320 step_nwide_1320'}

test grid-refuse-13 {a column line ahead of the supplies} -body {
    refusal early_columns [edited 19]
} -result {FILE line 20: column line before the header's supplies_mv}

test grid-refuse-14 {text after 'end grid'} -body {
    refusal after_end "${::good}extra\n"
} -result {FILE line 267: text after 'end grid'}

# A table of the form without steps: columns and rows of the delays only
test grid-refuse-17 {a table without its step columns} -body {
    set lines [split $::good \n]
    for {set index 20} {$index < 264} {incr index} {
        lset lines $index [join [lrange [regexp -all -inline {\S+} [lindex $lines $index]] 0 12]]
    }
    refusal no_steps [join $lines \n]
} -result {FILE line 21: columns 'die dvtn_mv dvtp_mv tox base_1080 pwide_1080 nwide_1080 base_1200 pwide_1200 nwide_1200 base_1320 pwide_1320 nwide_1320' are not 'die dvtn_mv dvtp_mv tox base_1080 pwide_1080 nwide_1080 base_1200 pwide_1200 nwide_1200 base_1320 pwide_1320 nwide_1320 step_base_1080 step_pwide_1080 step_nwide_1080 step_base_1200 step_pwide_1200 step_nwide_1200 step_base_1320 step_pwide_1320 step_nwide_1320'}

test grid-refuse-18 {a row without its last step} -body {
    refusal no_step [edited 30 [join [lrange [fields 30] 0 end-1]]]
} -result {FILE line 30: 21 fields where 22 are expected}

test grid-refuse-19 {a step that is garbled, not positive or finer than 0.01 ps} -body {
    lmap {column value} {21 abc 13 0.00 17 -1.50 21 1.234 14 1.2x 18 0x10} {
        refusal step_$column [edited 23 [join [lreplace [fields 23] $column $column $value]]]
    }
} -result {{FILE line 23: step_nwide_1320 'abc' ps is not a positive number of whole 0.01 ps} {FILE line 23: step_base_1080 '0.00' ps is not a positive number of whole 0.01 ps} {FILE line 23: step_pwide_1200 '-1.50' ps is not a positive number of whole 0.01 ps} {FILE line 23: step_nwide_1320 '1.234' ps is not a positive number of whole 0.01 ps} {FILE line 23: step_pwide_1080 '1.2x' ps is not a positive number of whole 0.01 ps} {FILE line 23: step_nwide_1200 '0x10' ps is not a positive number of whole 0.01 ps}}

test grid-refuse-15 {an empty file} -body {
    refusal empty ""
} -result {FILE line 1: file is empty}

test grid-refuse-16 {a table that is not there} -body {
    set path [file join $::scratch absent.grid]
    string map [list $path FILE] [catch {::omrosense::grid::read $path} message]$message
} -result {1FILE: file not found}

# ----------------------------------------------------------------------------
# Decks of the table
# ----------------------------------------------------------------------------

# Message of check_decks on a table written with the given header values
proc decks_refusal {name args} {
    set path [::omrosense::grid::write [file join $::scratch $name.grid] [made_up_header {*}$args] $::rows]
    if {![catch {::omrosense::grid::check_decks [::omrosense::grid::read $path]} message]} {
        return accepted
    }
    return [string map [list $path FILE] $message]
}

test grid-decks-1 {a table made at another m is refused} -body {
    decks_refusal m10 m 10
} -result {FILE: made with other decks (m 10 where the decks have 30); run bin/omrosense study}

test grid-decks-2 {a table made at another k is refused} -body {
    decks_refusal k21 k 21
} -result {FILE: made with other decks (k 21 where the decks have 20); run bin/omrosense study}

test grid-decks-3 {every difference is named} -body {
    decks_refusal several kit nokit wn_um 0.55 silicon_stages 31
} -result {FILE: made with other decks (kit nokit where the decks have ihp-sg13g2, silicon_stages 31 where the decks have 35, wn_um 0.55 where the decks have 0.50); run bin/omrosense study}

test grid-decks-4 {the table made with deck_header passes} -body {
    expr {[::omrosense::grid::check_decks $::table] eq $::table}
} -result 1

# ----------------------------------------------------------------------------
# Sample points
# ----------------------------------------------------------------------------

test grid-sample-1 {nine points, every one a grid point} -body {
    set points [::omrosense::grid::sample_points]
    set dies [lmap point $::rows {dict get $point die}]
    list [llength $points] [llength [lsort -unique [lmap point $points {dict get $point die}]]] \
        [lmap point $points {expr {[dict get $point die] in $dies ? [continue] : [dict get $point die]}}]
} -result {9 9 {}}

test grid-sample-2 {nominal and both skewed corners at each Tox} -body {
    lmap point [::omrosense::grid::sample_points] {
        list [dict get $point tox] [dict get $point dvtn_mv] [dict get $point dvtp_mv]
    }
} -result {{0.95 0 0} {0.95 -200 200} {0.95 200 -200} {1.00 0 0} {1.00 -200 200} {1.00 200 -200} {1.05 0 0} {1.05 -200 200} {1.05 200 -200}}

test grid-sample-3 {no point carries a pilot} -body {
    lmap point [::omrosense::grid::sample_points] {
        expr {[dict exists $point pilot_at] ? [dict get $point die] : [continue]}
    }
} -result {}

test grid-sample-4 {each point takes the steps of its table row} -body {
    set points [::omrosense::grid::stored_steps $::table [::omrosense::grid::sample_points]]
    set found {}
    foreach point $points {
        set die [dict get $point die]
        foreach row [dict get $::table rows] {
            if {[dict get $row die] eq $die && [dict get $row steps] ne [dict get $point steps]} {
                lappend found $die
            }
        }
    }
    list [llength $points] $found [dict get [lindex $points 1] steps nwide 1200]
} -result [list 9 {} [format %.2f [made_up_step [made_up_delay nwide 1200 -200 200 0.95]]]]

test grid-sample-5 {a point that the table lacks is refused} -body {
    set point [dict create die n25_p0_t1.00 dvtn_mv 25 dvtp_mv 0 tox 1.00]
    string map [list $::table_path TABLE] \
        [catch {::omrosense::grid::stored_steps $::table [list $point]} message]$message
} -result {1sample die 'n25_p0_t1.00' is not in TABLE}

# ----------------------------------------------------------------------------
# Sample runs on the stand-in simulator
# ----------------------------------------------------------------------------

set ::fake [file join $::tests_dir cases fake_ngspice.tcl]
set ::real_ngspice $::omrosense::ngspice

proc fake_pool {} {
    set folder [scratch_dir pool]
    ::omrosense::pool::configure -dir [file join $folder runs] -jobs 2
    set ::omrosense::ngspice [list [info nameofexecutable] $::fake]
    set ::env(FAKE_NGSPICE_LOG) [file join $folder calls.txt]
    return $folder
}

proc restore_pool {} {
    set ::omrosense::ngspice $::real_ngspice
    ::omrosense::pool::configure -dir [file join $::project build runs] -jobs 2
    unset -nocomplain ::env(FAKE_NGSPICE_LOG)
}

proc calls {folder} {
    set path [file join $folder calls.txt]
    if {![file exists $path]} {
        return 0
    }
    return [llength [lsearch -all [split [read_file $path] \n] start*]]
}

# Step in ps of every deck the pool ran, by the deck's title line, and the
# count of pilot decks among them
proc deck_steps {folder} {
    set steps [dict create]
    set pilots 0
    foreach path [glob -nocomplain -directory [file join $folder runs] */deck.sp] {
        set deck [read_file $path]
        if {[regexp -line {^\.meas tran rise2 } $deck]} {
            incr pilots
        }
        regexp -line {^\* ring (\w+), \d+ stages, (\d+) mV, dVtn (\S+) mV, dVtp (\S+) mV, Tox (\S+)$} $deck -> ring supply dvtn dvtp tox
        regexp -line {^\.tran (\S+) } $deck -> step
        dict set steps [::omrosense::study::die_name $dvtn $dvtp $tox] $ring $supply \
            [format %.2f [expr {$step * 1e12}]]
    }
    return [list $steps $pilots]
}

test grid-bench-1 {81 sample runs, each at its stored step and none a pilot} -setup {
    set folder [fake_pool]
} -body {
    set result [::omrosense::grid::bench $::shipped_root $::table_path [file join $folder bench]]
    lassign [deck_steps $folder] steps pilots
    set found {}
    foreach point [::omrosense::grid::sample_points] {
        set die [dict get $point die]
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                set stored [dict get [table_steps $die] $ring $supply]
                if {![dict exists $steps $die $ring $supply] || [dict get $steps $die $ring $supply] ne $stored} {
                    lappend found "$die $ring $supply"
                }
            }
        }
    }
    list [calls $folder] [dict get $result runs] [dict get $result points] $pilots [dict size $steps] $found
} -cleanup restore_pool -result {81 81 9 0 9 {}}

test grid-bench-2 {the measured folder records each run's stored step} -setup {
    set folder [fake_pool]
} -body {
    ::omrosense::grid::bench $::shipped_root $::table_path [file join $folder bench]
    set found {}
    set count 0
    foreach row [::omrosense::study::read_direct [file join $folder bench direct.csv]] {
        incr count
        dict with row {}
        if {$step_ps ne [dict get [table_steps $die] $ring $supply_mv]} {
            lappend found "$die $ring $supply_mv $step_ps"
        }
    }
    list $count $found
} -cleanup restore_pool -result {81 {}}

test grid-bench-3 {a point without one stored step is refused before any run} -setup {
    set folder [fake_pool]
} -body {
    set point [lindex [::omrosense::grid::stored_steps $::table [::omrosense::grid::sample_points]] 0]
    dict unset point steps pwide 1320
    list [catch {::omrosense::study::measure $::shipped_root [file join $folder bench] [list $point]} message] \
        $message [calls $folder]
} -cleanup restore_pool -result {1 {point n0_p0_t0.95 has no stored pwide step at 1320 mV} 0}

test grid-bench-4 {a stored step finer than 0.01 ps is refused before any run} -setup {
    set folder [fake_pool]
} -body {
    set point [lindex [::omrosense::grid::stored_steps $::table [::omrosense::grid::sample_points]] 0]
    dict set point steps pwide 1320 1.234
    list [catch {::omrosense::study::measure $::shipped_root [file join $folder bench] [list $point]} message] \
        $message [calls $folder]
} -cleanup restore_pool -result {1 {stored time step '1.234' ps is not a positive number of whole 0.01 ps} 0}

test grid-bench-5 {a table without step columns stops the bench before any run} -setup {
    set folder [fake_pool]
} -body {
    set path [file join $::scratch old_form.grid]
    set lines [split $::good \n]
    for {set index 20} {$index < 264} {incr index} {
        lset lines $index [join [lrange [regexp -all -inline {\S+} [lindex $lines $index]] 0 12]]
    }
    write_file $path [join $lines \n]
    list [catch {::omrosense::grid::bench $::shipped_root $path [file join $folder bench]} message] \
        [string range [string map [list $path FILE] $message] 0 30] [calls $folder]
} -cleanup restore_pool -result {1 {FILE line 21: columns 'die dvtn} 0}

# ----------------------------------------------------------------------------
# Comparison with the table
# ----------------------------------------------------------------------------

# Measurement rows of one die at 9 stages a ring, F = 1/(2nT): each delay is
# the given one times 1 + fraction, but the ring and supply pairs named in
# exceptions ({ring supply fraction ...}) take their own fraction.
proc sample_rows {die delays fraction {exceptions {}}} {
    set rows {}
    foreach supply $::supplies {
        foreach ring $::omrosense::rings::names {
            set off $fraction
            foreach {name level value} $exceptions {
                if {$name eq $ring && $level == $supply} {
                    set off $value
                }
            }
            set delay [expr {[dict get $delays $ring $supply] * (1 + $off)}]
            lappend rows [dict create die $die supply_mv $supply ring $ring stages 9 \
                frequency_hz [expr {1e12 / (2 * 9 * $delay)}]]
        }
    }
    return $rows
}


proc sample_folder {rows} {
    set folder [scratch_dir sample]
    ::omrosense::measure::write [file join $folder frequencies.csv] $rows
    return $folder
}

proc compared {rows} {
    lassign [::omrosense::grid::compare $::table [sample_folder $rows] $::supplies] error die supply ring
    list [format %.4f $error] $die $supply $ring
}

# 0.3 % off everywhere at the first die but 0.5 % on pwide at 1080 mV, and
# 0.1 % off at the second but 1.2 % on nwide at 1320 mV
set ::slow [sample_rows n-150_p-150_t0.95 [table_delays n-150_p-150_t0.95] 0.003 {pwide 1080 0.005}]
set ::fast [sample_rows n150_p150_t1.05 [table_delays n150_p150_t1.05] -0.001 {nwide 1320 -0.012}]

test grid-compare-1 {worst gap when it comes last} -body {
    compared [concat $::slow $::fast]
} -result {1.2000 n150_p150_t1.05 1320 nwide}

test grid-compare-2 {worst gap when it comes first} -body {
    compared [concat $::fast $::slow]
} -result {1.2000 n150_p150_t1.05 1320 nwide}

test grid-compare-3 {the table and run delays of the worst gap} -body {
    set folder [sample_folder [concat $::slow $::fast]]
    lassign [::omrosense::grid::compare $::table $folder $::supplies] - - - - stored fresh
    list [format %.6f $stored] [format %.4f [expr {$fresh / $stored}]]
} -result [list [format %.6f [made_up_delay nwide 1320 150 150 1.05]] 0.9880]

test grid-compare-4 {a gap just past 0.01 % is reported as such} -body {
    set rows [sample_rows n0_p0_t1.00 [table_delays n0_p0_t1.00] 0.0 {base 1200 0.000101}]
    set worst [::omrosense::grid::compare $::table [sample_folder $rows] $::supplies]
    set figures [::omrosense::grid::figures [dict create worst $worst points 1 runs 9 \
        reference {0.0 n0_p0_t1.00 1200 base}]]
    list [format %.4f [lindex $worst 0]] [lrange $worst 1 3] [dict get $figures sample_error_pct] \
        [expr {[dict get $figures sample_error_pct] > 0.01}] \
        [::omrosense::measure::within_sample_limit [lindex $worst 0]]
} -result {0.0101 {n0_p0_t1.00 1200 base} 0.010100 1 0}

# The base delay at n0_p0_t1.00, 1080 mV is set to 250 ps in the table, and
# the run reads 250.024975 ps (0.00999 %) or 250.025025 ps (0.01001 %)
# through the reader's frequency, every other delay as in the table.  The
# frequency's ten digits leave the gap within 1e-7 % of those values, so
# the case of exactly 0.01 % is left to the gap helpers' own tests.
test grid-compare-7 {a gap just under and just past 0.01 % on a written table} -body {
    set limit_lines [split $::good \n]
    set index [lsearch -regexp $limit_lines {^n0_p0_t1\.00 }]
    set fields [regexp -all -inline {\S+} [lindex $limit_lines $index]]
    lset limit_lines $index [join [lreplace $fields 4 4 250.000000]]
    set path [file join $::scratch limit.grid]
    write_file $path [join $limit_lines \n]
    set limit_table [::omrosense::grid::read $path]
    set limit_delays [dict get [lindex [dict get $limit_table rows] [expr {$index - 21}]] delays]
    lmap fraction {0.0000999 0.0001001} {
        set limit_rows [sample_rows n0_p0_t1.00 $limit_delays 0.0 [list base 1080 $fraction]]
        set gap [lindex [::omrosense::grid::compare $limit_table [sample_folder $limit_rows] $::supplies] 0]
        set text [::omrosense::measure::gap_text $gap]
        list [string range $text 0 6] [expr {$text > 0.01}] [::omrosense::measure::within_sample_limit $gap]
    }
} -result {{0.00999 0 1} {0.01001 1 0}}

test grid-compare-5 {a die not in the table is refused} -body {
    set rows [concat $::slow [sample_rows n25_p0_t1.00 [table_delays n0_p0_t1.00] 0.0]]
    string map [list $::table_path TABLE] [catch {compared $rows} message]$message
} -result {1sample die 'n25_p0_t1.00' is not in TABLE}

test grid-compare-6 {a folder without its measurement file is refused} -body {
    set folder [scratch_dir sample]
    set path [file join $folder frequencies.csv]
    string map [list $path FILE] [catch {::omrosense::grid::compare $::table $folder $::supplies} message]$message
} -result {1FILE: file not found}

# ----------------------------------------------------------------------------
# Samples of the fit
# ----------------------------------------------------------------------------

test grid-samples-1 {ring, supply and 243 samples of four fields} -body {
    set samples [::omrosense::grid::samples $::table]
    set shape {}
    dict for {ring bySupply} $samples {
        dict for {supply list} $bySupply {
            lappend shape $ring $supply [llength $list] \
                [lsort -unique -integer [lmap sample $list {llength $sample}]]
        }
    }
    set shape
} -result {base 1080 243 4 base 1200 243 4 base 1320 243 4 pwide 1080 243 4 pwide 1200 243 4 pwide 1320 243 4 nwide 1080 243 4 nwide 1200 243 4 nwide 1320 243 4}

test grid-samples-2 {a sample holds dvtn, dvtp, Tox and T of its row} -body {
    set samples [::omrosense::grid::samples $::table]
    set last [lindex [dict get $samples nwide 1320] end]
    list [lrange [lindex [dict get $samples base 1080] 0] 0 2] [lrange $last 0 2] \
        [expr {[lindex $last 3] == [dict get [lindex [dict get $::table rows] end] delays nwide 1320]}]
} -result {{-200 -200 0.95} {200 200 1.05} 1}

# ----------------------------------------------------------------------------
# Model from the table
# ----------------------------------------------------------------------------

set ::model_path [file join $::scratch first.model]

test grid-model-1 {the model written from the table reads back} -body {
    ::omrosense::study::build_model $::table $::model_path
    set model [::omrosense::model::read $::model_path]
    list [dict get $model header input_digest] [dict get $model header generator] \
        [dict get $model header supplies_mv]
} -result [list [dict get $::table digest] {bin/omrosense fit} $::supplies]

test grid-model-2 {two models from one table are the same bytes} -body {
    set second [file join $::scratch second.model]
    ::omrosense::study::build_model $::table $second
    expr {[read_file $::model_path] eq [read_file $second]}
} -result 1

# The made-up delays are quadratic in the shifts and linear in Tox, so both
# fits give them back within the written coefficient precision.
test grid-model-3 {both fits give back the table} -body {
    set model [::omrosense::model::read $::model_path]
    set worst 0.0
    foreach fit {whole split} {
        foreach row [dict get $::table rows] {
            dict with row {}
            foreach supply $::supplies {
                foreach ring $::omrosense::rings::names {
                    set value [::omrosense::model::delay_ps $model $fit $ring $supply $dvtn_mv $dvtp_mv $tox]
                    set reference [dict get $delays $ring $supply]
                    set worst [expr {max($worst, abs($value / $reference - 1))}]
                }
            }
        }
    }
    expr {$worst < 1e-5}
} -result 1

# ----------------------------------------------------------------------------
# Measurement file of the table
# ----------------------------------------------------------------------------

test grid-frequencies-1 {the decoder's reader gives back the table delays} -body {
    set folder [scratch_dir frequencies]
    set path [::omrosense::grid::write_frequencies $::table $folder]
    set delays [::omrosense::measure::stage_delays $path $::supplies]
    set count 0
    set found {}
    foreach row [dict get $::table rows] {
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                incr count
                set reference [dict get $row delays $ring $supply]
                set value [dict get $delays [dict get $row die] $supply $ring]
                if {abs($value / $reference - 1) > 1e-6} {
                    lappend found "[dict get $row die] $ring $supply"
                }
            }
        }
    }
    list [expr {$path eq [file join $folder frequencies.csv]}] [dict size $delays] $count $found
} -result {1 243 2187 {}}

test grid-frequencies-2 {the points file names every grid point} -body {
    set folder [scratch_dir frequencies]
    ::omrosense::grid::write_frequencies $::table $folder
    set points [::omrosense::study::read_points [file join $folder points.csv]]
    list [dict size $points] [dict get $points n-50_p150_t1.05]
} -result {243 {dvtn_mv -50 dvtp_mv 150 tox 1.05}}

# direct.csv of a folder with the table's steps, and T as the direct delay
proc write_direct {table folder} {
    set rows {}
    foreach row [dict get $table rows] {
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                lappend rows [dict create die [dict get $row die] supply_mv $supply ring $ring \
                    direct_ps [format %.4f [dict get $row delays $ring $supply]] \
                    step_ps [dict get $row steps $ring $supply] seconds 1.000]
            }
        }
    }
    set path [file join $folder direct.csv]
    ::omrosense::study::write_csv $path {die supply_mv ring direct_ps step_ps seconds} $rows
    return $path
}

test grid-frequencies-3 {rows_of reads the written folder back as table rows} -body {
    set folder [scratch_dir frequencies]
    ::omrosense::grid::write_frequencies $::table $folder
    write_direct $::table $folder
    set rows [::omrosense::grid::rows_of $folder $::supplies]
    set again [::omrosense::grid::read [::omrosense::grid::write [file join $folder again.grid] $::header $rows]]
    set found {}
    foreach first [dict get $::table rows] second [dict get $again rows] {
        foreach supply $::supplies {
            foreach ring $::omrosense::rings::names {
                if {abs([dict get $first delays $ring $supply] - [dict get $second delays $ring $supply]) > 2e-6} {
                    lappend found "[dict get $first die] $ring $supply"
                }
            }
        }
    }
    list [llength $rows] $found
} -result {243 {}}

cleanupTests
