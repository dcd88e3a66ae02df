# ----------------------------------------------------------------------------
# search.tcl       Least-error search of the process point
# ----------------------------------------------------------------------------

namespace eval ::omrosense::search {
    variable span_mv    250
    variable fitted_mv  200
    variable tox_steps  {}
    variable tox_fitted {0.95 1.05}

    # Cells of at most this many points a side are scanned point by point.
    variable leaf 3

    # A bound is lowered by this much before it is compared, so that the
    # rounding of a bound can never prune a cell that holds the least point.
    variable margin 1e-10

    # A die whose least error lies past the search span can still have a
    # lesser minimum inside it, off the edge.  A wider search is run on
    # every extrapolated result to tell.
    variable outer_span_mv 300
    variable outer_tox_steps {}

    # Residual above which a decode is flagged poor_fit, percent, for each
    # fit: twice the worst three-supply residual of the fitted, unseen and
    # mismatch dies, rounded up to a whole percent.  Real dies carry
    # mismatch, which the simulated points lack.  Datasheet section 9.2
    # gives the runs.
    variable residual_limit_pct {split 16 whole 21}

    variable flag_names {extrapolated out_of_range poor_fit one_supply}

    for {set step 90} {$step <= 110} {incr step} {
        lappend tox_steps [format %.2f [expr {$step / 100.0}]]
    }
    for {set step 85} {$step <= 115} {incr step} {
        lappend outer_tox_steps [format %.2f [expr {$step / 100.0}]]
    }
    unset step
}

# Span and Tox steps of the search, or of the wider check.
proc ::omrosense::search::grid {{which inner}} {
    variable span_mv
    variable tox_steps
    variable outer_span_mv
    variable outer_tox_steps
    switch -- $which {
        inner   { return [dict create span_mv $span_mv tox_steps $tox_steps] }
        outer   { return [dict create span_mv $outer_span_mv tox_steps $outer_tox_steps] }
        default { error "unknown search grid '$which'" }
    }
}

# ----------------------------------------------------------------------------
# Terms of one die
# ----------------------------------------------------------------------------

# Measured stage delays of one die as a list of {supply ring T} in the
# order supplies ascending, then rings in model order.  Every ring must be
# present at every supply listed.
proc ::omrosense::search::terms {model delays} {
    set supplies [lsort -integer [dict keys $delays]]
    if {[llength $supplies] == 0} {
        error "no supply to decode"
    }
    set known [dict get $model header supplies_mv]
    set out {}
    foreach supply $supplies {
        if {$supply ni $known} {
            error "supply $supply mV is not one of the model's [join $known {, }] mV"
        }
        foreach ring $::omrosense::rings::names {
            if {![dict exists $delays $supply $ring]} {
                error "no $ring ring at $supply mV"
            }
            set delay [dict get $delays $supply $ring]
            if {![string is double -strict $delay] || !($delay > 0) || $delay == Inf} {
                error "$ring ring at $supply mV: stage delay '$delay' ps is not a positive number"
            }
            lappend out [list $supply $ring $delay]
        }
        set extra [lmap ring [dict keys [dict get $delays $supply]] {
            expr {$ring in $::omrosense::rings::names ? [continue] : $ring}
        }]
        if {[llength $extra]} {
            error "unknown ring [join $extra {, }] at $supply mV"
        }
    }
    return $out
}

# Integer mV ranges of the regions of one fit over the search span, as a
# list of {region nlow nhigh plow phigh}.  Cells never straddle an edge,
# because the split model steps there and a slope bound cannot cover a step.
proc ::omrosense::search::rectangles {fit {span_mv ""}} {
    if {$span_mv eq ""} {
        set span_mv $::omrosense::search::span_mv
    }
    if {$fit eq "whole"} {
        return [list [list all -$span_mv $span_mv -$span_mv $span_mv]]
    }
    if {$fit ne "split"} {
        error "unknown fit '$fit'"
    }
    lassign $::omrosense::fit::edges_mv lower upper
    set ranges [dict create \
        low  [list -$span_mv [expr {$lower - 1}]] \
        mid  [list $lower $upper] \
        high [list [expr {$upper + 1}] $span_mv]]
    set out {}
    foreach n $::omrosense::fit::sides {
        foreach p $::omrosense::fit::sides {
            lappend out [concat n${n}_p$p [dict get $ranges $n] [dict get $ranges $p]]
        }
    }
    return $out
}

# Relative error of one term as a quadratic in whole-mV shifts,
# q = a5 n^2 + a4 p^2 + a3 n p + a2 n + a1 p + a0 = T_model / T - 1,
# for each Tox step and region.  Returns a list over Tox steps of lists over
# regions of {region nlow nhigh plow phigh coefficients lambdas}, where
# coefficients holds a5..a0 of every term in turn and lambdas the largest
# eigenvalue magnitude of each term's Hessian.
proc ::omrosense::search::prepare {model fit terms {grid ""}} {
    if {$grid eq ""} {
        set grid [grid]
    }
    set span_mv [dict get $grid span_mv]

    # Tox quadratics of every region and term
    set each {}
    foreach rectangle [rectangles $fit $span_mv] {
        set region [lindex $rectangle 0]
        set quadratics {}
        foreach term $terms {
            lassign $term supply ring delay
            if {![dict exists $model tables $fit $ring $supply $region]} {
                error "model has no $fit table for $ring at $supply mV, region $region"
            }
            set table [dict get $model tables $fit $ring $supply $region]
            set values {}
            foreach index {5 4 3 2 1 0} scale {1e-6 1e-6 1e-6 1e-3 1e-3 1.0} {
                foreach power {2 1 0} {
                    lappend values [expr {[dict get $table B$index$power] * $scale / $delay}]
                }
            }
            lappend quadratics $values
        }
        lappend each [list $rectangle $quadratics]
    }

    set out {}
    foreach tox [dict get $grid tox_steps] {
        set square [expr {$tox * $tox}]
        set regions {}
        foreach entry $each {
            lassign $entry rectangle quadratics
            set coefficients {}
            set lambdas {}
            foreach quadratic $quadratics {
                set values [lmap {b2 b1 b0} $quadratic {expr {$b2 * $square + $b1 * $tox + $b0}}]
                lset values 5 [expr {[lindex $values 5] - 1.0}]
                lappend coefficients {*}$values
                lassign $values a5 a4 a3
                lappend lambdas [expr {abs($a5 + $a4) + hypot($a5 - $a4, $a3)}]
            }
            lappend regions [concat $rectangle [list $coefficients $lambdas]]
        }
        lappend out $regions
    }
    return $out
}

# ----------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------

# Along a row of fixed p each term is (u n + v) n + w.  Every error in both
# searches is summed from these row coefficients in term order, so equal
# points give equal doubles and ties are decided the same way.
proc ::omrosense::search::row {coefficients p} {
    set out {}
    foreach {a5 a4 a3 a2 a1 a0} $coefficients {
        lappend out $a5 [expr {$a3 * $p + $a2}] [expr {($a4 * $p + $a1) * $p + $a0}]
    }
    return $out
}

# Scanners for a count of terms are generated once, so that the sum is one
# compiled expression.
proc ::omrosense::search::scanner {count} {
    set name ::omrosense::search::scan_$count
    if {[llength [info commands $name]]} {
        return $name
    }
    set names {}
    set sum {}
    set values {}
    set bounds {}
    for {set k 0} {$k < $count} {incr k} {
        lappend names u$k v$k w$k
        lappend sum "abs((\$u$k*\$n+\$v$k)*\$n+\$w$k)"
    }
    set sum [join $sum +]

    # first least error of a row over nlow..nhigh
    proc $name {row nlow nhigh} [string map [list @NAMES@ $names @SUM@ $sum] {
        lassign $row @NAMES@
        set best Inf
        set at {}
        for {set n $nlow} {$n <= $nhigh} {incr n} {
            set error [expr {@SUM@}]
            if {$error < $best} {
                set best $error
                set at $n
            }
        }
        return [list $best $at]
    }]

    # error at the centre of a cell and its lower bound over the cell
    set coefficient_names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend coefficient_names a5_$k a4_$k a3_$k a2_$k a1_$k a0_$k
    }
    set body "lassign \$coefficients $coefficient_names\nlassign \$lambdas [lmap k [lsearch -all $names u*] {string cat l[expr {$k / 3}]}]\n"
    append body "lassign \$row $names\nset n \$nc\n"
    append body "set error \[expr {$sum}\]\nset bound 0.0\n"
    append body "set gn 0.0\nset gp 0.0\nset h5 0.0\nset h4 0.0\nset h3 0.0\n"
    for {set k 0} {$k < $count} {incr k} {
        append body [string map [list @K@ $k] {
            set q [expr {($u@K@*$n+$v@K@)*$n+$w@K@}]
            set dn [expr {2.0*$u@K@*$n + $v@K@}]
            set dp [expr {2.0*$a4_@K@*$pc + $a3_@K@*$n + $a1_@K@}]
            if {$q >= 0} {
                set gn [expr {$gn + $dn}]
                set gp [expr {$gp + $dp}]
                set h5 [expr {$h5 + $a5_@K@}]
                set h4 [expr {$h4 + $a4_@K@}]
                set h3 [expr {$h3 + $a3_@K@}]
            } else {
                set gn [expr {$gn - $dn}]
                set gp [expr {$gp - $dp}]
                set h5 [expr {$h5 - $a5_@K@}]
                set h4 [expr {$h4 - $a4_@K@}]
                set h3 [expr {$h3 - $a3_@K@}]
            }
            set term [expr {abs($q) - hypot($dn, $dp) * $h - 0.5 * $l@K@ * $h * $h}]
            if {$term > 0} {
                set bound [expr {$bound + $term}]
            }
        }]
    }

    # The terms signed as at the centre sum to a quadratic that lies below
    # the error everywhere and equals it at the centre.  Its gradient
    # cancels along the valley, where the bound term by term is weak.
    append body {
        set signed [expr {$error - hypot($gn, $gp) * $h
            - 0.5 * (abs($h5 + $h4) + hypot($h5 - $h4, $h3)) * $h * $h}]
        if {$signed > $bound} {
            set bound $signed
        }
    }
    append body "return \[list \$error \$bound\]"
    proc ::omrosense::search::cell_$count {coefficients lambdas row nc pc h} $body
    return $name
}

# Error of one point, the sum of |T_model / T - 1| over the terms.
proc ::omrosense::search::point_error {coefficients n p} {
    set scan [scanner [expr {[llength $coefficients] / 6}]]
    return [lindex [$scan [row $coefficients $p] $n $n] 0]
}

# True when error a at key a comes before error b at key b: less error
# first, then the order Tox, dVtn, dVtp, each ascending.
proc ::omrosense::search::before {a b} {
    lassign $a error_a tox_a n_a p_a
    lassign $b error_b tox_b n_b p_b
    if {$error_a != $error_b} {
        return [expr {$error_a < $error_b}]
    }
    if {$tox_a != $tox_b} {
        return [expr {$tox_a < $tox_b}]
    }
    if {$n_a != $n_b} {
        return [expr {$n_a < $n_b}]
    }
    return [expr {$p_a < $p_b}]
}

# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

# Every point of a rectangle, row by row.  Returns the best of best and the
# rectangle as {error tox_index n p}.
proc ::omrosense::search::scan_rectangle {best scan coefficients index nlow nhigh plow phigh} {
    for {set p $plow} {$p <= $phigh} {incr p} {
        lassign [$scan [row $coefficients $p] $nlow $nhigh] error n
        if {[before [list $error $index $n $p] $best]} {
            set best [list $error $index $n $p]
        }
    }
    return $best
}

# The exhaustive 1 mV scan, kept as the second method.
proc ::omrosense::search::exhaustive {model fit delays {grid ""}} {
    if {$grid eq ""} {
        set grid [grid]
    }
    set terms [terms $model $delays]
    set scan [scanner [llength $terms]]
    set best {Inf -1 0 0}
    set index 0
    foreach regions [prepare $model $fit $terms $grid] {
        foreach region $regions {
            lassign $region - nlow nhigh plow phigh coefficients
            set best [scan_rectangle $best $scan $coefficients $index $nlow $nhigh $plow $phigh]
        }
        incr index
    }
    return [result $best $terms $grid [dict create points_evaluated [count $fit $grid]]]
}

proc ::omrosense::search::count {fit grid} {
    set total 0
    foreach rectangle [rectangles $fit [dict get $grid span_mv]] {
        lassign $rectangle - nlow nhigh plow phigh
        incr total [expr {($nhigh - $nlow + 1) * ($phigh - $plow + 1)}]
    }
    return [expr {$total * [llength [dict get $grid tox_steps]]}]
}

# The bounded search.  Cells are visited coarse to fine, a level at a time.
# The centre of every cell is evaluated, and a cell is split while its
# lower bound is at most the best error found so far.  A cell of at most
# leaf points a side is scanned whole.
proc ::omrosense::search::bounded {model fit delays {grid ""}} {
    variable leaf
    variable margin

    if {$grid eq ""} {
        set grid [grid]
    }
    set terms [terms $model $delays]
    set count [llength $terms]
    set scan [scanner $count]
    set bound_cell ::omrosense::search::cell_$count
    set prepared [prepare $model $fit $terms $grid]

    set cells {}
    set index 0
    foreach regions $prepared {
        set number 0
        foreach region $regions {
            lassign $region - nlow nhigh plow phigh
            lappend cells [list $index $number $nlow $nhigh $plow $phigh]
            incr number
        }
        incr index
    }

    set best {Inf -1 0 0}
    set bounded 0
    set scanned 0
    while {[llength $cells]} {
        set kept {}
        foreach cell $cells {
            lassign $cell index number nlow nhigh plow phigh
            lassign [lindex $prepared $index $number] - - - - - coefficients lambdas
            if {$nhigh - $nlow < $leaf && $phigh - $plow < $leaf} {
                set best [scan_rectangle $best $scan $coefficients $index $nlow $nhigh $plow $phigh]
                incr scanned [expr {($nhigh - $nlow + 1) * ($phigh - $plow + 1)}]
                continue
            }
            set nc [expr {($nlow + $nhigh) >> 1}]
            set pc [expr {($plow + $phigh) >> 1}]
            set h [expr {hypot(max($nc - $nlow, $nhigh - $nc), max($pc - $plow, $phigh - $pc))}]
            lassign [$bound_cell $coefficients $lambdas [row $coefficients $pc] $nc $pc $h] error bound
            incr bounded
            if {[before [list $error $index $nc $pc] $best]} {
                set best [list $error $index $nc $pc]
            }
            lappend kept [list [expr {$bound - $margin}] $cell]
        }

        set cells {}
        set limit [lindex $best 0]
        foreach entry $kept {
            lassign $entry bound cell
            if {$bound > $limit} {
                continue
            }
            lassign $cell index number nlow nhigh plow phigh
            set nmid [expr {($nlow + $nhigh) >> 1}]
            set pmid [expr {($plow + $phigh) >> 1}]
            foreach {n0 n1} [list $nlow $nmid [expr {$nmid + 1}] $nhigh] {
                if {$n0 > $n1} continue
                foreach {p0 p1} [list $plow $pmid [expr {$pmid + 1}] $phigh] {
                    if {$p0 > $p1} continue
                    lappend cells [list $index $number $n0 $n1 $p0 $p1]
                }
            }
        }
    }
    return [result $best $terms $grid [dict create cells_bounded $bounded points_evaluated [expr {$bounded + $scanned}]]]
}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

# Flags of a decoded point: extrapolated beyond the fit grid, out of range
# on the edge of the search.
proc ::omrosense::search::flags {dvtn_mv dvtp_mv tox} {
    variable span_mv
    variable fitted_mv
    variable tox_steps
    variable tox_fitted
    lassign $tox_fitted low high
    set out {}
    if {abs($dvtn_mv) > $fitted_mv || abs($dvtp_mv) > $fitted_mv
            || $tox < $low - 1e-9 || $tox > $high + 1e-9} {
        lappend out extrapolated
    }
    if {abs($dvtn_mv) >= $span_mv || abs($dvtp_mv) >= $span_mv
            || abs($tox - [lindex $tox_steps 0]) < 1e-9 || abs($tox - [lindex $tox_steps end]) < 1e-9} {
        lappend out out_of_range
    }
    return $out
}

proc ::omrosense::search::result {best terms grid counts} {
    lassign $best error index n p
    if {$index < 0 || !($error < Inf)} {
        error "the search found no point"
    }
    set tox [lindex [dict get $grid tox_steps] $index]
    return [dict merge [dict create \
        dvtn_mv      $n \
        dvtp_mv      $p \
        tox          $tox \
        error        $error \
        residual_pct [expr {$error * 100.0}] \
        supplies     [lsort -integer -unique [lmap term $terms {lindex $term 0}]] \
        flags        [flags $n $p $tox]] $counts]
}

# ----------------------------------------------------------------------------
# Dies of a measurement file
# ----------------------------------------------------------------------------

# The decoded point is the least of the search span.  Every extrapolated
# result is searched again over the wider grid, and when a point past the
# span has less error the die is out of range, though its printed point
# lies inside.  A residual above the limit both inside and at the wider
# search's point marks input that the model cannot explain, such as a
# wrong stage count or unit.  A die that the wider search fits is a
# process excursion, out of range but not of poor fit.
proc ::omrosense::search::decode {model delays {fit split} {method bounded}} {
    if {$method ni {bounded exhaustive}} {
        error "unknown search method '$method': expected bounded or exhaustive"
    }
    set result [$method $model $fit $delays]
    set flags [dict get $result flags]
    if {"extrapolated" in $flags} {
        set wider [$method $model $fit $delays [grid outer]]
        if {"out_of_range" ni $flags && [dict get $wider error] < [dict get $result error]} {
            dict lappend result flags out_of_range
        }
        dict set result beyond [dict create dvtn_mv [dict get $wider dvtn_mv] \
            dvtp_mv [dict get $wider dvtp_mv] tox [dict get $wider tox] error [dict get $wider error]]
    }
    set residual [dict get $result residual_pct]
    if {[dict exists $result beyond]} {
        set residual [expr {min($residual, [dict get $result beyond error] * 100.0)}]
    }
    dict lappend result flags {*}[quality_flags $residual [dict get $result supplies] $fit]
    return $result
}

proc ::omrosense::search::residual_limit {fit} {
    variable residual_limit_pct
    if {![dict exists $residual_limit_pct $fit]} {
        error "no residual limit for fit '$fit'"
    }
    return [dict get $residual_limit_pct $fit]
}

# A residual equal to the limit passes.
proc ::omrosense::search::quality_flags {residual_pct supplies fit} {
    set limit [residual_limit $fit]
    set residual [::omrosense::measure::number $residual_pct "residual"]
    if {$residual < 0} {
        error "residual '$residual_pct' % is negative"
    }
    if {[llength $supplies] == 0} {
        error "no supplies decoded"
    }
    set out {}
    if {$residual > $limit} {
        lappend out poor_fit
    }
    if {[llength $supplies] == 1} {
        lappend out one_supply
    }
    return $out
}

# Dies of a measurement file as {die delays} in file order, at the chosen
# supplies.  The whole file is checked before any die is decoded, and a die
# that lacks a chosen supply is reported at its first line.
proc ::omrosense::search::load_file {model path supplies {ignored ""}} {
    if {$ignored ne ""} {
        upvar 1 $ignored names
    }
    set rows [::omrosense::measure::read $path [dict get $model header supplies_mv] names]

    set problems {}
    set out {}
    dict for {die bySupply} $rows {
        set lines {}
        dict for {supply byRing} $bySupply {
            dict for {ring row} $byRing {
                lappend lines [dict get $row line]
            }
        }
        set line [::tcl::mathfunc::min {*}$lines]
        set lacking [lmap supply $supplies {
            expr {[dict exists $bySupply $supply] ? [continue] : $supply}
        }]
        if {[llength $lacking]} {
            lappend problems [list $line "die $die has no rings at\
                [join $lacking { or }] mV, named by --supplies"]
            continue
        }

        set delays [dict create]
        dict for {supply byRing} $bySupply {
            if {[llength $supplies] && $supply ni $supplies} {
                continue
            }
            dict for {ring row} $byRing {
                dict set delays $supply $ring [::omrosense::measure::stage_delay_ps \
                    [dict get $row stages] [dict get $row frequency_hz]]
            }
        }
        lappend out [list $die $delays]
    }
    if {[llength $problems]} {
        ::omrosense::measure::refuse $path $problems
    }
    return $out
}

# ----------------------------------------------------------------------------
# Decode output
# ----------------------------------------------------------------------------

proc ::omrosense::search::columns {} {
    return {die dvtn_mv dvtp_mv tox residual_pct supplies_mv flags}
}

proc ::omrosense::search::line {die result} {
    set flags [dict get $result flags]
    return [csv::join [list $die [dict get $result dvtn_mv] [dict get $result dvtp_mv] \
        [dict get $result tox] [format %.4f [dict get $result residual_pct]] \
        [join [dict get $result supplies] " "] [expr {[llength $flags] ? [join $flags " "] : "none"}]]]
}

# Lines of decode output back into dicts, for the benches that run the
# user's command.  Every field is checked.
proc ::omrosense::search::parse {text} {
    set lines [lmap line [split $text \n] {expr {[string trim $line] eq "" ? [continue] : $line}}]
    if {[llength $lines] == 0 || [csv::split [lindex $lines 0]] ne [columns]} {
        error "decode output does not start with the header '[join [columns] ,]'"
    }
    set out {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != [llength [columns]]} {
            error "decode output line '$line' does not hold [llength [columns]] fields"
        }
        lassign $fields die dvtn dvtp tox residual supplies flags
        if {![string is integer -strict $dvtn] || ![string is integer -strict $dvtp]
                || ![regexp {^[01]\.[0-9]{2}$} $tox] || ![string is double -strict $residual]} {
            error "decode output line '$line' is not a decoded point"
        }
        set flags [expr {$flags eq "none" ? {} : $flags}]
        foreach flag $flags {
            if {$flag ni $::omrosense::search::flag_names} {
                error "decode output line '$line' has an unknown flag '$flag'"
            }
        }
        lappend out [dict create die $die dvtn_mv $dvtn dvtp_mv $dvtp tox $tox \
            residual_pct $residual supplies $supplies flags $flags]
    }
    return $out
}

proc ::omrosense::search::progress {done total} {
    if {$done % 25 == 0} {
        puts stderr "decode: $done of $total dies"
    }
}
