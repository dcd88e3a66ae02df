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
