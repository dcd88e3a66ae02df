# ----------------------------------------------------------------------------
# fit.test        Weighted surface fit, Tox quadratic and regions
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::shifts {-200 -150 -100 -50 0 50 100 150 200}
set ::toxes  {0.95 1.00 1.05}

# Known surface in ps, shifts in V:
# T = 400 x^2 + 300 y^2 - 200 x y + 250 x + 150 y + 100
set ::known {A5 400.0 A4 300.0 A3 -200.0 A2 250.0 A1 150.0 A0 100.0}

# Known Tox dependence, Ai = Bi2 Tox^2 + Bi1 Tox + Bi0.  A0 is 210 ps at
# Tox 1.00, so T stays above 100 ps over the grid.
set ::known_tox {
    B52  300.0  B51 -500.0  B50  600.0
    B42  200.0  B41 -100.0  B40  250.0
    B32 -150.0  B31  250.0  B30 -180.0
    B22  800.0  B21 -900.0  B20  450.0
    B12 -400.0  B11 1200.0  B10 -500.0
    B02  120.0  B01   60.0  B00   30.0
}

proc delay {coefficients dvtn_mv dvtp_mv} {
    set x [expr {$dvtn_mv / 1000.0}]
    set y [expr {$dvtp_mv / 1000.0}]
    dict with coefficients {}
    return [expr {$A5 * $x * $x + $A4 * $y * $y + $A3 * $x * $y + $A2 * $x + $A1 * $y + $A0}]
}

# Samples {dvtn dvtp T} of the 9 x 9 grid
proc grid_samples {coefficients} {
    set samples {}
    foreach dvtn $::shifts {
        foreach dvtp $::shifts {
            lappend samples [list $dvtn $dvtp [delay $coefficients $dvtn $dvtp]]
        }
    }
    return $samples
}

proc at_tox {table tox} {
    set coefficients {}
    foreach index {5 4 3 2 1 0} {
        dict set coefficients A$index [expr {[dict get $table B${index}2] * $tox * $tox
            + [dict get $table B${index}1] * $tox + [dict get $table B${index}0]}]
    }
    return $coefficients
}

# Samples {dvtn dvtp tox T} of the 243-point grid
proc tox_samples {table} {
    set samples {}
    foreach tox $::toxes {
        foreach sample [grid_samples [at_tox $table $tox]] {
            lassign $sample dvtn dvtp value
            lappend samples [list $dvtn $dvtp $tox $value]
        }
    }
    return $samples
}

# Names whose fitted value is off the expected one by more than tolerance
proc misses {fitted expected tolerance} {
    set out {}
    dict for {name value} $expected {
        if {abs([dict get $fitted $name] / $value - 1.0) > $tolerance} {
            lappend out $name
        }
    }
    return $out
}

# Share of a 5 ps outlier at one grid point that the fit follows.  The
# surface is T = 250 + slope (x + y) ps, so the opposite corners are
# alike but for T.
proc pull {slope dvtn_mv dvtp_mv} {
    set samples {}
    foreach dvtn $::shifts {
        foreach dvtp $::shifts {
            set value [expr {250.0 + $slope * ($dvtn + $dvtp) / 1000.0}]
            if {$dvtn == $dvtn_mv && $dvtp == $dvtp_mv} {
                set value [expr {$value + 5.0}]
            }
            lappend samples [list $dvtn $dvtp $value]
        }
    }
    set fitted [::omrosense::fit::surface $samples]
    set clean [expr {250.0 + $slope * ($dvtn_mv + $dvtp_mv) / 1000.0}]
    return [expr {([::omrosense::fit::surface_value $fitted $dvtn_mv $dvtp_mv] - $clean) / 5.0}]
}

# ----------------------------------------------------------------------------
# Surface
# ----------------------------------------------------------------------------

test fit-surface-1 {the 81 grid points give back a known quadratic} -body {
    misses [::omrosense::fit::surface [grid_samples $::known]] $::known 1e-9
} -result {}

# Hand value at (100, -50) mV: 4 + 0.75 + 1 + 25 - 7.5 + 100 = 123.25 ps
test fit-surface-2 {surface value against a hand evaluation} -body {
    format %.10f [::omrosense::fit::surface_value $::known 100 -50]
} -result 123.2500000000

test fit-surface-3 {sample order does not change the fit} -body {
    set forward [::omrosense::fit::surface [grid_samples $::known]]
    set reverse [::omrosense::fit::surface [lreverse [grid_samples $::known]]]
    misses $reverse $forward 1e-12
} -result {}

# ----------------------------------------------------------------------------
# Weighting by 1/T
# ----------------------------------------------------------------------------

# The two corners are mirror images in the basis, so an unweighted fit
# would follow both outliers alike.  Note that the relative residual at
# the small-T corner stays the larger, because the same 5 ps is a larger
# share of a short delay, so the test compares the share followed.
test fit-weight-1 {an outlier at small T pulls the fit more, small T at the low corner} -body {
    set small [pull 500.0 -200 -200]
    set large [pull 500.0 200 200]
    expr {$small > 2.0 * $large}
} -result 1

test fit-weight-2 {an outlier at small T pulls the fit more, small T at the high corner} -body {
    set large [pull -500.0 -200 -200]
    set small [pull -500.0 200 200]
    expr {$small > 2.0 * $large}
} -result 1

# ----------------------------------------------------------------------------
# Tox quadratic
# ----------------------------------------------------------------------------

# Values 86, 100 and 116 at Tox 0.95, 1.00 and 1.05.  Worked out from the
# differences: B2 = (116 - 2 x 100 + 86) / (2 x 0.05^2) = 400, the slope
# at 1.00 is (116 - 86) / 0.1 = 300 = 2 B2 + B1, so B1 = -500, and
# B0 = 100 - 400 + 500 = 200.
test fit-tox-1 {quadratic through the three grid levels} -body {
    lassign [::omrosense::fit::tox_quadratic {0.95 1.00 1.05} {86 100 116}] b2 b1 b0
    misses [dict create B2 $b2 B1 $b1 B0 $b0] {B2 400.0 B1 -500.0 B0 200.0} 1e-9
} -result {}

# 50 t^2 + 10 t + 5 gives 89 at 1.2, 54.5 at 0.9 and 65 at 1.0
test fit-tox-2 {uneven levels in any order keep their values} -body {
    lassign [::omrosense::fit::tox_quadratic {1.2 0.9 1.0} {89 54.5 65}] b2 b1 b0
    misses [dict create B2 $b2 B1 $b1 B0 $b0] {B2 50.0 B1 10.0 B0 5.0} 1e-9
} -result {}

test fit-tox-3 {a repeated level is refused} -body {
    ::omrosense::fit::tox_quadratic {0.95 1.0 1.00} {86 100 116}
} -returnCodes error -result {Tox levels '0.95 1.0 1.00' are not distinct}

test fit-tox-4 {two levels are refused} -body {
    ::omrosense::fit::tox_quadratic {0.95 1.05} {86 116}
} -returnCodes error -result {a Tox quadratic needs three levels and three values}

# ----------------------------------------------------------------------------
# Regions
# ----------------------------------------------------------------------------

test fit-region-1 {dVtn either side of -75 mV} -body {
    lmap shift {-76 -75.001 -75 -74.999 -74} {::omrosense::fit::region $shift 0}
} -result {nlow_pmid nlow_pmid nmid_pmid nmid_pmid nmid_pmid}

test fit-region-2 {dVtn either side of +75 mV} -body {
    lmap shift {74 74.999 75 75.001 76} {::omrosense::fit::region $shift 0}
} -result {nmid_pmid nmid_pmid nmid_pmid nhigh_pmid nhigh_pmid}

test fit-region-3 {dVtp either side of -75 mV} -body {
    lmap shift {-76 -75.001 -75 -74.999 -74} {::omrosense::fit::region 0 $shift}
} -result {nmid_plow nmid_plow nmid_pmid nmid_pmid nmid_pmid}

test fit-region-4 {dVtp either side of +75 mV} -body {
    lmap shift {74 74.999 75 75.001 76} {::omrosense::fit::region 0 $shift}
} -result {nmid_pmid nmid_pmid nmid_pmid nmid_phigh nmid_phigh}

test fit-region-5 {last interval of each axis} -body {
    list [::omrosense::fit::region -199 0] [::omrosense::fit::region 199 0] \
        [::omrosense::fit::region 0 -199] [::omrosense::fit::region 0 199] \
        [::omrosense::fit::region -199 199] [::omrosense::fit::region 199 -199]
} -result {nlow_pmid nhigh_pmid nmid_plow nmid_phigh nlow_phigh nhigh_plow}

test fit-region-6 {a shift that is not a number is refused} -body {
    ::omrosense::fit::region 10 -7x
} -returnCodes error -result {shift '-7x' mV is not a number}

test fit-side-1 {low side fits -200 to -50 mV} -body {
    ::omrosense::fit::side_values low $::shifts
} -result {-200 -150 -100 -50}

test fit-side-2 {mid side fits -100 to 100 mV} -body {
    ::omrosense::fit::side_values mid $::shifts
} -result {-100 -50 0 50 100}

test fit-side-3 {high side fits 50 to 200 mV} -body {
    ::omrosense::fit::side_values high $::shifts
} -result {50 100 150 200}

# ----------------------------------------------------------------------------
# Tables of one ring and supply
# ----------------------------------------------------------------------------

test fit-tables-1 {whole fit has one region of 18 coefficients} -body {
    set tables [::omrosense::fit::tables [tox_samples $::known_tox] whole]
    list [dict keys $tables] [lsort [dict keys [dict get $tables all]]]
} -result [list all [lsort [dict keys $::known_tox]]]

test fit-tables-2 {split fit has nine regions of 18 coefficients} -body {
    set tables [::omrosense::fit::tables [tox_samples $::known_tox] split]
    list [dict keys $tables] [lsort -unique [dict values [dict map {region coefficients} $tables {
        lsort [dict keys $coefficients]
    }]]]
} -result [list {nlow_plow nlow_pmid nlow_phigh nmid_plow nmid_pmid nmid_phigh nhigh_plow nhigh_pmid nhigh_phigh} \
    [list [lsort [dict keys $::known_tox]]]]

# The Tox quadratic over 0.95 to 1.05 cancels about two digits, so the
# tolerance is looser than the surface's.
test fit-tables-3 {whole fit gives back a known Tox dependence} -body {
    set tables [::omrosense::fit::tables [tox_samples $::known_tox] whole]
    misses [dict get $tables all] $::known_tox 1e-8
} -result {}

test fit-tables-4 {every split region gives back a known Tox dependence} -body {
    set tables [::omrosense::fit::tables [tox_samples $::known_tox] split]
    dict map {region coefficients} $tables {
        misses $coefficients $::known_tox 1e-8
    }
} -result {nlow_plow {} nlow_pmid {} nlow_phigh {} nmid_plow {} nmid_pmid {} nmid_phigh {} nhigh_plow {} nhigh_pmid {} nhigh_phigh {}}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test fit-refuse-1 {five samples cannot fix six coefficients} -body {
    ::omrosense::fit::surface [lrange [grid_samples $::known] 0 4]
} -returnCodes error -result {5 samples cannot fix 6 coefficients}

test fit-refuse-2 {a sample that is not a number} -body {
    ::omrosense::fit::surface [lreplace [grid_samples $::known] 3 3 {-200 -50 12x}]
} -returnCodes error -result {sample '-200 -50 12x' is not three numbers}

test fit-refuse-3 {a zero delay} -body {
    ::omrosense::fit::surface [lreplace [grid_samples $::known] 3 3 {-200 -50 0}]
} -returnCodes error -result {sample '-200 -50 0' has a delay that is not positive}

test fit-refuse-4 {a negative delay} -body {
    ::omrosense::fit::surface [lreplace [grid_samples $::known] 3 3 {-200 -50 -1.5}]
} -returnCodes error -result {sample '-200 -50 -1.5' has a delay that is not positive}

test fit-refuse-5 {two Tox levels} -body {
    set samples [lsearch -all -inline -index 2 -not -exact [tox_samples $::known_tox] 1.05]
    ::omrosense::fit::tables $samples split
} -returnCodes error -result {the grid holds 2 Tox levels, not three}

# The corner (-200, -200) mV is dropped at Tox 1.00 only.
test fit-refuse-6 {a split region with a missing grid point} -body {
    set samples [tox_samples $::known_tox]
    set index [lsearch -exact $samples [lsearch -inline -glob $samples {-200 -200 1.00 *}]]
    ::omrosense::fit::tables [lreplace $samples $index $index] split
} -returnCodes error -result {region nlow_plow at Tox 1.00 holds 15 of 16 grid points}

test fit-refuse-7 {the whole fit with a missing grid point} -body {
    set samples [tox_samples $::known_tox]
    set index [lsearch -exact $samples [lsearch -inline -glob $samples {50 100 1.05 *}]]
    ::omrosense::fit::tables [lreplace $samples $index $index] whole
} -returnCodes error -result {region all at Tox 1.05 holds 80 of 81 grid points}

test fit-refuse-8 {an unknown kind of fit} -body {
    ::omrosense::fit::tables [tox_samples $::known_tox] halves
} -returnCodes error -result {unknown fit 'halves': expected whole or split}

test fit-refuse-9 {samples on one line cannot fix every term} -body {
    set samples {}
    foreach shift {-150 -100 -50 0 50 100 150} {
        lappend samples [list $shift $shift [delay $::known $shift $shift]]
    }
    ::omrosense::fit::surface $samples
} -returnCodes error -result {the samples do not fix all 6 terms}

test fit-refuse-10 {a shift of NaN has no side} -body {
    ::omrosense::fit::side NaN
} -returnCodes error -result {shift 'NaN' mV is not a number}

cleanupTests
