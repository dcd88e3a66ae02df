# ----------------------------------------------------------------------------
# points.test        Seeded off-grid process points
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::points [::omrosense::points::generate 20261220 unseen]

# Corner cell of a point as {n side, p side, Tox half}
proc cell {point} {
    return [list [expr {[dict get $point dvtn_mv] < 0 ? "low" : "high"}] \
        [expr {[dict get $point dvtp_mv] < 0 ? "low" : "high"}] \
        [expr {[dict get $point tox] < 1.0 ? "thin" : "thick"}]]
}

# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

test points-seed-1 {the same seed gives the same 40 points} -body {
    set again [::omrosense::points::generate 20261220 unseen]
    list [llength $::points] [expr {$again eq $::points}]
} -result {40 1}

test points-seed-2 {another seed gives other points} -body {
    set other [::omrosense::points::generate 20261221 unseen]
    set shared 0
    foreach a $::points b $other {
        if {[dict remove $a die] eq [dict remove $b die]} {
            incr shared
        }
    }
    set shared
} -result 0

test points-seed-3 {points are named from the prefix upward} -body {
    set names [lmap point $::points {dict get $point die}]
    list [lindex $names 0] [lindex $names 8] [lindex $names end] [llength [lsort -unique $names]]
} -result {unseen01 unseen09 unseen40 40}

test points-seed-4 {seeds that are not positive integers are refused} -body {
    lmap seed {0 -1 abc} {
        catch {::omrosense::points::generate $seed unseen} message
        set message
    }
} -result {{seed '0' is not a positive integer} {seed '-1' is not a positive integer} {seed 'abc' is not a positive integer}}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

test points-place-1 {the first eight lie one in each corner cell} -body {
    set first [lrange $::points 0 7]
    list [lmap point $first {::omrosense::points::corner_cell $point}] \
        [llength [lsort -unique [lmap point $first {cell $point}]]]
} -result {{1 1 1 1 1 1 1 1} 8}

# Corner cells are 150 to 200 mV from nominal in both shifts.
test points-place-2 {corner cells from the shift bounds alone} -body {
    set first [lrange $::points 0 7]
    lmap point $first {
        expr {abs([dict get $point dvtn_mv]) > 150 && abs([dict get $point dvtn_mv]) < 200
            && abs([dict get $point dvtp_mv]) > 150 && abs([dict get $point dvtp_mv]) < 200}
    }
} -result {1 1 1 1 1 1 1 1}

test points-place-3 {no point lies on a grid value} -body {
    set found {}
    foreach point $::points {
        dict with point {}
        if {$dvtn_mv % 50 == 0 || $dvtp_mv % 50 == 0} {
            lappend found $die
        }
        foreach level {0.95 1.00 1.05} {
            if {abs($tox - $level) < 1e-9} {
                lappend found $die
            }
        }
    }
    set found
} -result {}

test points-place-4 {every point lies in the grid's range} -body {
    set found {}
    foreach point $::points {
        dict with point {}
        if {abs($dvtn_mv) > 200 || abs($dvtp_mv) > 200 || $tox < 0.95 || $tox > 1.05
                || ![string is integer -strict $dvtn_mv] || ![regexp {^[01]\.[0-9]{3}$} $tox]} {
            lappend found $die
        }
    }
    set found
} -result {}

test points-grid-1 {grid values of each axis} -body {
    list [::omrosense::points::on_grid -150 37 1.013] [::omrosense::points::on_grid 37 0 1.013] \
        [::omrosense::points::on_grid 37 -163 1.0] [::omrosense::points::on_grid 37 -163 0.95] \
        [::omrosense::points::on_grid 37 -163 1.05] [::omrosense::points::on_grid 37 -163 1.013]
} -result {1 1 1 1 1 0}

test points-grid-2 {corner cell edges belong to no corner cell} -body {
    lmap pair {{-151 151} {-150 180} {180 -200} {199 -199}} {
        lassign $pair dvtn dvtp
        ::omrosense::points::corner_cell [dict create dvtn_mv $dvtn dvtp_mv $dvtp tox 1.013]
    }
} -result {1 0 0 1}

# ----------------------------------------------------------------------------
# Committed points
# ----------------------------------------------------------------------------

test points-file-1 {the committed unseen points match the command} -body {
    set output [exec [info nameofexecutable] [file join $::project bin omrosense] points 20261220 unseen]
    expr {"$output\n" eq [read_file [file join $::tests_dir cases unseen_points.csv]]}
} -result 1


# ----------------------------------------------------------------------------
# Split points
# ----------------------------------------------------------------------------

set ::split [::omrosense::points::split_generate 20261222 split]

test points-split-1 {eight split points, four at +100 mV then four at -100 mV} -body {
    list [lmap point $::split {dict get $point die}] \
        [lmap point $::split {expr {[dict get $point dvtn_mv] - [dict get $point dvtp_mv]}}]
} -result {{split01 split02 split03 split04 split05 split06 split07 split08} {100 100 100 100 -100 -100 -100 -100}}

test points-split-2 {split shifts are whole mV, inside the span and off the grid} -body {
    set found {}
    foreach point $::split {
        dict with point {}
        foreach value [list $dvtn_mv $dvtp_mv] {
            if {![string is integer -strict $value] || abs($value) > 200 || $value % 50 == 0} {
                lappend found $die
            }
        }
    }
    set found
} -result {}

test points-split-3 {split Tox lies in its range, off the grid levels} -body {
    set found {}
    foreach point $::split {
        dict with point {}
        if {![regexp {^[01]\.[0-9]{3}$} $tox] || $tox < 0.95 || $tox > 1.05} {
            lappend found $die
        }
        foreach level {0.95 1.00 1.05} {
            if {abs($tox - $level) < 1e-9} {
                lappend found $die
            }
        }
    }
    set found
} -result {}

# The larger shift must reach both ends of -100 to +200 mV, so that the
# smaller one reaches -200 mV.
test points-split-4 {the larger shift covers its whole range} -body {
    expr {srand(1)}
    set result {}
    foreach difference {100 -100} {
        set larger {}
        set exact 1
        for {set draw 0} {$draw < 2000} {incr draw} {
            lassign [::omrosense::points::draw_split $difference] dvtn dvtp
            if {$dvtn - $dvtp != $difference} {
                set exact 0
            }
            lappend larger [expr {max($dvtn, $dvtp)}]
        }
        set larger [lsort -integer $larger]
        lappend result $exact [expr {[lindex $larger 0] >= -99 && [lindex $larger 0] <= -90}] \
            [expr {[lindex $larger end] >= 190 && [lindex $larger end] <= 199}]
    }
    set result
} -result {1 1 1 1 1 1}

test points-split-5 {the same seed gives the same split points} -body {
    expr {[::omrosense::points::split_generate 20261222 split] eq $::split}
} -result 1

test points-split-6 {another seed gives other split points} -body {
    set other [::omrosense::points::split_generate 20261223 split]
    set shared 0
    foreach a $::split b $other {
        if {[dict remove $a die] eq [dict remove $b die]} {
            incr shared
        }
    }
    set shared
} -result 0

test points-split-7 {no split point is an unseen point} -body {
    set unseen [::omrosense::study::read_points [file join $::tests_dir cases unseen_points.csv]]
    set found {}
    foreach point $::split {
        dict for {die other} $unseen {
            if {[dict get $point dvtn_mv] == [dict get $other dvtn_mv]
                    && [dict get $point dvtp_mv] == [dict get $other dvtp_mv]
                    && abs([dict get $point tox] - [dict get $other tox]) < 1e-9} {
                lappend found [dict get $point die] $die
            }
        }
    }
    list [dict size $unseen] $found
} -result {40 {}}

test points-split-8 {seeds that are not positive integers are refused, 1 is taken} -body {
    set result [lmap seed {0 -3 abc} {
        catch {::omrosense::points::split_generate $seed split} message
        set message
    }]
    lappend result [llength [::omrosense::points::split_generate 1 split]]
} -result {{seed '0' is not a positive integer} {seed '-3' is not a positive integer} {seed 'abc' is not a positive integer} 8}

test points-split-9 {the committed split points match the command} -body {
    set output [exec [info nameofexecutable] [file join $::project bin omrosense] points 20261222 split split]
    list [expr {"$output\n" eq [read_file [file join $::tests_dir cases split_points.csv]]}] \
        [lindex [split $output \n] 0]
} -result {1 {# generated by bin/omrosense points 20261222 split split, do not edit}}

test points-split-10 {the committed split points read back as the generator's} -body {
    set read [::omrosense::study::read_points [file join $::tests_dir cases split_points.csv]]
    set found {}
    foreach point $::split {
        set die [dict get $point die]
        if {![dict exists $read $die] || [dict get $read $die] ne [dict remove $point die]} {
            lappend found $die
        }
    }
    list [dict size $read] $found
} -result {8 {}}

test points-split-11 {an unknown third word is a usage error} -body {
    lmap words {bogus Split {split extra}} {
        set status 0
        if {[catch {exec [info nameofexecutable] [file join $::project bin omrosense] \
                points 20261222 split {*}$words 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        set lines [split $output \n]
        list $status [lindex $lines 0] [string match {usage: omrosense*} [lindex $lines 1]]
    }
} -result {{2 {omrosense points: third word 'bogus' is not split or selection} 1} {2 {omrosense points: third word 'Split' is not split or selection} 1} {2 {omrosense points: unexpected word 'extra'} 1}}

cleanupTests
