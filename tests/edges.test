# ----------------------------------------------------------------------------
# edges.test        Bounded search against the exhaustive scan, second half
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::scratch  [scratch_dir edges]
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

test search-fixed-5 {both searches agree on unseen29} -body {
    agreement $::model split [dict get $::dies unseen29]
} -result same

# Both dies lie within 2 mV of a region edge, where the split model steps.
test search-edge-1 {a model die at (-77, +74 mV) is found by both searches} -body {
    set delays [model_delays edge1 -77 74 1.00]
    set result [::omrosense::search::bounded $::model split $delays]
    list [dict get $result dvtn_mv] [dict get $result dvtp_mv] [dict get $result tox] \
        [agreement $::model split $delays]
} -result {-77 74 1.00 same}

test search-edge-2 {a model die at (+76, -73 mV) is found by both searches} -body {
    set delays [model_delays edge2 76 -73 1.00]
    set result [::omrosense::search::bounded $::model split $delays]
    list [dict get $result dvtn_mv] [dict get $result dvtp_mv] [dict get $result tox] \
        [agreement $::model split $delays]
} -result {76 -73 1.00 same}

cleanupTests
