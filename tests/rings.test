# ----------------------------------------------------------------------------
# rings.test        Rings bench arithmetic and time step rule
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

# ----------------------------------------------------------------------------
# Worst error
# ----------------------------------------------------------------------------

test rings-worst-1 {worst error, larger one last} -body {
    format %.4f [::omrosense::rings::worst_error_pct {100.05 100.0 99.0 100.0}]
} -result 1.0000

test rings-worst-2 {worst error, larger one first} -body {
    format %.4f [::omrosense::rings::worst_error_pct {99.0 100.0 100.05 100.0}]
} -result 1.0000

test rings-worst-3 {an error of 2x reads 100 %} -body {
    format %.1f [::omrosense::rings::worst_error_pct {200.0 100.0}]
} -result 100.0

test rings-worst-4 {a garbled value is refused} -body {
    ::omrosense::rings::worst_error_pct {98.x 100.0}
} -returnCodes error -result {cannot compare '98.x' with '100.0'}

test rings-worst-5 {nothing to compare is refused} -body {
    ::omrosense::rings::worst_error_pct {}
} -returnCodes error -result {no pairs to compare}

# ----------------------------------------------------------------------------
# Time step
# ----------------------------------------------------------------------------

# Hand value: 100 ps / 44 = 2.2727 ps, rounded down to 2.27 ps.
test rings-step-1 {main step from the pilot delay} -body {
    ::omrosense::rings::main_step_ps 100.0
} -result 2.27

test rings-step-2 {a step of exactly T/40 passes} -body {
    ::omrosense::rings::check_step 2.5 100.0
} -result {}

test rings-step-3 {a step just past T/40 fails} -body {
    ::omrosense::rings::check_step 2.501 100.0
} -returnCodes error -result {time step 2.501 ps exceeds T/40 of the measured 100.0 ps}

# The seeded pwide ring at (+174, -179 mV, Tox 1.004), 1080 mV, seed 7016
# read tphl 1428.396 ps and tplh -641.898 ps from one stage, while its
# period of 8924.44 ps gives 495.80 ps a stage.
test rings-step-5 {a seeded ring is held to its period, a plain ring to its direct delay} -body {
    set point [dict create ring pwide stages 9 supply_mv 1080]
    list [::omrosense::rings::step_reference [dict replace $point seed 7016] 8924.44 393.249] \
        [::omrosense::rings::step_reference $point 8924.44 393.249]
} -result {495.80222222222227 393.249}

test rings-step-6 {the seeded ring's step passes on its period, the plain one fails} -body {
    set point [dict create ring pwide stages 9 supply_mv 1080]
    list [catch {::omrosense::rings::check_step 10.8 \
            [::omrosense::rings::step_reference [dict replace $point seed 7016] 8924.44 393.249]}] \
        [catch {::omrosense::rings::check_step 10.8 \
            [::omrosense::rings::step_reference $point 8924.44 393.249]}]
} -result {0 1}

test rings-step-4 {a pilot delay that is not positive is refused} -body {
    ::omrosense::rings::main_step_ps 0
} -returnCodes error -result {expected stage delay '0' ps is not positive}

# ----------------------------------------------------------------------------
# Pilot period
# ----------------------------------------------------------------------------

# Rising crossings 2 to 5 in ns from three gaps
proc pilot {first second third} {
    set times [list 1.0]
    foreach gap [list $first $second $third] {
        lappend times [expr {[lindex $times end] + $gap}]
    }
    return [dict create rise2 [expr {[lindex $times 0] * 1e-9}] rise3 [expr {[lindex $times 1] * 1e-9}] \
        rise4 [expr {[lindex $times 2] * 1e-9}] rise5 [expr {[lindex $times 3] * 1e-9}]]
}

proc period_ns {result} {
    format %.4f [expr {[::omrosense::rings::pilot_period $result] * 1e9}]
}

test rings-pilot-1 {gaps within 5 % of the first: the first gap stands} -body {
    period_ns [pilot 1.0 1.0495 0.9505]
} -result 1.0000

test rings-pilot-2 {a gap just past 5 % above: the longest gap} -body {
    period_ns [pilot 1.0 1.0505 1.0]
} -result 1.0505

test rings-pilot-3 {a gap just past 5 % below: the longest gap} -body {
    period_ns [pilot 1.0 1.0 0.9495]
} -result 1.0000

# Recorded from the nwide pilot with the driver nMOS at L = 0.26 um, 1080 mV,
# (-64, +2 mV, Tox 0.965): every rising edge stalled at VDD/2 and crossed it
# twice, so the gaps alternate.
test rings-pilot-4 {an edge that crosses VDD/2 twice: the longest gap} -body {
    period_ns [dict create rise2 2.57582e-09 rise3 2.61311e-09 rise4 4.71799e-09 rise5 4.75517e-09]
} -result 2.1049

test rings-pilot-5 {the longest of unequal gaps, in both orders} -body {
    list [period_ns [pilot 0.5 1.2 1.1]] [period_ns [pilot 0.5 1.1 1.2]]
} -result {1.2000 1.2000}

test rings-pilot-6 {a pilot without its fifth crossing is refused} -body {
    ::omrosense::rings::pilot_period [dict remove [pilot 1 1 1] rise5]
} -returnCodes error -result {pilot result has no rise5}

test rings-pilot-7 {a crossing that is not a number is refused} -body {
    ::omrosense::rings::pilot_period [dict replace [pilot 1 1 1] rise4 failed]
} -returnCodes error -result {pilot rise4 'failed' is not a positive time}

test rings-pilot-8 {crossings out of order are refused} -body {
    ::omrosense::rings::pilot_period [dict create rise2 2e-9 rise3 1e-9 rise4 3e-9 rise5 4e-9]
} -returnCodes error -result {pilot crossings '2e-9 1e-9 3e-9 4e-9' do not rise in time}

test rings-pilot-9 {a pilot deck measures rising crossings 2 to 5 at VDD/2} -body {
    set point [dict create ring base supply_mv 1200 dvtn_mv 0 dvtp_mv 0 tox 1.00 stages 5]
    set deck [::omrosense::rings::deck $::shipped_root $point pilot 4.0 400000]
    regexp -all -inline -line {^\.meas tran rise\d when v\(n1\)=\S+ rise=\d$} $deck
} -result {{.meas tran rise2 when v(n1)=0.6000 rise=2} {.meas tran rise3 when v(n1)=0.6000 rise=3} {.meas tran rise4 when v(n1)=0.6000 rise=4} {.meas tran rise5 when v(n1)=0.6000 rise=5}}

# ----------------------------------------------------------------------------
# One real ring
# ----------------------------------------------------------------------------

# The sizing study measured 392.9 ps here, so a factor of 2 either way
# falls outside the range.
test rings-run-1 {base ring at nominal: period formula against the direct delay} -constraints ngspice -body {
    set point [dict create ring base supply_mv 1200 dvtn_mv 0 dvtp_mv 0 tox 1.00 stages 9]
    set result [lindex [::omrosense::rings::measure $::shipped_root [list $point]] 0]
    set formula [::omrosense::measure::stage_delay_ps 9 [dict get $result frequency_hz]]
    list [expr {abs($formula / [dict get $result direct_ps] - 1) < 1e-3}] \
        [expr {[dict get $result step_ps] * 40 <= [dict get $result direct_ps]}] \
        [expr {[dict get $result direct_ps] > 200 && [dict get $result direct_ps] < 800}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Committed runs at the silicon length
# ----------------------------------------------------------------------------

test rings-silicon-1 {nine points: each ring at nominal and both skewed corners, 35 stages, 1200 mV} -body {
    lmap point [::omrosense::rings::silicon_points 1200] {
        dict with point {}
        list $die $ring $dvtn_mv $dvtp_mv $tox $stages $supply_mv
    }
} -result {{silicon_nominal base 0 0 1.00 35 1200} {silicon_nominal pwide 0 0 1.00 35 1200} {silicon_nominal nwide 0 0 1.00 35 1200} {silicon_nfast_pslow base -200 200 1.00 35 1200} {silicon_nfast_pslow pwide -200 200 1.00 35 1200} {silicon_nfast_pslow nwide -200 200 1.00 35 1200} {silicon_nslow_pfast base 200 -200 1.00 35 1200} {silicon_nslow_pfast pwide 200 -200 1.00 35 1200} {silicon_nslow_pfast nwide 200 -200 1.00 35 1200}}

# Measured runs of the nine points: every frequency 1/(70 x 8.3333 ps), so
# a stage delay of 8.3333 ps like the stand-in simulator's 9-stage ring,
# but the sampled nwide ring at (-200, +200 mV) at 6.666e9 Hz, 0.01 % under
# the stand-in's 1e12 / 150 Hz.
proc silicon_measured {} {
    set out {}
    foreach point [::omrosense::rings::silicon_points 1200] {
        set frequency 1714285714
        if {[dict get $point die] eq "silicon_nfast_pslow" && [dict get $point ring] eq "nwide"} {
            set frequency 6666000000
        }
        lappend out [dict merge $point [dict create frequency_hz $frequency direct_ps 150.0 step_ps 3.21]]
    }
    return $out
}

set ::full_good [::omrosense::rings::full_text [silicon_measured] full-test]

proc full_file {text} {
    set path [file join [scratch_dir full] full_ring_runs.csv]
    write_file $path $text
    return $path
}

# Message of a refused table text, with its path shown as FILE
proc full_refusal {text} {
    set path [full_file $text]
    if {![catch {::omrosense::rings::read_full $path 1200} message]} {
        return accepted
    }
    return [string map [list $path FILE] $message]
}

# Good text with line N replaced by the given lines; none deletes it
proc full_edited {number args} {
    set lines [split $::full_good \n]
    set index [expr {$number - 1}]
    return [join [lreplace $lines $index $index {*}$args] \n]
}

proc full_line {number} {
    return [lindex [split $::full_good \n] [expr {$number - 1}]]
}

test rings-full-1 {head lines name the generator and run, then the columns} -body {
    lrange [split $::full_good \n] 1 5
} -result {{# full_ring_runs.csv        Ring runs at the silicon length} {# ----------------------------------------------------------------------------} {# Generated by bin/omrosense silicon from its own ngspice runs, run full-test;} {# do not edit.} die,supply_mv,ring,stages,frequency_hz,direct_ps,step_ps}

test rings-full-2 {the table reads back by die and ring} -body {
    set rows [::omrosense::rings::read_full [full_file $::full_good] 1200]
    list [dict size $rows] [dict get $rows silicon_nfast_pslow nwide] [full_line 7]
} -result {3 {frequency_hz 6666000000 direct_ps 150.0000 step_ps 3.21 line 12} silicon_nominal,1200,base,35,1714285714,150.0000,3.21}

test rings-full-3 {a step of more than two decimals is refused on writing} -body {
    set measured [silicon_measured]
    lset measured 4 [dict replace [lindex $measured 4] step_ps 3.215]
    ::omrosense::rings::full_text $measured full-test
} -returnCodes error -result {stored time step '3.215' ps is not a positive number of whole 0.01 ps}

test rings-full-4 {a table that is not there} -body {
    set path [file join [scratch_dir full] absent.csv]
    string map [list $path FILE] [catch {::omrosense::rings::read_full $path 1200} message]$message
} -result {1FILE: file not found}

test rings-full-5 {a short row} -body {
    full_refusal [full_edited 9 silicon_nominal,1200,nwide,35,1714285714,150.0000]
} -result {FILE line 9: 6 fields where 7 are expected}

test rings-full-6 {a wrong column line} -body {
    full_refusal [full_edited 6 die,supply_mv,ring,stages,frequency_hz,direct_ps]
} -result {FILE line 6: header 'die,supply_mv,ring,stages,frequency_hz,direct_ps' is not 'die,supply_mv,ring,stages,frequency_hz,direct_ps,step_ps'}

test rings-full-7 {a garbled frequency} -body {
    full_refusal [full_edited 7 silicon_nominal,1200,base,35,1.7e9x,150.0000,3.21]
} -result {FILE line 7: frequency_hz '1.7e9x' is not a positive number}

test rings-full-8 {every garbled line is named} -body {
    set lines [split $::full_good \n]
    lset lines 6 silicon_nominal,1080,base,35,1714285714,150.0000,3.21
    lset lines 7 silicon_nominal,1200,pwide,31,1714285714,150.0000,3.21
    lset lines 8 silicon_nominal,1200,nwide,35,1714285714,-150.0000,3.21
    lset lines 9 silicon_typical,1200,base,35,1714285714,150.0000,3.21
    lset lines 10 silicon_nfast_pslow,1200,pwide,35,1714285714,150.0000,3.215
    lset lines 12 silicon_nslow_pfast,1200,ndrive,35,1714285714,150.0000,3.21
    lset lines 13 silicon_nslow_pfast,1200,pwide,35,1714285714,150.0000,0.00
    full_refusal [join $lines \n]
} -result {FILE line 7: supply '1080' mV is not the nominal 1200 mV
FILE line 8: stage count '31' is not the silicon 35
FILE line 9: direct_ps '-150.0000' is not a positive number
FILE line 10: die 'silicon_typical' is not one of silicon_nfast_pslow, silicon_nominal, silicon_nslow_pfast
FILE line 11: step '3.215' ps is not a positive number of whole 0.01 ps
FILE line 13: unknown ring 'ndrive'
FILE line 14: step '0.00' ps is not a positive number of whole 0.01 ps}

test rings-full-9 {a doubled row names both lines} -body {
    full_refusal [full_edited 14 [full_line 8]]
} -result {FILE line 14: silicon_nominal, pwide ring is given twice, first on line 8}

test rings-full-10 {every missing row is named} -body {
    full_refusal [join [lreplace [split $::full_good \n] 8 8] \n]
} -result {FILE: no run of silicon_nominal nwide at 1200 mV}

test rings-full-11 {every missing row is named, several of them} -body {
    set lines [split $::full_good \n]
    full_refusal [join [lreplace [lreplace $lines 13 14] 6 6] \n]
} -result {FILE: no run of silicon_nominal base, silicon_nslow_pfast pwide, silicon_nslow_pfast nwide at 1200 mV}

test rings-full-12 {an empty table} -body {
    full_refusal ""
} -result {FILE line 1: file is empty}

# ----------------------------------------------------------------------------
# Sample of the silicon-length runs
# ----------------------------------------------------------------------------

# 100.02 / 100 is 0.02 % and 1.0001e9 / 1e9 is 0.01 %
test rings-sample-1 {worst of frequency and direct delay, in both orders} -body {
    list [::omrosense::rings::sample_gap {frequency_hz 1.0001e9 direct_ps 100.0} {frequency_hz 1e9 direct_ps 100.02}] \
        [::omrosense::rings::sample_gap {frequency_hz 1.0002e9 direct_ps 100.01} {frequency_hz 1e9 direct_ps 100.0}]
} -result {{0.019996001 direct_ps} {0.02 frequency_hz}}

test rings-sample-2 {a gap just past 0.01 % prints past it and fails the limit} -body {
    set gap [lindex [::omrosense::rings::sample_gap {frequency_hz 1.0001001e9 direct_ps 100.0} {frequency_hz 1e9 direct_ps 100.0}] 0]
    list [::omrosense::measure::gap_text $gap] [::omrosense::measure::within_sample_limit $gap]
} -result {0.010010 0}

test rings-sample-3 {a garbled committed value is refused} -body {
    ::omrosense::rings::sample_gap {frequency_hz 1e9 direct_ps 100.0} {frequency_hz 1e9 direct_ps 1OO.0}
} -returnCodes error -result {committed value '1OO.0' is not a number}

# ----------------------------------------------------------------------------
# Rings bench on the stand-in simulator
# ----------------------------------------------------------------------------

set ::fake [file join $::tests_dir cases fake_ngspice.tcl]
set ::real_ngspice $::omrosense::ngspice

proc fake_pool {} {
    set folder [scratch_dir pool]
    ::omrosense::pool::configure -dir [file join $folder runs] -jobs 2
    set ::omrosense::ngspice [list [info nameofexecutable] $::fake]
    set ::env(FAKE_NGSPICE_LOG) [file join $folder calls.txt]
    return $folder
}

proc restore_pool {} {
    set ::omrosense::ngspice $::real_ngspice
    ::omrosense::pool::configure -dir [file join $::project build runs] -jobs 2
    unset -nocomplain ::env(FAKE_NGSPICE_LOG)
}

# Title line and step in ps of every deck the pool ran, and the count of
# pilot decks among them
proc ran_decks {folder} {
    set mains {}
    set pilots 0
    foreach path [lsort [glob -nocomplain -directory [file join $folder runs] */deck.sp]] {
        set deck [read_file $path]
        if {[regexp -line {^\.meas tran rise2 } $deck]} {
            incr pilots
            continue
        }
        regexp -line {^\.tran (\S+) } $deck -> step
        lappend mains [list [lindex [split $deck \n] 0] [format %.2f [expr {$step * 1e12}]]]
    }
    return [list $mains $pilots]
}

proc figure {result name} {
    return [dict get [dict get $result figures] $name]
}

# The stand-in reads every ring at 150 ps a stage directly and 1e12 / 150 Hz:
# 8.3333 ps from F at 9 stages and 2.142857 ps at 35, so the fresh nwide row
# is 74.2857 % off its 9-stage ring, where the committed row at 6.666e9 Hz
# (2.143071 ps) would read 74.2831 %.  Its frequency is 0.010001 % off the
# committed one.  15 runs at 9 stages take a coarse and a fine pilot each.
test rings-bench-1 {one silicon-length run, at its stored step with no pilot, stands in for its row} -setup {
    set folder [fake_pool]
} -body {
    set result [::omrosense::rings::bench $::shipped_root [file join $folder bench] [full_file $::full_good]]
    lassign [ran_decks $folder] mains pilots
    set silicon [lmap main $mains {expr {[string match "* 35 stages,*" [lindex $main 0]] ? $main : [continue]}}]
    list [llength $mains] $pilots $silicon [figure $result full_length_error_pct] \
        [figure $result full_sample_error_pct] [dict get $result sample]
} -cleanup restore_pool -result {16 30 {{{* ring nwide, 35 stages, 1200 mV, dVtn -200 mV, dVtp 200 mV, Tox 1.00} 3.21}} 74.2857 0.010001 {0.010001 frequency_hz}}

test rings-bench-2 {the bench's measurement file holds the nine silicon-length rows} -setup {
    set folder [fake_pool]
} -body {
    set result [::omrosense::rings::bench $::shipped_root [file join $folder bench] [full_file $::full_good]]
    set rows [::omrosense::study::read_csv [dict get $result file] $::omrosense::measure::columns]
    lmap row $rows {
        expr {[dict get $row stages] == 35 ? "[dict get $row die] [dict get $row ring] [dict get $row frequency_hz]" : [continue]}
    }
} -cleanup restore_pool -result {{silicon_nominal base 1714285714} {silicon_nominal pwide 1714285714} {silicon_nominal nwide 1714285714} {silicon_nfast_pslow base 1714285714} {silicon_nfast_pslow pwide 1714285714} {silicon_nfast_pslow nwide 6666666667} {silicon_nslow_pfast base 1714285714} {silicon_nslow_pfast pwide 1714285714} {silicon_nslow_pfast nwide 1714285714}}

test rings-bench-3 {a committed table with a row missing stops the bench before any run} -setup {
    set folder [fake_pool]
} -body {
    set path [full_file [join [lreplace [split $::full_good \n] 11 11] \n]]
    list [catch {::omrosense::rings::bench $::shipped_root [file join $folder bench] $path} message] \
        [string map [list $path FILE] $message] [file exists [file join $folder calls.txt]]
} -cleanup restore_pool -result {1 {FILE: no run of silicon_nfast_pslow nwide at 1200 mV} 0}

# ----------------------------------------------------------------------------
# Step study and fine pilots
# ----------------------------------------------------------------------------

# A coarse pilot's stage delay of 5 steps of 16 ps (80 ps) keeps its run.
# Below that the fine step is a tenth of the delay, rounded down to 0.01 ps:
# floor(7.999 x 100) / 100 = 7.99 ps.
test rings-fine-1 {a pilot delay of exactly 5 coarse steps needs no fine pilot} -body {
    ::omrosense::rings::pilot_refinement 80.0
} -result {}

test rings-fine-2 {a pilot delay just under 5 coarse steps gets a fine pilot} -body {
    ::omrosense::rings::pilot_refinement 79.99
} -result 7.99

test rings-fine-3 {a pilot delay that is not positive is refused} -body {
    ::omrosense::rings::pilot_refinement 0
} -returnCodes error -result {pilot stage delay '0' ps is not positive}

test rings-fine-4 {a garbled pilot delay is refused} -body {
    ::omrosense::rings::pilot_refinement x
} -returnCodes error -result {pilot stage delay 'x' ps is not positive}

# 0.05 ps / 10 rounds down to a step of 0
test rings-fine-5 {a pilot delay too short for a 0.01 ps step is refused} -body {
    ::omrosense::rings::pilot_refinement 0.05
} -returnCodes error -result {pilot stage delay 0.05 ps is too short for a 0.01 ps step}

proc gap {pairs} {
    lassign [::omrosense::rings::worst_gap $pairs] gap label
    list [format %.4f $gap] $label
}

# 100.5 / 100 is 0.5 % off and 99 / 100 is 1 % off.
test rings-gap-1 {worst gap when it comes last} -body {
    gap {a 100.5 100.0 b 99.0 100.0}
} -result {1.0000 b}

test rings-gap-2 {worst gap when it comes first} -body {
    gap {b 99.0 100.0 a 100.5 100.0}
} -result {1.0000 b}

test rings-gap-3 {hand value: 100.02 against 100.0 is 0.02 %} -body {
    gap {x 100.02 100.0}
} -result {0.0200 x}

test rings-gap-4 {of equal gaps the first is kept} -body {
    list [gap {a 101.0 100.0 b 99.0 100.0}] [gap {b 99.0 100.0 a 101.0 100.0}]
} -result {{1.0000 a} {1.0000 b}}

test rings-gap-5 {a delay that is not positive is refused} -body {
    list [catch {::omrosense::rings::worst_gap {a 100.0 100.0 b 0 100.0}} message] $message \
        [catch {::omrosense::rings::worst_gap {a -99.0 100.0}} message] $message \
        [catch {::omrosense::rings::worst_gap {a 100.0 0.0}} message] $message
} -result {1 {b: '0' is not a positive delay} 1 {a: '-99.0' is not a positive delay} 1 {a: '0.0' is not a positive delay}}

test rings-gap-6 {a garbled delay is refused} -body {
    list [catch {::omrosense::rings::worst_gap {a 1OO.0 100.0}} message] $message \
        [catch {::omrosense::rings::worst_gap {a 100.0 nan}} message] $message \
        [catch {::omrosense::rings::worst_gap {a 100.0}} message] $message
} -result {1 {a: '1OO.0' is not a positive delay} 1 {a: 'nan' is not a positive delay} 1 {a: '' is not a positive delay}}

test rings-gap-7 {nothing to compare is refused} -body {
    ::omrosense::rings::worst_gap {}
} -returnCodes error -result {no pairs to compare}

test rings-steps-1 {a gap of exactly 0.02 % passes} -body {
    ::omrosense::rings::check_steps {0.02 {n200_p200_t1.05 pwide 1320 mV}} T
} -result {0.02 {n200_p200_t1.05 pwide 1320 mV}}

test rings-steps-2 {a gap just past 0.02 % fails} -body {
    ::omrosense::rings::check_steps {0.0201 {n200_p200_t1.05 pwide 1320 mV}} T
} -returnCodes error -result {T of n200_p200_t1.05 pwide 1320 mV is 0.0201 % off the reference, above 0.02 %}

test rings-steps-3 {the direct delay is named when it fails} -body {
    ::omrosense::rings::check_steps {0.5 {n-200_p-200_t0.95 base 1080 mV}} "the direct delay"
} -returnCodes error -result {the direct delay of n-200_p-200_t0.95 base 1080 mV is 0.5000 % off the reference, above 0.02 %}

# Deck lines of one kind for the base ring at nominal, 1200 mV
proc deck_lines {kind pattern} {
    set point [dict create ring base supply_mv 1200 dvtn_mv 0 dvtp_mv 0 tox 1.00 stages 9]
    set deck [::omrosense::rings::deck $::shipped_root $point $kind 0.25 100000]
    regexp -all -inline -line $pattern $deck
}

test rings-deck-1 {the reference deck runs at tight tolerances} -body {
    deck_lines reference {^\.options.*$}
} -result {{.options num_threads=1 autostop reltol=1e-6 vntol=1e-9 abstol=1e-15}}

test rings-deck-2 {the reference deck's window lies between rising crossings 4 and 5 of n1} -body {
    deck_lines reference {^\.meas tran (?:window\d|period) .*$}
} -result {{.meas tran window1 when v(n1)=0.6000 rise=4} {.meas tran window2 when v(n1)=0.6000 rise=5} {.meas tran period param='window2-window1'}}

test rings-deck-3 {the main deck tightens only reltol, to 1e-4} -body {
    deck_lines full {^\.options.*$}
} -result {{.options num_threads=1 autostop reltol=1e-4}}

test rings-deck-4 {the main deck's window lies between falling crossings 1 and 2 of n1} -body {
    deck_lines full {^\.meas tran .*$}
} -result {{.meas tran window1 when v(n1)=0.6000 fall=1} {.meas tran window2 when v(n1)=0.6000 fall=2} {.meas tran period param='window2-window1'} {.meas tran tphl trig v(n1) val=0.6000 rise=2 targ v(n2) val=0.6000 fall=2} {.meas tran tplh trig v(n1) val=0.6000 fall=1 targ v(n2) val=0.6000 rise=1}}

test rings-deck-5 {an unknown deck kind is refused} -body {
    deck_lines fine {^$}
} -returnCodes error -result {unknown ring deck kind 'fine'}

cleanupTests
