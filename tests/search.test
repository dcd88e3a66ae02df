# ----------------------------------------------------------------------------
# search.test        Least-error search and the decode command
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::scratch  [scratch_dir search]
set ::supplies {1080 1200 1320}
set ::command  [file join $::project bin omrosense]
set ::model    [::omrosense::model::read [file join $::project model sg13g2_rings.model]]
set ::dies_csv [file join $::tests_dir cases search_dies.csv]
set ::dies     [::omrosense::measure::stage_delays $::dies_csv $::supplies]

# Stage delays of one model-built die, read back from its file
proc model_delays {die dvtn_mv dvtp_mv tox} {
    set path [write_dies $die [model_rows $die $dvtn_mv $dvtp_mv $tox]]
    return [dict get [::omrosense::measure::stage_delays $path $::supplies] $die]
}

# Exit code, stdout and stderr of one decode command
proc decode_run {args} {
    set out [file join $::scratch decode.out]
    set err [file join $::scratch decode.err]
    set code [catch {exec [info nameofexecutable] $::command decode {*}$args >$out 2>$err} message options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code [lindex $status 2]
    }
    return [list $code [read_file $out] [read_file $err]]
}

# First die line of decode output
proc die_line {text} {
    return [lindex [split [string trim $text] \n] 1]
}

# A made-up whole fit at one supply.  Each ring's delay is A5 dVtn^2 + A0
# with no Tox or dVtp term, and equals the ring's own T at dVtn = +/-40 mV.
proc tie_model {} {
    set tables [dict create]
    foreach ring {base pwide nwide} delay {100.0 50.0 200.0} {
        set table [dict create]
        foreach name [::omrosense::model::names] {
            dict set table $name 0.0
        }
        set a5 [expr {$delay / 0.016}]
        dict set table B50 $a5
        dict set table B00 [expr {$delay - $a5 * 0.04 * 0.04}]
        dict set tables whole $ring 1200 all $table
    }
    return [dict create header [dict create supplies_mv $::supplies] tables $tables path made_up]
}

# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------

test search-terms-1 {terms run supplies ascending, then rings in model order} -body {
    ::omrosense::search::terms $::model {
        1320 {nwide 3.0 base 1.0 pwide 2.0}
        1080 {pwide 5.0 nwide 6.0 base 4.0}
    }
} -result {{1080 base 4.0} {1080 pwide 5.0} {1080 nwide 6.0} {1320 base 1.0} {1320 pwide 2.0} {1320 nwide 3.0}}

test search-terms-2 {a supply the model lacks is refused} -body {
    ::omrosense::search::terms $::model {1250 {base 1.0 pwide 2.0 nwide 3.0}}
} -returnCodes error -result {supply 1250 mV is not one of the model's 1080, 1200, 1320 mV}

test search-terms-3 {an unknown ring is refused} -body {
    ::omrosense::search::terms $::model {1200 {base 1.0 pwide 2.0 nwide 3.0 wide 4.0}}
} -returnCodes error -result {unknown ring wide at 1200 mV}

test search-terms-4 {a missing ring is refused} -body {
    ::omrosense::search::terms $::model {1200 {base 1.0 nwide 3.0}}
} -returnCodes error -result {no pwide ring at 1200 mV}

test search-terms-5 {a zero delay is refused} -body {
    ::omrosense::search::terms $::model {1200 {base 1.0 pwide 0.0 nwide 3.0}}
} -returnCodes error -result {pwide ring at 1200 mV: stage delay '0.0' ps is not a positive number}

test search-terms-6 {a negative delay is refused} -body {
    ::omrosense::search::terms $::model {1200 {base 1.0 pwide 2.0 nwide -3.0}}
} -returnCodes error -result {nwide ring at 1200 mV: stage delay '-3.0' ps is not a positive number}

test search-terms-7 {delays that are not numbers are refused} -body {
    lmap delay {abc {} NaN Inf 1e400} {
        catch {::omrosense::search::terms $::model [list 1200 [list base $delay pwide 2.0 nwide 3.0]]}
    }
} -result {1 1 1 1 1}

test search-terms-8 {a die without supplies is refused} -body {
    ::omrosense::search::terms $::model {}
} -returnCodes error -result {no supply to decode}

# ----------------------------------------------------------------------------
# Least error and ties
# ----------------------------------------------------------------------------

# The lower error sits at the later key, so only the error can decide.
test search-least-1 {before picks the lower error in both orders} -body {
    set higher {0.30 3 -5 7}
    set lower  {0.20 12 40 90}
    list [::omrosense::search::before $higher $lower] [::omrosense::search::before $lower $higher]
} -result {0 1}

# Error (n - 3)^2 + |0.5 n - 0.5| + 0.25 is least at n = 3 with 1.25.
test search-least-2 {scan_3 finds a least point that is not first, and its mirror} -body {
    set scan [::omrosense::search::scanner 3]
    list $scan \
        [$scan {1.0 -6.0 9.0 0.0 0.5 -0.5 0.0 0.0 0.25} -5 5] \
        [$scan {1.0 6.0 9.0 0.0 -0.5 -0.5 0.0 0.0 0.25} -5 5]
} -result {::omrosense::search::scan_3 {1.25 3} {1.25 -3}}

test search-tie-1 {equal errors go to the lower dVtn at equal Tox, in both orders} -body {
    set first  {0.25 10 0 15}
    set second {0.25 10 4 0}
    list [::omrosense::search::before $first $second] [::omrosense::search::before $second $first]
} -result {1 0}

# Every dVtp and Tox ties, and so does -40 with +40 mV, so the first
# point of the order is the one at the lowest corner.
test search-tie-2 {a tie across dVtp, Tox and the sign of dVtn goes to the first point} -body {
    set made_up [tie_model]
    set delays {1200 {base 100.0 pwide 50.0 nwide 200.0}}
    lmap method {bounded exhaustive} {
        set result [::omrosense::search::$method $made_up whole $delays]
        list [dict get $result dvtn_mv] [dict get $result dvtp_mv] [dict get $result tox] \
            [dict get $result flags]
    }
} -result {{-40 -250 0.90 {extrapolated out_of_range}} {-40 -250 0.90 {extrapolated out_of_range}}}

# ----------------------------------------------------------------------------
# Flags
# ----------------------------------------------------------------------------

test search-flags-1 {dVtn +200 mV is fitted, +201 mV extrapolated} -body {
    list [::omrosense::search::flags 200 0 1.00] [::omrosense::search::flags 201 0 1.00]
} -result {{} extrapolated}

test search-flags-2 {dVtn -200 mV is fitted, -201 mV extrapolated} -body {
    list [::omrosense::search::flags -200 0 1.00] [::omrosense::search::flags -201 0 1.00]
} -result {{} extrapolated}

test search-flags-3 {dVtn +249 mV is in range, +250 mV out of range} -body {
    list [::omrosense::search::flags 249 0 1.00] [::omrosense::search::flags 250 0 1.00]
} -result {extrapolated {extrapolated out_of_range}}

test search-flags-4 {dVtn -249 mV is in range, -250 mV out of range} -body {
    list [::omrosense::search::flags -249 0 1.00] [::omrosense::search::flags -250 0 1.00]
} -result {extrapolated {extrapolated out_of_range}}

test search-flags-5 {dVtp limits at 200, 201, -249 and -250 mV} -body {
    lmap dvtp {200 201 -249 -250} {
        ::omrosense::search::flags 0 $dvtp 1.00
    }
} -result {{} extrapolated extrapolated {extrapolated out_of_range}}

test search-flags-6 {Tox 0.95 is fitted, 0.94 extrapolated} -body {
    list [::omrosense::search::flags 0 0 0.95] [::omrosense::search::flags 0 0 0.94]
} -result {{} extrapolated}

test search-flags-7 {Tox 1.05 is fitted, 1.06 extrapolated} -body {
    list [::omrosense::search::flags 0 0 1.05] [::omrosense::search::flags 0 0 1.06]
} -result {{} extrapolated}

test search-flags-8 {Tox 0.91 is in range, 0.90 out of range} -body {
    list [::omrosense::search::flags 0 0 0.91] [::omrosense::search::flags 0 0 0.90]
} -result {extrapolated {extrapolated out_of_range}}

test search-flags-9 {Tox 1.09 is in range, 1.10 out of range} -body {
    list [::omrosense::search::flags 0 0 1.09] [::omrosense::search::flags 0 0 1.10]
} -result {extrapolated {extrapolated out_of_range}}

# ----------------------------------------------------------------------------
# Decode output lines
# ----------------------------------------------------------------------------

set ::output_header [csv::join [::omrosense::search::columns]]

test search-parse-1 {line and parse round-trip a flagged result} -body {
    set result [dict create dvtn_mv 201 dvtp_mv -250 tox 1.06 error 0.0123456 \
        residual_pct 1.23456 supplies {1080 1320} flags {extrapolated out_of_range}]
    set line [::omrosense::search::line "lot 7, die 3" $result]
    list $line [::omrosense::search::parse $::output_header\n$line\n]
} -result {{"lot 7, die 3",201,-250,1.06,1.2346,1080 1320,extrapolated out_of_range} {{die {lot 7, die 3} dvtn_mv 201 dvtp_mv -250 tox 1.06 residual_pct 1.2346 supplies {1080 1320} flags {extrapolated out_of_range}}}}

test search-parse-2 {line and parse round-trip a result without flags} -body {
    set result [dict create dvtn_mv -3 dvtp_mv 0 tox 0.99 error 0.0 \
        residual_pct 0.0 supplies 1200 flags {}]
    ::omrosense::search::parse $::output_header\n[::omrosense::search::line d1 $result]
} -result {{die d1 dvtn_mv -3 dvtp_mv 0 tox 0.99 residual_pct 0.0000 supplies 1200 flags {}}}

test search-parse-3 {a garbled shift is refused} -body {
    ::omrosense::search::parse "$::output_header\nd1,12a,0,1.00,0.1000,1200,none"
} -returnCodes error -result {decode output line 'd1,12a,0,1.00,0.1000,1200,none' is not a decoded point}

test search-parse-4 {a Tox without two decimals is refused} -body {
    ::omrosense::search::parse "$::output_header\nd1,12,0,1.0,0.1000,1200,none"
} -returnCodes error -result {decode output line 'd1,12,0,1.0,0.1000,1200,none' is not a decoded point}

test search-parse-5 {a line with a field missing is refused} -body {
    ::omrosense::search::parse "$::output_header\nd1,12,0,1.00,0.1000,none"
} -returnCodes error -result {decode output line 'd1,12,0,1.00,0.1000,none' does not hold 7 fields}

test search-parse-6 {an unknown flag is refused} -body {
    ::omrosense::search::parse "$::output_header\nd1,12,0,1.00,0.1000,1200,extrapolated clamped"
} -returnCodes error -result {decode output line 'd1,12,0,1.00,0.1000,1200,extrapolated clamped' has an unknown flag 'clamped'}

test search-parse-7 {output without its header is refused} -body {
    lmap text [list "d1,12,0,1.00,0.1000,1200,none" "" "die,dvtn_mv,dvtp_mv,tox\nd1,12,0,1.00"] {
        catch {::omrosense::search::parse $text} message
        set message
    }
} -result [lrepeat 3 {decode output does not start with the header 'die,dvtn_mv,dvtp_mv,tox,residual_pct,supplies_mv,flags'}]

# ----------------------------------------------------------------------------
# Error sum through a second path
# ----------------------------------------------------------------------------

# Stage delays of one die from its rows, without the reader
proc direct_delays {die} {
    set out [dict create]
    foreach text [split [read_file $::dies_csv] \n] {
        lassign [split $text ,] name supply ring stages frequency
        if {$name eq $die} {
            dict set out $supply $ring [expr {1e12 / (2.0 * $stages * $frequency)}]
        }
    }
    return $out
}

# Summed relative error through the playback code, not the search's
proc direct_sum {delays dvtn_mv dvtp_mv tox} {
    set sum 0.0
    dict for {supply byRing} $delays {
        dict for {ring delay} $byRing {
            set value [::omrosense::model::delay_ps $::model split $ring $supply $dvtn_mv $dvtp_mv $tox]
            set sum [expr {$sum + abs($value - $delay) / $delay}]
        }
    }
    return $sum
}

proc search_error {delays dvtn_mv dvtp_mv tox} {
    set terms [::omrosense::search::terms $::model $delays]
    set prepared [::omrosense::search::prepare $::model split $terms]
    set index [lsearch -exact $::omrosense::search::tox_steps $tox]
    set region [lsearch -exact [lmap rectangle [::omrosense::search::rectangles split] {lindex $rectangle 0}] \
        [::omrosense::fit::region $dvtn_mv $dvtp_mv]]
    return [::omrosense::search::point_error [lindex $prepared $index $region 5] $dvtn_mv $dvtp_mv]
}

test search-hand-1 {error sum of unseen01 at (-197, -166 mV, Tox 0.96) through a second path} -body {
    set direct [direct_delays unseen01]
    set sum [direct_sum $direct -197 -166 0.96]
    set searched [search_error [dict get $::dies unseen01] -197 -166 0.96]

    # pwide and nwide exchanged
    set swapped $direct
    foreach supply [dict keys $direct] {
        dict set swapped $supply pwide [dict get $direct $supply nwide]
        dict set swapped $supply nwide [dict get $direct $supply pwide]
    }
    set moved [search_error $swapped -197 -166 0.96]

    list [llength [::omrosense::search::terms $::model $direct]] \
        [expr {abs($searched / $sum - 1.0) < 1e-9}] \
        [expr {$moved > 10.0 * $sum}]
} -result {9 1 1}

# ----------------------------------------------------------------------------
# Decode command
# ----------------------------------------------------------------------------

test decode-range-1 {a die at +199 mV decodes to 199 without flags} -body {
    set path [write_dies n199 [model_rows n199 199 0 1.00]]
    lassign [decode_run $path] code out
    list $code [die_line $out]
} -result {0 {n199,199,0,1.00,0.0000,1080 1200 1320,none}}

test decode-range-2 {a die at +201 mV decodes to 201, extrapolated} -body {
    set path [write_dies n201 [model_rows n201 201 0 1.00]]
    lassign [decode_run $path] code out
    list $code [die_line $out]
} -result {0 {n201,201,0,1.00,0.0000,1080 1200 1320,extrapolated}}

# The least error inside the span lies off its edge for this die, at
# (+248, -1 mV, Tox 1.01), so only the wider search shows that it needs
# more than +250 mV.
test decode-range-3 {a die that needs +251 mV is out of range, exit 3} -body {
    set path [write_dies n251 [model_rows n251 251 0 1.00]]
    lassign [decode_run $path] code out err
    set decoded [lindex [::omrosense::search::parse $out] 0]
    list $code [dict get $decoded die] [dict get $decoded dvtn_mv] [dict get $decoded dvtp_mv] \
        [dict get $decoded tox] [dict get $decoded flags] [lindex [split [string trim $err] \n] end]
} -result {3 n251 248 -1 1.01 {extrapolated out_of_range} {omrosense decode: out of range, not clamped: n251}}

test decode-range-6 {the wider search finds the die's own point past the span} -body {
    set result [::omrosense::search::decode $::model [model_delays n251w 251 0 1.00]]
    dict with result {}
    list $dvtn_mv $flags [dict get $beyond dvtn_mv] [dict get $beyond dvtp_mv] [dict get $beyond tox]
} -result {248 {extrapolated out_of_range} 251 0 1.00}

test decode-range-4 {every die is printed before the exit for an out-of-range die} -body {
    set path [write_dies pair [concat [model_rows n300 300 0 1.00] [model_rows n199 199 0 1.00]]]
    lassign [decode_run $path] code out
    list $code [lmap decoded [::omrosense::search::parse $out] {
        list [dict get $decoded die] [dict get $decoded flags]
    }]
} -result {3 {{n300 {extrapolated out_of_range}} {n199 {}}}}

# At +251 mV a Tox step trades against dVtn and the least point lies
# inside the span, so the exit path is also checked well past the edge.
test decode-range-5 {a die at +300 mV decodes to 250, out of range, exit 3} -body {
    set path [write_dies n300 [model_rows n300 300 0 1.00]]
    lassign [decode_run $path] code out err
    set decoded [lindex [::omrosense::search::parse $out] 0]
    list $code [dict get $decoded dvtn_mv] [dict get $decoded flags] \
        [lindex [split [string trim $err] \n] end]
} -result {3 250 {extrapolated out_of_range} {omrosense decode: out of range, not clamped: n300}}

test decode-range-7 {a die past the span that the wider search fits is not poor_fit} -body {
    set result [::omrosense::search::decode $::model [model_delays n300w 300 0 1.00]]
    list [dict get $result flags] \
        [expr {[dict get $result residual_pct] > [::omrosense::search::residual_limit split]}] \
        [expr {[dict get $result beyond error] * 100.0 < [::omrosense::search::residual_limit split]}]
} -result {{extrapolated out_of_range} 1 1}

set ::supply_die [write_dies supplies [model_rows s1 -120 35 1.02]]

# Decoded point, supplies and whether the residual is below 0.001 %
proc supply_decode {supplies} {
    lassign [decode_run $::supply_die --supplies $supplies] code out
    set decoded [lindex [::omrosense::search::parse $out] 0]
    return [list $code [dict get $decoded dvtn_mv] [dict get $decoded dvtp_mv] [dict get $decoded tox] \
        [dict get $decoded supplies] [expr {[dict get $decoded residual_pct] < 0.001}]]
}

test decode-supplies-1 {one supply} -body {
    supply_decode 1200
} -result {0 -120 35 1.02 1200 1}

test decode-supplies-2 {two supplies} -body {
    supply_decode 1320,1080
} -result {0 -120 35 1.02 {1080 1320} 1}

test decode-supplies-3 {three supplies} -body {
    supply_decode 1080,1200,1320
} -result {0 -120 35 1.02 {1080 1200 1320} 1}

test decode-supplies-4 {a supply the die lacks fails, naming the file and line} -body {
    set path [write_dies two_supplies [model_rows s2 -120 35 1.02 {1080 1200}]]
    lassign [decode_run $path --supplies 1200,1320] code out err
    list $code $out [string map [list $path FILE] [string trim $err]]
} -result {1 {} {omrosense decode: FILE line 2: die s2 has no rings at 1320 mV, named by --supplies}}

# The first die is complete, so the old command decoded it and lost it
# when the second die failed.
test decode-supplies-7 {every die that lacks a chosen supply is named before any decode} -body {
    set rows [concat [model_rows s3 -120 35 1.02] [model_rows s4 0 0 1.00 {1080 1200}] \
        [model_rows s5 40 -60 1.00 {1200}]]
    set path [write_dies late_lack $rows]
    lassign [decode_run $path --supplies 1080,1320] code out err
    list $code $out [split [string map [list $path FILE] [string trim $err]] \n]
} -result {1 {} {{omrosense decode: FILE line 11: die s4 has no rings at 1320 mV, named by --supplies} {FILE line 17: die s5 has no rings at 1080 or 1320 mV, named by --supplies}}}

# The count line comes from the reader's own refusal, so it reads alike
# for bad rows and for dies that lack a chosen supply.
test decode-supplies-10 {21 dies lacking a chosen supply show 20 and one more} -body {
    set rows {}
    for {set i 1} {$i <= 21} {incr i} {
        lappend rows {*}[model_rows m$i 0 0 1.00 {1080 1200}]
    }
    set path [write_dies many_lacking $rows]
    lassign [decode_run $path --supplies 1320] code out err
    set lines [split [string trim $err] \n]
    list $code [llength $lines] [string map [list $path FILE] [lindex $lines end]]
} -result {1 21 {FILE: 1 more error not shown}}

test decode-supplies-8 {one supply is flagged as outside the specification's accuracy} -body {
    set path [write_dies one_supply [model_rows s6 -120 35 1.02 {1200}]]
    lassign [decode_run $path] code out err
    lassign [decode_run $::supply_die --supplies 1200] code_chosen out_chosen
    lassign [decode_run $::supply_die --supplies 1080,1200] code_pair out_pair
    lmap entry [list [list $code $out] [list $code_chosen $out_chosen] [list $code_pair $out_pair]] {
        lassign $entry code out
        list $code [dict get [lindex [::omrosense::search::parse $out] 0] flags]
    }
} -result {{0 one_supply} {0 one_supply} {0 {}}}

test decode-supplies-9 {a repeated supply is a usage error naming it} -body {
    lassign [decode_run $::supply_die --supplies 1080,1080] code out err
    list $code $out [lindex [split [string trim $err] \n] 0]
} -result {2 {} {omrosense decode: supply 1080 mV is given twice in --supplies}}

test decode-supplies-5 {a supply that is not the model's fails} -body {
    lassign [decode_run $::supply_die --supplies 1200,1250] code out err
    list $code $out [string trim $err]
} -result {1 {} {omrosense decode: supply '1250' is not one of the model's 1080, 1200, 1320 mV}}

test decode-supplies-6 {a garbled supply fails} -body {
    lassign [decode_run $::supply_die --supplies 1.2] code out err
    list $code $out [string trim $err]
} -result {1 {} {omrosense decode: supply '1.2' is not one of the model's 1080, 1200, 1320 mV}}

test decode-refuse-1 {a die lacking a ring at a listed supply names the file and line} -body {
    set rows [lrange [model_rows r1 0 0 1.00 {1080 1200}] 0 end-1]
    set path [write_dies lacking $rows]
    lassign [decode_run $path] code out err
    list $code $out [string map [list $path FILE] [string trim $err]]
} -result {1 {} {omrosense decode: FILE line 5: die r1 at 1200 mV has no nwide ring}}

test decode-refuse-2 {an unknown fit exits 2, naming it} -body {
    lassign [decode_run $::supply_die --fit both] code out err
    set lines [split $err \n]
    list $code $out [lindex $lines 0] [string match usage:* [lindex $lines 1]]
} -result {2 {} {omrosense decode: --fit 'both' is not one of split, whole} 1}

test decode-refuse-3 {a missing file fails} -body {
    set path [file join $::scratch absent.csv]
    lassign [decode_run $path] code out err
    list $code $out [string map [list $path FILE] [string trim $err]]
} -result {1 {} {omrosense decode: FILE: file not found}}

test decode-refuse-4 {an unknown option exits 2, naming it} -body {
    lassign [decode_run $::supply_die --corner 1.00] code out err
    set lines [split $err \n]
    list $code $out [lindex $lines 0] [string match usage:* [lindex $lines 1]]
} -result {2 {} {omrosense decode: unknown option '--corner'} 1}

# ----------------------------------------------------------------------------
# Fit quality
# ----------------------------------------------------------------------------

set ::limit [::omrosense::search::residual_limit split]

test search-quality-1 {a residual on the limit passes, just past it is poor_fit} -body {
    lmap residual [list [expr {$::limit - 0.0001}] $::limit [expr {$::limit + 0.0001}]] {
        ::omrosense::search::quality_flags $residual {1080 1200 1320} split
    }
} -result {{} {} poor_fit}

# The whole-range fit leaves a larger residual, so it has a limit of its own.
test search-quality-2 {each fit is held to its own limit} -body {
    set whole [::omrosense::search::residual_limit whole]
    list [expr {$whole > $::limit}] \
        [::omrosense::search::quality_flags [expr {$::limit + 0.0001}] {1080 1200 1320} whole] \
        [::omrosense::search::quality_flags $whole {1080 1200 1320} whole] \
        [::omrosense::search::quality_flags [expr {$whole + 0.0001}] {1080 1200 1320} whole]
} -result {1 {} {} poor_fit}

test search-quality-3 {one supply is flagged, two and three are not} -body {
    list [::omrosense::search::quality_flags 0.1 1200 split] \
        [::omrosense::search::quality_flags 0.1 {1080 1320} split] \
        [::omrosense::search::quality_flags [expr {$::limit * 2}] 1080 split]
} -result {one_supply {} {poor_fit one_supply}}

test search-quality-4 {a garbled or negative residual, no supplies and an unknown fit are refused} -body {
    lmap case {{abc 1200 split} {{} 1200 split} {NaN 1200 split} {-0.1 1200 split} {0.1 {} split} {0.1 1200 half}} {
        catch {::omrosense::search::quality_flags {*}$case} message
        set message
    }
} -result {{residual 'abc' is not a number} {residual '' is not a number} {residual 'NaN' is not a number} {residual '-0.1' % is negative} {no supplies decoded} {no residual limit for fit 'half'}}

# Rows of a model-built die with one change made to every row it matches
proc changed_rows {die ring supply key scale} {
    set rows {}
    foreach row [model_rows $die -120 35 1.02] {
        if {($ring eq "*" || [dict get $row ring] eq $ring)
                && ($supply eq "*" || [dict get $row supply_mv] == $supply)} {
            dict set row $key [expr {[dict get $row $key] * $scale}]
            if {$key eq "stages"} {
                dict set row stages [expr {int([dict get $row stages])}]
            }
        }
        lappend rows $row
    }
    return $rows
}

proc quality_decode {name rows} {
    lassign [decode_run [write_dies $name $rows]] code out err
    set decoded [lindex [::omrosense::search::parse $out] 0]
    return [list $code [dict get $decoded flags] [expr {[dict get $decoded residual_pct] > $::limit}] \
        [string map [list "above $::limit %" "above LIMIT %"] [lindex [split [string trim $err] \n] end]]]
}

test decode-fit-1 {a model die decodes without poor_fit} -body {
    quality_decode clean [model_rows q0 -120 35 1.02]
} -result {0 {} 0 {}}

test decode-fit-2 {one row with 11 stages for 9 is poor_fit, exit 4} -body {
    quality_decode stages11 [changed_rows q1 nwide 1200 stages [expr {11 / 9.0}]]
} -result {4 poor_fit 1 {omrosense decode: poor fit, residual above LIMIT %: q1}}

test decode-fit-3 {frequencies in kHz are poor_fit, exit 4 over out of range} -body {
    lrange [quality_decode khz [changed_rows q2 * * frequency_hz 0.001]] 0 2
} -result {4 {extrapolated out_of_range poor_fit} 1}

test decode-fit-4 {frequencies scaled by 1000 are poor_fit} -body {
    lrange [quality_decode mhz [changed_rows q3 * * frequency_hz 1000]] 0 2
} -result {4 {extrapolated out_of_range poor_fit} 1}

# The rings of these dies carry the kit's mismatch at 9 stages, about
# twice the spread of the 35-stage silicon ring, so a real die that the
# limit would flag shows here first.
test decode-fit-5 {dies with kit mismatch are not poor_fit} -body {
    lassign [decode_run [file join $::tests_dir cases mismatch_dies.csv]] code out
    set decoded [::omrosense::search::parse $out]
    list [llength $decoded] [lmap entry $decoded {
        expr {"poor_fit" in [dict get $entry flags] ? [dict get $entry die] : [continue]}
    }]
} -result {20 {}}

cleanupTests
