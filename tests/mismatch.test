# ----------------------------------------------------------------------------
# mismatch.test        Mismatch decks, stage-delay pairing, statistics
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::nominal [dict create ring base supply_mv 1200 dvtn_mv 0 dvtp_mv 0 tox 1.00 stages 9]

# Sizes of the hand values and of the committed plain deck, which are not
# the deck defaults.
set ::sizes {wn 0.30 wp 0.60 l 0.13 m 10 k 4}

# Three-stage ring with a period of 60 ps and the window from 100 to 160 ps.
# Rising and falling input delays are 10/12, 9/11 and 8/10 ps, so the stage
# delays are 11, 10 and 9 ps.
set ::crossings {
    1 {rise {40 100 160 220} fall {69 129 189 249}}
    2 {rise {81 141 201 261} fall {50 110 170 230}}
    3 {rise {61 121 181 241} fall {90 150 210 270}}
}

# The deck without its provenance lines, which depend on the machine.
proc body {text} {
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^\* (simulator|spiceinit|osdi|model)\s} $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc use_pool {folder} {
    ::omrosense::pool::configure -dir [file join $folder runs]
}

proc restore_pool {} {
    ::omrosense::pool::configure -dir [file join $::project build runs]
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# Hand values: mean 2.5, sample deviation sqrt(5/3) = 1.29099, 51.640 %.
test mismatch-stats-1 {mean and relative sample deviation} -body {
    list [::omrosense::mismatch::mean {1 2 3 4}] \
        [format %.3f [::omrosense::mismatch::sigma_pct {4 1 3 2}]]
} -result {2.5 51.640}

test mismatch-stats-2 {least and greatest in both orders} -body {
    list [::omrosense::mismatch::least {2.5 1.5}] [::omrosense::mismatch::least {1.5 2.5}] \
        [::omrosense::mismatch::greatest {2.5 1.5}] [::omrosense::mismatch::greatest {1.5 2.5}]
} -result {1.5 1.5 2.5 2.5}

test mismatch-stats-3 {a garbled value is refused} -body {
    ::omrosense::mismatch::sigma_pct {1.0 1.x 2.0}
} -returnCodes error -result {standard deviation: '1.x' is not a number}

test mismatch-stats-4 {a single value has no deviation} -body {
    ::omrosense::mismatch::sigma_pct {1.0}
} -returnCodes error -result {standard deviation: 1 values, need at least 2}

test mismatch-stats-5 {an empty list has no mean} -body {
    ::omrosense::mismatch::mean {}
} -returnCodes error -result {mean: 0 values, need at least 1}

test mismatch-stats-6 {NaN and hexadecimal values are refused} -body {
    list [catch {::omrosense::mismatch::mean {1 NaN}}] [catch {::omrosense::mismatch::least {0x10 2}}]
} -result {1 1}

# Hand values: (102 - 98) / 20 mV / 100 ps = 0.2 %/mV, and
# sqrt((0.3 * 4)^2 + (0.16 * 10)^2) = sqrt(1.44 + 2.56) = 2.
test mismatch-hand-1 {sensitivity and combined sigma} -body {
    list [format %.4f [::omrosense::mismatch::sensitivity 98 102 100 10]] \
        [format %.4f [::omrosense::mismatch::hand_sigma_pct 0.3 4 0.16 10]]
} -result {0.2000 2.0000}

test mismatch-hand-2 {a garbled sensitivity input is refused} -body {
    ::omrosense::mismatch::hand_sigma_pct 0.3 4 {} 10
} -returnCodes error -result {hand estimate: '' is not a number}

test mismatch-hand-3 {a zero shift is refused} -body {
    ::omrosense::mismatch::sensitivity 98 102 100 0
} -returnCodes error -result {sensitivity: delay 100.0 ps and shift 0.0 mV must be positive}

# ----------------------------------------------------------------------------
# Kit mismatch parameters
# ----------------------------------------------------------------------------

# Hand values: 3.9 mV um / sqrt(0.30 * 0.13) = 19.75 mV and
# 2.2 mV um / sqrt(0.60 * 0.13) = 7.88 mV.
test mismatch-kit-1 {driver threshold sigmas of the base ring} -body {
    set sigmas [::omrosense::mismatch::kit_sigmas $::shipped_root base $::sizes]
    list [format %.2f [dict get $sigmas nmos]] [format %.2f [dict get $sigmas pmos]]
} -result {19.75 7.88}

test mismatch-kit-2 {the pwide ring's pMOS is m times wider} -body {
    set sigmas [::omrosense::mismatch::kit_sigmas $::shipped_root pwide $::sizes]
    format %.3f [dict get $sigmas pmos]
} -result 2.491

test mismatch-kit-3 {a garbled delvto_mm is refused} -body {
    set root [scratch_kit]
    set path [file join $root libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    edit_file $path {(sg13g2_lv_nmos_delvto_mm\s*=\s*)0\.0039} {\10.00x9}
    ::omrosense::mismatch::kit_sigmas $root base $::omrosense::rings::sizes
} -returnCodes error -match glob -result {*sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_delvto_mm = 0.00x9 is not a positive number}

test mismatch-kit-4 {a missing delvto_mm is refused} -body {
    set root [scratch_kit]
    set path [file join $root libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    edit_file $path {\.param sg13g2_lv_pmos_delvto_mm[^\n]*\n} {}
    ::omrosense::mismatch::kit_sigmas $root base $::omrosense::rings::sizes
} -returnCodes error -match glob -result {*sg13g2_moslv_mismatch.lib: no sg13g2_lv_pmos_delvto_mm}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

test mismatch-deck-1 {a seeded deck loads mos_tt_mismatch and sets the seed} -body {
    set text [::omrosense::rings::deck $::shipped_root [dict replace $::nominal seed 1000] full 2.23 14400.0]
    list [regexp -inline -line {^\.lib .*$} $text] [regexp -inline -line {^\.options .*$} $text] \
        [regexp -all -line {^\.param sg13g2_lv_[np]mos_\w+\s+=} $text]
} -result {{{.lib cornerMOSlv.lib mos_tt_mismatch}} {{.options num_threads=1 autostop seed=1000 reltol=1e-4}} 6}

test mismatch-deck-2 {a deck without a seed is the committed plain deck} -body {
    set text [::omrosense::rings::deck $::shipped_root $::nominal full 2.23 14400.0 $::sizes]
    expr {[body $text] eq [read_file [file join $::tests_dir cases ring_plain.sp]]}
} -result 1

test mismatch-deck-3 {the seed changes only the section and the options line} -body {
    set plain  [split [::omrosense::rings::deck $::shipped_root $::nominal full 2.23 14400.0] \n]
    set seeded [split [::omrosense::rings::deck $::shipped_root [dict replace $::nominal seed 7] full 2.23 14400.0] \n]
    set changed {}
    foreach a $plain b $seeded {
        if {$a ne $b} {
            lappend changed $b
        }
    }
    list [expr {[llength $plain] - [llength $seeded]}] $changed
} -result {0 {{.lib cornerMOSlv.lib mos_tt_mismatch} {.options num_threads=1 autostop seed=7 reltol=1e-4}}}

test mismatch-deck-4 {a seed that is not a positive integer is refused} -body {
    lmap seed {0 -3 12a 1.5} {
        catch {::omrosense::rings::deck $::shipped_root [dict replace $::nominal seed $seed] full 2.23 14400.0}
    }
} -result {1 1 1 1}

test mismatch-deck-5 {the stages kind measures four crossings each way at every node} -body {
    set text [::omrosense::rings::deck $::shipped_root $::nominal stages 2.23 14400.0]
    list [regexp -all -line {^\.meas tran n[0-9]+_(rise|fall)[1-4] when v\(n[0-9]+\)=0\.6000 (rise|fall)=[1-4]$} $text] \
        [regexp -all -line {^\.meas tran (tphl|tplh|period) } $text]
} -result {72 3}

# ----------------------------------------------------------------------------
# Stage-delay pairing
# ----------------------------------------------------------------------------

test mismatch-pair-1 {stage delays of a made-up ring} -body {
    set delays [::omrosense::mismatch::stage_delays $::crossings 3]
    list $delays [::omrosense::mismatch::mean $delays]
} -result {{11.0 10.0 9.0} 10.0}

# n2 falls once at 5 ps, ahead of n1's first rise, so its count runs one
# ahead: its window crossing is the third fall, not the second.
test mismatch-pair-2 {an output that crosses before the input's first crossing} -body {
    set crossings [dict replace $::crossings 2 {rise {81 141 201 261} fall {5 50 110 170}}]
    ::omrosense::mismatch::stage_delays $crossings 3
} -result {11.0 10.0 9.0}

test mismatch-pair-3 {crossings that end inside the window are refused} -body {
    set crossings [dict replace $::crossings 3 {rise {61 121} fall {90 150 210 270}}]
    ::omrosense::mismatch::stage_delays $crossings 3
} -returnCodes error -result {n3 rise crossings end at 121.0 ps, inside the window 100.0 to 160.0 ps}

test mismatch-pair-4 {two crossings inside the window are refused} -body {
    set crossings [dict replace $::crossings 3 {rise {61 121 130 181} fall {90 150 210 270}}]
    ::omrosense::mismatch::stage_delays $crossings 3
} -returnCodes error -result {n3 rise has 2 crossings inside the window 100.0 to 160.0 ps, expected one}

test mismatch-pair-5 {an output that never answers is refused} -body {
    set crossings [dict replace $::crossings 2 {rise {81 141 201 261} fall {50 90}}]
    ::omrosense::mismatch::stage_delays $crossings 3
} -returnCodes error -result {n2 has no fall crossing after the n1 rise at 100.0 ps}

test mismatch-pair-6 {a missing node is refused} -body {
    ::omrosense::mismatch::stage_delays [dict remove $::crossings 3] 3
} -returnCodes error -result {n3 has no rise crossings}

test mismatch-pair-7 {a garbled crossing time is refused} -body {
    set crossings [dict replace $::crossings 2 {rise {81 141 2o1 261} fall {50 110 170 230}}]
    ::omrosense::mismatch::stage_delays $crossings 3
} -returnCodes error -result {n2 rise crossings: '2o1' is not a number}

test mismatch-pair-8 {crossings out of time order are refused} -body {
    set crossings [dict replace $::crossings 1 {rise {40 160 100 220} fall {69 129 189 249}}]
    ::omrosense::mismatch::stage_delays $crossings 3
} -returnCodes error -result {n1 rise crossings are not in time order: 40.0 160.0 100.0 220.0}

test mismatch-run-1 {too few samples or a bad first seed are refused before any run} -body {
    list [catch {::omrosense::mismatch::run $::shipped_root $::omrosense::rings::sizes 9 1 1000} message] $message \
        [catch {::omrosense::mismatch::run $::shipped_root $::omrosense::rings::sizes 9 2 0} message] $message
} -result {1 {sample count '1' is not an integer of at least 2} 1 {first seed '0' is not a positive integer}}

# The stand-in simulator of the pool tests answers every deck but the one
# with seed 1001, which it ends with status 3.
test mismatch-run-2 {one failed sample fails the whole run} -setup {
    set folder [scratch_dir failed]
    use_pool $folder
    set wrapper [file join $folder ngspice.tcl]
    write_file $wrapper [join [list \
        {set channel [open [lindex $argv end] r]} \
        {set deck [read $channel]} \
        {close $channel} \
        {if {[string match {*seed=1001*} $deck]} { exit 3 }} \
        [list source [file join $::tests_dir cases fake_ngspice.tcl]]] \n]
    set real $::omrosense::ngspice
    set ::omrosense::ngspice [list [info nameofexecutable] $wrapper]
} -body {
    ::omrosense::mismatch::run $::shipped_root $::omrosense::rings::sizes 3 2 1000
} -cleanup {
    set ::omrosense::ngspice $real
    restore_pool
} -returnCodes error -match glob -result {1 of 3 runs failed:*seed 1001: ngspice exited with status 3}

# ----------------------------------------------------------------------------
# Real runs
# ----------------------------------------------------------------------------

# Each run goes to its own pool folder, so the cache cannot answer the
# second run of a deck.
test mismatch-seed-1 {one seed repeats, another seed and no seed differ} -constraints ngspice -setup {
    set folder [scratch_dir seed]
} -body {
    set short [dict replace $::nominal stages 5]
    set periods {}
    foreach {name seed} {first 1000 again 1000 other 1001 none {}} {
        set point $short
        if {$seed ne ""} {
            dict set point seed $seed
        }
        use_pool [file join $folder $name]
        set deck [::omrosense::rings::deck $::shipped_root $point pilot 4.0 400000.0]
        set result [lindex [::omrosense::pool::run [list [dict create deck $deck label $name]]] 0]
        lappend periods [::omrosense::rings::pilot_period $result]
    }
    lassign $periods first again other none
    list [expr {$first == $again}] [expr {$first != $other}] [expr {$first != $none && $other != $none}]
} -cleanup {
    restore_pool
} -result {1 1 1}

# Two identical inverters held at their trip point amplify any difference
# between their devices.
test mismatch-instance-1 {every instance draws its own mismatch} -constraints ngspice -setup {
    set folder [scratch_dir instance]
    use_pool $folder
} -body {
    set outputs {}
    foreach {section option} {mos_tt_mismatch { seed=1000} mos_tt {}} {
        set lines [list "* two inverters at the trip point" \
            [::omrosense::deck::process_block $::shipped_root 0 0 1.00 $section] \
            ".options num_threads=1$option" ".temp 25" [::omrosense::rings::stage base] \
            "vdd vdd 0 1.2" "vin in 0 0.6" \
            "x1 in out1 vdd 0 stage_base" "x2 in out2 vdd 0 stage_base" \
            ".dc vin 0.5 0.7 0.1" \
            ".meas dc first find v(out1) at=0.6" ".meas dc second find v(out2) at=0.6" ".end"]
        set deck [::omrosense::deck::finish $::shipped_root [join $lines \n]]
        set result [lindex [::omrosense::pool::run [list [dict create deck $deck label $section]]] 0]
        lappend outputs [expr {abs([dict get $result first] - [dict get $result second]) > 0.01}]
    }
    set outputs
} -cleanup {
    restore_pool
} -result {1 0}

test mismatch-stages-1 {per-stage delays at nominal against the direct delay and 1/(2nF)} -constraints ngspice -body {
    set row [lindex [::omrosense::rings::measure $::shipped_root [list $::nominal] "" stages] 0]
    set delays [::omrosense::mismatch::stage_delays [dict get $row crossings] 9]
    set average [::omrosense::mismatch::mean $delays]
    set formula [::omrosense::measure::stage_delay_ps 9 [dict get $row frequency_hz]]
    list [llength $delays] \
        [expr {abs($average / [dict get $row direct_ps] - 1) < 1e-3}] \
        [expr {abs($average / $formula - 1) < 1e-3}] \
        [expr {([::omrosense::mismatch::greatest $delays] / [::omrosense::mismatch::least $delays] - 1) < 1e-3}]
} -result {9 1 1 1}

test mismatch-run-3 {a two-sample run of a three-stage ring} -constraints ngspice -body {
    set result [::omrosense::mismatch::run $::shipped_root $::omrosense::rings::sizes 3 2 1000]
    set ring [dict get $result ring_ps]
    set ratio [expr {[dict get $result ring_sigma_pct] * sqrt(3) / [dict get $result stage_sigma_pct]}]
    list [dict get $result samples] [dict get $result seeds] [llength $ring] \
        [llength [dict get $result stage_ps]] [expr {[lindex $ring 0] != [lindex $ring 1]}] \
        [expr {abs([dict get $result sigma_ratio] - $ratio) < 1e-9}] \
        [expr {[dict get $result sensitivity_n] > 0 && [dict get $result sensitivity_p] > 0}] \
        [expr {[dict get $result hand_sigma_pct] > 0}]
} -result {2 {1000 1001} 2 6 1 1 1 1}

cleanupTests
