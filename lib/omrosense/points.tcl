# ----------------------------------------------------------------------------
# points.tcl        Seeded off-grid process points
# ----------------------------------------------------------------------------

namespace eval ::omrosense::points {
    variable span_mv   200
    variable cell_mv   50
    variable tox_range {0.95 1.05}
    variable count     40
}

# Tcl's rand() is a seeded Park-Miller generator, the same on every build
# of 8.6, so a seed gives the same points everywhere.  The state is global,
# so it is reseeded at every call.
proc ::omrosense::points::uniform {low high} {
    return [expr {$low + ($high - $low) * rand()}]
}

proc ::omrosense::points::on_grid {dvtn_mv dvtp_mv tox} {
    variable cell_mv
    variable tox_range
    lassign $tox_range low high
    set middle [expr {($low + $high) / 2.0}]
    if {$dvtn_mv % $cell_mv == 0 || $dvtp_mv % $cell_mv == 0} {
        return 1
    }
    foreach level [list $low $middle $high] {
        if {abs($tox - $level) < 1e-9} {
            return 1
        }
    }
    return 0
}

# One point drawn in the box {nlow nhigh plow phigh toxlow toxhigh}, shifts
# rounded to whole mV and Tox to 0.001, drawn again while it lies on a grid
# value.
proc ::omrosense::points::draw {box} {
    lassign $box nlow nhigh plow phigh toxlow toxhigh
    while 1 {
        set dvtn [expr {round([uniform $nlow $nhigh])}]
        set dvtp [expr {round([uniform $plow $phigh])}]
        set tox  [format %.3f [uniform $toxlow $toxhigh]]
        if {$dvtn < $nlow || $dvtn > $nhigh || $dvtp < $plow || $dvtp > $phigh
                || $tox < $toxlow || $tox > $toxhigh} {
            continue
        }
        if {![on_grid $dvtn $dvtp $tox]} {
            return [list $dvtn $dvtp $tox]
        }
    }
}

# The first eight points lie one in each corner cell of the grid (the last
# interval of every axis at either end), the rest anywhere in the box.
# Points are named PREFIX01 upward.  A point equal in all three values to
# one of the excluded points, dicts of dvtn_mv, dvtp_mv and tox, is drawn
# again, and so is a point drawn twice.
proc ::omrosense::points::generate {seed prefix {excluded {}}} {
    variable span_mv
    variable cell_mv
    variable tox_range
    variable count
    if {![::omrosense::measure::positive_integer $seed]} {
        error "seed '$seed' is not a positive integer"
    }
    expr {srand([::omrosense::measure::whole_number $seed])}

    lassign $tox_range toxlow toxhigh
    set toxmid [expr {($toxlow + $toxhigh) / 2.0}]
    set inner [expr {$span_mv - $cell_mv}]
    set boxes {}
    foreach n [list [list -$span_mv -$inner] [list $inner $span_mv]] {
        foreach p [list [list -$span_mv -$inner] [list $inner $span_mv]] {
            foreach t [list [list $toxlow $toxmid] [list $toxmid $toxhigh]] {
                lappend boxes [concat $n $p $t]
            }
        }
    }
    while {[llength $boxes] < $count} {
        lappend boxes [list -$span_mv $span_mv -$span_mv $span_mv $toxlow $toxhigh]
    }

    set taken [dict create]
    foreach point $excluded {
        dict set taken [key $point] 1
    }
    set points {}
    set index 0
    foreach box $boxes {
        incr index
        while 1 {
            lassign [draw $box] dvtn dvtp tox
            set point [dict create die [format %s%02d $prefix $index] \
                dvtn_mv $dvtn dvtp_mv $dvtp tox $tox]
            if {![dict exists $taken [key $point]]} {
                break
            }
        }
        dict set taken [key $point] 1
        lappend points $point
    }
    return $points
}

# A point's three values as one word, so that 1.0 and 1.000 are the same
# Tox and 50 and 50.0 the same shift.
proc ::omrosense::points::key {point} {
    foreach name {dvtn_mv dvtp_mv tox} {
        set value [::omrosense::measure::number [dict get $point $name] $name]
        lappend out [format [expr {$name eq "tox" ? "%.6f" : "%.10g"}] $value]
    }
    return [join $out ,]
}

proc ::omrosense::points::corner_cell {point} {
    variable span_mv
    variable cell_mv
    set inner [expr {$span_mv - $cell_mv}]
    foreach name {dvtn_mv dvtp_mv} {
        set value [dict get $point $name]
        if {abs($value) <= $inner || abs($value) >= $span_mv} {
            return 0
        }
    }
    return 1
}

# ----------------------------------------------------------------------------
# Split points
# ----------------------------------------------------------------------------

# One point whose shifts differ by exactly difference_mv.  The larger shift
# is drawn over the range that keeps the other one inside the grid's span.
proc ::omrosense::points::draw_split {difference_mv} {
    variable span_mv
    variable tox_range
    lassign $tox_range toxlow toxhigh
    set distance [expr {abs($difference_mv)}]
    while 1 {
        set larger [expr {round([uniform [expr {$distance - $span_mv}] $span_mv])}]
        set smaller [expr {$larger - $distance}]
        set tox [format %.3f [uniform $toxlow $toxhigh]]
        if {$difference_mv > 0} {
            set dvtn $larger
            set dvtp $smaller
        } else {
            set dvtn $smaller
            set dvtp $larger
        }
        if {![on_grid $dvtn $dvtp $tox]} {
            return [list $dvtn $dvtp $tox]
        }
    }
}

# Four points with dvtn_mv - dvtp_mv = +100, then four with -100, named
# PREFIX01 to PREFIX08.
proc ::omrosense::points::split_generate {seed prefix} {
    if {![::omrosense::measure::positive_integer $seed]} {
        error "seed '$seed' is not a positive integer"
    }
    expr {srand([::omrosense::measure::whole_number $seed])}

    set points {}
    set index 0
    foreach difference {100 100 100 100 -100 -100 -100 -100} {
        incr index
        lassign [draw_split $difference] dvtn dvtp tox
        lappend points [dict create die [format %s%02d $prefix $index] \
            dvtn_mv $dvtn dvtp_mv $dvtp tox $tox]
    }
    return $points
}
