# ----------------------------------------------------------------------------
# exhaustive.test        Bounded search against the exhaustive scan
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::scratch  [scratch_dir exhaustive]
set ::supplies {1080 1200 1320}
set ::model    [::omrosense::model::read [file join $::project model sg13g2_rings.model]]
set ::dies     [::omrosense::measure::stage_delays [file join $::tests_dir cases search_dies.csv] $::supplies]

# Stage delays of one model-built die, read back from its file
proc model_delays {die dvtn_mv dvtp_mv tox} {
    set path [write_dies $die [model_rows $die $dvtn_mv $dvtp_mv $tox]]
    return [dict get [::omrosense::measure::stage_delays $path $::supplies] $die]
}

# Point and error of both searches, "same" when they agree to the last bit
proc agreement {model fit delays} {
    set keys {dvtn_mv dvtp_mv tox error}
    set bounded [::omrosense::search::bounded $model $fit $delays]
    set exhaustive [::omrosense::search::exhaustive $model $fit $delays]
    set bounded [lmap key $keys {dict get $bounded $key}]
    set exhaustive [lmap key $keys {dict get $exhaustive $key}]
    if {$bounded eq $exhaustive} {
        return same
    }
    return [list bounded $bounded exhaustive $exhaustive]
}

# ----------------------------------------------------------------------------
# Bounded against exhaustive
# ----------------------------------------------------------------------------

test search-fixed-1 {both searches agree on n-150_p-50_t1.00} -body {
    agreement $::model split [dict get $::dies n-150_p-50_t1.00]
} -result same

test search-fixed-2 {both searches agree on n200_p-200_t1.05} -body {
    agreement $::model split [dict get $::dies n200_p-200_t1.05]
} -result same

test search-fixed-3 {both searches agree on unseen01} -body {
    agreement $::model split [dict get $::dies unseen01]
} -result same

test search-fixed-4 {both searches agree on unseen16} -body {
    agreement $::model split [dict get $::dies unseen16]
} -result same

cleanupTests
