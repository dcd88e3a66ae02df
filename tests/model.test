# ----------------------------------------------------------------------------
# model.test        Ring-delay model file, reader and playback
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::scratch [scratch_dir model]

set ::header [dict create \
    generator        "bin/omrosense study" \
    input_digest     0badc0de \
    kit              $::omrosense::kit::name \
    silicon_stages   35 \
    simulated_stages 9 \
    wn_um            0.50 \
    wp_um            1.00 \
    l_um             0.13 \
    m                30 \
    k                20 \
    supplies_mv      {1080 1200 1320} \
    region_edges_mv  {-75 75} \
    fits             {whole split}]

# Made-up coefficients, every one distinct: 100.01 ps upward in steps of
# 0.01 in file order, negative for the odd-numbered names but the A0 group,
# so that T stays near A0 (about 300 ps) over the grid.
proc made_up_tables {} {
    set tables [dict create]
    set count 0
    foreach fit {whole split} {
        foreach ring $::omrosense::rings::names {
            foreach supply {1080 1200 1320} {
                foreach region [::omrosense::model::region_names $fit] {
                    set position 0
                    foreach name [::omrosense::model::names] {
                        incr count
                        set value [expr {(10000 + $count) / 100.0}]
                        if {$position % 2 == 1 && ![string match B0? $name]} {
                            set value [expr {-$value}]
                        }
                        dict set tables $fit $ring $supply $region $name $value
                        incr position
                    }
                }
            }
        }
    }
    return $tables
}

set ::tables [made_up_tables]
set ::good   [::omrosense::model::format_text $::header $::tables]
set ::model_path [::omrosense::model::write [file join $::scratch good.model] $::header $::tables]
set ::model  [::omrosense::model::read $::model_path]

# Message of a refused model text, with its path shown as FILE
proc refusal {name text} {
    set path [file join $::scratch $name.model]
    write_file $path $text
    if {![catch {::omrosense::model::read $path} message]} {
        return accepted
    }
    return [string map [list $path FILE] $message]
}

# Good text with one table block (title line to its end line) taken out
proc without_table {text title} {
    set first [string first "table $title\n" $text]
    set last [string first "end table\n" $text $first]
    return [string replace $text $first [expr {$last + [string length "end table\n"]}]]
}

# Coefficient line of a table, as written
proc coefficient_line {fit ring supply region name} {
    set value [dict get $::tables $fit $ring $supply $region $name]
    return [format "    %-4s %15s  %s" $name [format %.6e $value] [::omrosense::model::unit $name]]
}

# Equations 2 and 3 written out, for one named table
proc hand_delay {table dvtn_mv dvtp_mv tox} {
    set x [expr {$dvtn_mv / 1000.0}]
    set y [expr {$dvtp_mv / 1000.0}]
    foreach index {5 4 3 2 1 0} {
        set A$index [expr {[dict get $table B${index}2] * $tox * $tox
            + [dict get $table B${index}1] * $tox + [dict get $table B${index}0]}]
    }
    return [expr {$A5 * $x * $x + $A4 * $y * $y + $A3 * $x * $y + $A2 * $x + $A1 * $y + $A0}]
}

# Model delay and hand delay agree to 1e-12 of T
proc agrees {fit ring supply region dvtn_mv dvtp_mv tox} {
    set value [::omrosense::model::delay_ps $::model $fit $ring $supply $dvtn_mv $dvtp_mv $tox]
    set hand [hand_delay [dict get $::tables $fit $ring $supply $region] $dvtn_mv $dvtp_mv $tox]
    return [expr {abs($value / $hand - 1.0) < 1e-12}]
}

# Direct run at one process point whose model delay is off by a factor
proc run {die factor} {
    set point {ring base supply_mv 1200 dvtn_mv 20 dvtp_mv -30 tox 1.01}
    set value [::omrosense::model::delay_ps $::model split base 1200 20 -30 1.01]
    return [dict merge $point [dict create die $die direct_ps [expr {$value / $factor}]]]
}

# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

test model-write-1 {every made-up coefficient is distinct} -body {
    set values {}
    dict for {fit byRing} $::tables {
        dict for {ring bySupply} $byRing {
            dict for {supply byRegion} $bySupply {
                dict for {region coefficients} $byRegion {
                    lappend values {*}[dict values $coefficients]
                }
            }
        }
    }
    list [llength $values] [llength [lsort -unique -real $values]]
} -result {1620 1620}

test model-write-2 {write then read gives back every coefficient} -body {
    set mismatches {}
    set count 0
    foreach fit {whole split} {
        foreach ring $::omrosense::rings::names {
            foreach supply {1080 1200 1320} {
                foreach region [::omrosense::model::region_names $fit] {
                    dict for {name value} [dict get $::tables $fit $ring $supply $region] {
                        incr count
                        if {[dict get $::model tables $fit $ring $supply $region $name] != $value} {
                            lappend mismatches "$fit $ring $supply $region $name"
                        }
                    }
                }
            }
        }
    }
    list $count $mismatches [file exists $::model_path.tmp]
} -result {1620 {} 0}

test model-write-3 {write then read gives back the header} -body {
    dict map {key value} $::header {
        expr {[dict get $::model header $key] eq $value}
    }
} -result [dict map {key value} $::header {expr 1}]

test model-write-4 {the file holds 90 tables and no others} -body {
    list [dict size [dict get $::model tables whole base]] \
        [llength [regexp -all -inline -line {^table } $::good]] \
        [dict keys [dict get $::model tables split pwide 1320]]
} -result {3 90 {nlow_plow nlow_pmid nlow_phigh nmid_plow nmid_pmid nmid_phigh nhigh_plow nhigh_pmid nhigh_phigh}}

test model-write-5 {a table missing on writing is refused and no file is left} -body {
    set path [file join $::scratch short.model]
    set code [catch {::omrosense::model::write $path $::header \
        [dict remove $::tables split]} message]
    list $code $message [file exists $path] [file exists $path.tmp]
} -result {1 {no split table for base at 1080 mV, region nlow_plow} 0 0}

# ----------------------------------------------------------------------------
# Delay at off-grid points
# ----------------------------------------------------------------------------

test model-delay-1 {last interval of both axes, high side} -body {
    agrees split pwide 1200 nhigh_phigh 190 188 0.97
} -result 1

test model-delay-2 {last interval of both axes, low side} -body {
    agrees split nwide 1320 nlow_plow -190 -193 1.04
} -result 1

test model-delay-3 {dVtn either side of +75 mV} -body {
    list [agrees split base 1080 nmid_pmid 74 12 1.04] \
        [agrees split base 1080 nhigh_pmid 76 12 1.04]
} -result {1 1}

test model-delay-4 {dVtp either side of -75 mV} -body {
    list [agrees split pwide 1320 nmid_pmid -33 -74 0.97] \
        [agrees split pwide 1320 nmid_plow -33 -76 0.97]
} -result {1 1}

test model-delay-5 {an edge itself belongs to mid} -body {
    list [agrees split nwide 1080 nmid_pmid 75 -75 1.04] \
        [agrees split nwide 1080 nmid_pmid -75 75 0.97]
} -result {1 1}

test model-delay-6 {whole fit uses its single table} -body {
    agrees whole nwide 1200 all 190 -121 0.97
} -result 1

# ----------------------------------------------------------------------------
# Refused files
# ----------------------------------------------------------------------------

# Header keys are lines 10 to 22, so table k (from 0) begins on line
# 24 + 21 k and the good file ends on line 1914.
test model-read-1 {a garbled line} -body {
    refusal garbled [string map {"fits               whole split\n"
        "fits               whole split\nring count 3\n"} $::good]
} -result {FILE line 23: unknown line 'ring count 3'}

test model-read-2 {a truncated file, cut between lines of a table} -body {
    set start [string first "table split base 1080 nlow_plow\n" $::good]
    set cut [string first "    B21" $::good $start]
    refusal cut_table [string range $::good 0 [expr {$cut - 1}]]
} -result {FILE line 224: file ends inside table 'split base 1080 nlow_plow'}

test model-read-3 {a truncated file, cut within a coefficient line} -body {
    set start [string first "table split base 1080 nlow_plow\n" $::good]
    set cut [string first "e+02" $::good [string first "    B21" $::good $start]]
    refusal cut_line [string range $::good 0 [expr {$cut - 1}]]
} -result {FILE line 224: coefficient line 'B21     1.017300' is not name, value and unit}

test model-read-4 {a truncated file, cut before end model} -body {
    refusal cut_end [string range $::good 0 [expr {[string first "end model" $::good] - 1}]]
} -result {FILE line 1914: file ends before 'end model'}

test model-read-20 {an empty file is refused at its first line} -body {
    list [refusal empty ""] [refusal blank "\n  \n"]
} -result {{FILE line 1: file is empty} {FILE line 1: file is empty}}

test model-read-5 {a missing ring table} -body {
    refusal no_ring [without_table $::good "whole pwide 1200 all"]
} -result {FILE line 1894: no whole table for pwide at 1200 mV, region all}

test model-read-6 {a missing split region} -body {
    refusal no_region [without_table $::good "split nwide 1080 nhigh_phigh"]
} -result {FILE line 1894: no split table for nwide at 1080 mV, region nhigh_phigh}

test model-read-7 {a header with a supply missing} -body {
    refusal two_supplies [string map {"supplies_mv        1080 1200 1320"
        "supplies_mv        1080 1200"} $::good]
} -result {FILE line 20: supplies_mv: supplies '1080 1200' are not three distinct whole millivolt values}

test model-read-8 {a table at a supply the header lacks} -body {
    refusal other_supply [string map {"table whole pwide 1200 all" "table whole pwide 1250 all"} $::good]
} -result {FILE line 108: supply '1250' is not one of the header's}

test model-read-9 {a coefficient without its unit} -body {
    set line [coefficient_line whole base 1080 all B42]
    refusal no_unit [string map [list $line [string range $line 0 end-8]] $::good]
} -result {FILE line 28: coefficient line 'B42    -1.000400e+02' is not name, value and unit}

test model-read-10 {a coefficient with the wrong unit} -body {
    set line [coefficient_line whole base 1080 all B22]
    refusal wrong_unit [string map [list $line [string range $line 0 end-2]] $::good]
} -result {FILE line 34: B22 has unit 'ps', expected ps/V}

test model-read-11 {a coefficient given twice} -body {
    set line [coefficient_line whole base 1080 all B42]
    refusal twice [string map [list $line\n $line\n$line\n] $::good]
} -result {FILE line 29: B42 is given twice}

test model-read-12 {a value that is not a number} -body {
    set line [coefficient_line whole base 1080 all B32]
    refusal garbled_value [string map [list $line [string map {1.000700e+02 1.0O0700e+02} $line]] $::good]
} -result {FILE line 31: value '1.0O0700e+02' of B32 is not a number in fixed precision}

test model-read-13 {a header key missing} -body {
    refusal no_m [string map {"m                  30\n" ""} $::good]
} -result {FILE line 1914: header has no m}

test model-read-14 {text after end model} -body {
    refusal trailing "${::good}table whole base 1080 all\n"
} -result {FILE line 1915: text after 'end model'}

test model-read-15 {the good text itself is read} -body {
    refusal good $::good
} -result accepted

test model-read-16 {refusal carries the file and line in its error code} -body {
    set path [file join $::scratch coded.model]
    write_file $path [string map {"m                  30\n" ""} $::good]
    catch {::omrosense::model::read $path} message options
    string map [list $path FILE] [dict get $options -errorcode]
} -result {OMROSENSE MODEL FILE 1914}

# ----------------------------------------------------------------------------
# Playback error
# ----------------------------------------------------------------------------

test model-error-1 {5 % of 100 ps: 5.001 ps is past the limit} -body {
    set result [::omrosense::model::playback_error 105.001 100.0]
    list [dict get $result bound] [expr {[dict get $result score_pct] > 5.0}]
} -result {pct 1}

test model-error-2 {5 % of 100 ps: 4.999 ps is within the limit} -body {
    set result [::omrosense::model::playback_error 95.001 100.0]
    list [dict get $result bound] [expr {[dict get $result score_pct] < 5.0}]
} -result {pct 1}

# At 30 ps the 5 % bound is 1.5 ps, so the 2 ps bound applies.
# Hand values: 2.001 / 2 x 5 = 5.0025 and 1.999 / 2 x 5 = 4.9975.
test model-error-3 {2 ps bound: 2.001 ps is past the limit} -body {
    set result [::omrosense::model::playback_error 32.001 30.0]
    list [dict get $result bound] [format %.4f [dict get $result score_pct]]
} -result {ps 5.0025}

test model-error-4 {2 ps bound: 1.999 ps is within the limit} -body {
    set result [::omrosense::model::playback_error 28.001 30.0]
    list [dict get $result bound] [format %.4f [dict get $result score_pct]]
} -result {ps 4.9975}

test model-error-5 {a garbled model delay is refused} -body {
    ::omrosense::model::playback_error 1O5.0 100.0
} -returnCodes error -result {delay '1O5.0' ps is not a number}

test model-error-6 {a garbled direct delay is refused} -body {
    ::omrosense::model::playback_error 105.0 100.0ps
} -returnCodes error -result {delay '100.0ps' ps is not a number}

test model-error-7 {a direct delay that is not positive is refused} -body {
    ::omrosense::model::playback_error 105.0 0
} -returnCodes error -result {direct delay 0 ps is not positive}

# ----------------------------------------------------------------------------
# Playback
# ----------------------------------------------------------------------------

test model-playback-1 {worst run found when it comes last} -body {
    set result [::omrosense::model::playback $::model split [list [run d1 1.02] [run d2 1.03]]]
    list [dict get $result worst die] [format %.4f [dict get $result worst score_pct]]
} -result {d2 3.0000}

test model-playback-2 {worst run found when it comes first} -body {
    set result [::omrosense::model::playback $::model split [list [run d2 1.03] [run d1 1.02]]]
    list [dict get $result worst die] [format %.4f [dict get $result worst score_pct]]
} -result {d2 3.0000}

test model-playback-3 {the first of two equal scores is kept} -body {
    set forward [::omrosense::model::playback $::model split [list [run d1 1.02] [run d2 1.02]]]
    set reverse [::omrosense::model::playback $::model split [list [run d2 1.02] [run d1 1.02]]]
    list [dict get $forward worst die] [dict get $reverse worst die] \
        [dict get $forward each base 1200 die] [dict get $reverse each base 1200 die]
} -result {d1 d2 d1 d2}

test model-playback-4 {no runs are refused} -body {
    ::omrosense::model::playback $::model split {}
} -returnCodes error -result {no direct runs to play back}

test model-playback-5 {a run without its direct delay is refused} -body {
    ::omrosense::model::playback $::model split [list [run d1 1.02] [dict remove [run d2 1.03] direct_ps]]
} -returnCodes error -match glob -result {direct run '*' has no direct_ps}

# ----------------------------------------------------------------------------
# Committed model against a second simulation
# ----------------------------------------------------------------------------

# The rings bench ran the nominal rings with a pilot of their own, so its
# delays are a second simulation of the grid's nominal point at another
# time step.  Exchanged rings or supplies, or n for 2n, are off by 20 % or
# more.  The split fit is held to 0.2 % there, and the whole-range fit to
# 2 %, because its own residual at nominal reaches 0.9 %.
test model-committed-1 {committed model at nominal against the rings report} -body {
    set model [::omrosense::model::read [file join $::project model sg13g2_rings.model]]
    set report [open [file join $::project reports rings.md]]
    set text [read $report]
    close $report
    set misses {}
    set compared 0
    foreach fit $::omrosense::model::fits {
        foreach ring $::omrosense::rings::names index {0 1 2} {
            foreach supply {1080 1200 1320} {
                if {![regexp "\\| t${index}_${supply}mv_ps \\| (\\S+) \\|" $text -> reference]} {
                    lappend misses "no t${index}_${supply}mv_ps in the report"
                    continue
                }
                set value [::omrosense::model::delay_ps $model $fit $ring $supply 0 0 1.00]
                incr compared
                set tolerance [expr {$fit eq "split" ? 0.002 : 0.02}]
                if {abs($value - $reference) > $tolerance * $reference} {
                    lappend misses [format "%s %s %d: %.3f ps against %.3f ps" $fit $ring $supply $value $reference]
                }
            }
        }
    }
    list $compared $misses
} -result {18 {}}

cleanupTests
