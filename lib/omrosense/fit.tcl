# ----------------------------------------------------------------------------
# fit.tcl        Weighted quadratic surfaces and Tox quadratics
# ----------------------------------------------------------------------------

package require math::linearalgebra

namespace eval ::omrosense::fit {
    variable terms {A5 A4 A3 A2 A1 A0}
    variable edges_mv {-75 75}
    variable sides {low mid high}
}

# ----------------------------------------------------------------------------
# Surface in the two threshold shifts
# ----------------------------------------------------------------------------

# Basis of equation 2 at one point, shifts in V, in the order of terms.
proc ::omrosense::fit::basis {dvtn_v dvtp_v} {
    return [list [expr {$dvtn_v * $dvtn_v}] [expr {$dvtp_v * $dvtp_v}] \
        [expr {$dvtn_v * $dvtp_v}] $dvtn_v $dvtp_v 1.0]
}

# Least squares of T over samples {dvtn_mv dvtp_mv delay_ps}, each row
# weighted by 1/T so that the sum of squared relative errors is minimised.
# Columns are scaled to unit peak first, because the quadratic columns are
# a hundred times smaller than the constant one.  Returns a dict A5..A0.
proc ::omrosense::fit::surface {samples} {
    variable terms
    if {[llength $samples] < [llength $terms]} {
        error "[llength $samples] samples cannot fix [llength $terms] coefficients"
    }

    set rows {}
    set targets {}
    foreach sample $samples {
        lassign $sample dvtn_mv dvtp_mv delay_ps
        foreach value [list $dvtn_mv $dvtp_mv $delay_ps] {
            if {![string is double -strict $value]} {
                error "sample '$sample' is not three numbers"
            }
        }
        if {$delay_ps <= 0} {
            error "sample '$sample' has a delay that is not positive"
        }
        set weight [expr {1.0 / $delay_ps}]
        lappend rows [lmap value [basis [expr {$dvtn_mv / 1000.0}] [expr {$dvtp_mv / 1000.0}]] {
            expr {$value * $weight}
        }]
        lappend targets 1.0
    }

    # column scaling
    set scales {}
    for {set column 0} {$column < [llength $terms]} {incr column} {
        set peak 0.0
        foreach row $rows {
            set peak [expr {max($peak, abs([lindex $row $column]))}]
        }
        if {$peak == 0} {
            error "the samples do not span term [lindex $terms $column]"
        }
        lappend scales $peak
    }
    set scaled [lmap row $rows {
        lmap value $row scale $scales {expr {$value / $scale}}
    }]

    # A sample set that cannot fix every term, such as points on one line,
    # leaves a singular value near zero.
    lassign [::math::linearalgebra::determineSVD $scaled] - singular
    set largest [tcl::mathfunc::max {*}$singular]
    set smallest [tcl::mathfunc::min {*}$singular]
    if {$smallest <= 1e-9 * $largest} {
        error "the samples do not fix all [llength $terms] terms"
    }

    set solution [::math::linearalgebra::leastSquaresSVD $scaled $targets]
    set out [dict create]
    foreach name $terms value $solution scale $scales {
        dict set out $name [expr {$value / $scale}]
    }
    return $out
}

proc ::omrosense::fit::surface_value {coefficients dvtn_mv dvtp_mv} {
    variable terms
    set total 0.0
    foreach name $terms value [basis [expr {$dvtn_mv / 1000.0}] [expr {$dvtp_mv / 1000.0}]] {
        set total [expr {$total + [dict get $coefficients $name] * $value}]
    }
    return $total
}

# ----------------------------------------------------------------------------
# Quadratic in Tox
# ----------------------------------------------------------------------------

# Exact quadratic through three (tox, value) pairs of distinct tox.  Returns
# {B2 B1 B0} of B2*tox^2 + B1*tox + B0 (equation 3).
proc ::omrosense::fit::tox_quadratic {toxes values} {
    if {[llength $toxes] != 3 || [llength $values] != 3} {
        error "a Tox quadratic needs three levels and three values"
    }
    if {[llength [lsort -unique -real $toxes]] != 3} {
        error "Tox levels '$toxes' are not distinct"
    }
    set matrix [lmap tox $toxes {list [expr {$tox * $tox}] $tox 1.0}]
    return [::math::linearalgebra::solveGauss $matrix $values]
}

# ----------------------------------------------------------------------------
# Regions of the split fit
# ----------------------------------------------------------------------------

# Side of one shift: below -75 mV low, above +75 mV high, else mid.
proc ::omrosense::fit::side {shift_mv} {
    variable edges_mv
    lassign $edges_mv lower upper
    if {![string is double -strict $shift_mv] || $shift_mv != $shift_mv} {
        error "shift '$shift_mv' mV is not a number"
    }
    if {$shift_mv < $lower} {
        return low
    }
    if {$shift_mv > $upper} {
        return high
    }
    return mid
}

proc ::omrosense::fit::region {dvtn_mv dvtp_mv} {
    return n[side $dvtn_mv]_p[side $dvtp_mv]
}

proc ::omrosense::fit::regions {} {
    variable sides
    set out {}
    foreach n $sides {
        foreach p $sides {
            lappend out n${n}_p$p
        }
    }
    return $out
}

# Grid values that fit one side: its own and one grid line past each
# inner edge.
proc ::omrosense::fit::side_values {side grid_mv} {
    variable edges_mv
    lassign $edges_mv lower upper
    set grid_mv [lsort -real $grid_mv]
    set own [lmap value $grid_mv {expr {[side $value] eq $side ? $value : [continue]}}]
    if {[llength $own] == 0} {
        error "no grid value lies on the $side side"
    }
    set first [lsearch -exact -real $grid_mv [lindex $own 0]]
    set last  [lsearch -exact -real $grid_mv [lindex $own end]]
    if {$side ne "low" && $first > 0} {
        incr first -1
    }
    if {$side ne "high" && $last < [llength $grid_mv] - 1} {
        incr last
    }
    return [lrange $grid_mv $first $last]
}

# ----------------------------------------------------------------------------
# Whole fit of one ring and supply
# ----------------------------------------------------------------------------

# Samples are {dvtn_mv dvtp_mv tox delay_ps}.  Returns a dict from region
# (or all, over the whole range) to the 18 coefficients B<i><j>, the
# coefficient of A<i> at tox^j.
proc ::omrosense::fit::tables {samples kind} {
    variable terms

    set toxes [lsort -unique -real [lmap sample $samples {lindex $sample 2}]]
    if {[llength $toxes] != 3} {
        error "the grid holds [llength $toxes] Tox levels, not three"
    }
    set grid_n [lsort -unique -real [lmap sample $samples {lindex $sample 0}]]
    set grid_p [lsort -unique -real [lmap sample $samples {lindex $sample 1}]]

    switch -- $kind {
        whole {
            set chosen [dict create all [list $grid_n $grid_p]]
        }
        split {
            set chosen [dict create]
            foreach name [regions] {
                regexp {^n([a-z]+)_p([a-z]+)$} $name -> n p
                dict set chosen $name [list [side_values $n $grid_n] [side_values $p $grid_p]]
            }
        }
        default { error "unknown fit '$kind': expected whole or split" }
    }

    set out [dict create]
    dict for {name span} $chosen {
        lassign $span values_n values_p
        set levels {}
        foreach tox $toxes {
            set chosen_samples {}
            foreach sample $samples {
                lassign $sample dvtn dvtp level delay
                if {$level == $tox && [lsearch -exact -real $values_n $dvtn] >= 0
                        && [lsearch -exact -real $values_p $dvtp] >= 0} {
                    lappend chosen_samples [list $dvtn $dvtp $delay]
                }
            }
            set expected [expr {[llength $values_n] * [llength $values_p]}]
            if {[llength $chosen_samples] != $expected} {
                error "region $name at Tox $tox holds [llength $chosen_samples] of $expected grid points"
            }
            lappend levels [surface $chosen_samples]
        }
        set coefficients [dict create]
        foreach term $terms {
            set index [string index $term 1]
            set values [lmap level $levels {dict get $level $term}]
            foreach power {2 1 0} value [tox_quadratic $toxes $values] {
                dict set coefficients B$index$power $value
            }
        }
        dict set out $name $coefficients
    }
    return $out
}
