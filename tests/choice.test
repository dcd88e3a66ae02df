# ----------------------------------------------------------------------------
# choice.test        Sizing choice: score, pick, failures, selection points
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

# A decode record of a die with the given true and decoded points.
proc record {die true decoded} {
    lassign $true tn tp tt
    lassign $decoded dn dp dt
    return [dict create kind selection die $die fit split supplies 1080,1200,1320 \
        true_dvtn_mv $tn true_dvtp_mv $tp true_tox $tt \
        dvtn_mv $dn dvtp_mv $dp tox $dt residual_pct 0.1 flags {}]
}

# ----------------------------------------------------------------------------
# Score of one die against a hand calculation
# ----------------------------------------------------------------------------

test choice-term-1 {largest term on ΔVtn: 12 mV of 20 is 0.6} -body {
    ::omrosense::choice::term {dvtn_mv -12 dvtp_mv 5 tox_pct 1.2}
} -result 0.6

test choice-term-2 {largest term on ΔVtp: 17 mV of 20 is 0.85} -body {
    ::omrosense::choice::term {dvtn_mv 4 dvtp_mv 17 tox_pct -0.9}
} -result 0.85

test choice-term-3 {largest term on Tox: 2.7 % of 3 is 0.9} -body {
    format %.6f [::omrosense::choice::term {dvtn_mv 2 dvtp_mv -3 tox_pct 2.7}]
} -result 0.900000

test choice-term-4 {a term just past each limit is above 1} -body {
    lmap errors {
        {dvtn_mv 20.1 dvtp_mv 0 tox_pct 0}
        {dvtn_mv 0 dvtp_mv -20.1 tox_pct 0}
        {dvtn_mv 0 dvtp_mv 0 tox_pct 3.01}
    } {expr {[::omrosense::choice::term $errors] > 1.0}}
} -result {1 1 1}

test choice-term-5 {errors at each limit give exactly 1} -body {
    ::omrosense::choice::term {dvtn_mv 20 dvtp_mv -20 tox_pct 3}
} -result 1.0

test choice-term-6 {a missing or garbled error is refused} -body {
    set messages {}
    foreach errors {
        {dvtn_mv 1 tox_pct 1}
        {dvtn_mv 1 dvtp_mv abc tox_pct 1}
        {dvtn_mv 1 dvtp_mv 1 tox_pct {}}
    } {
        catch {::omrosense::choice::term $errors} message
        lappend messages $message
    }
    set messages
} -result {{no dvtp_mv error to score} {dvtp_mv error 'abc' is not a number} {tox_pct error '' is not a number}}

# ----------------------------------------------------------------------------
# Score of a candidate over its dies
# ----------------------------------------------------------------------------

# die a: ΔVtn off 8 mV (0.4); die b: Tox off 1.5 % of 1.000 (0.5)
set ::die_a [record a {100 -50 1.000} {108 -49 1.005}]
set ::die_b [record b {-20 30 1.000} {-21 32 1.015}]

test choice-score-1 {the worst die is taken in either order} -body {
    set first [::omrosense::choice::score [list $::die_a $::die_b]]
    set second [::omrosense::choice::score [list $::die_b $::die_a]]
    list [format %.4f [dict get $first score]] [dict get $first die] \
        [format %.4f [dict get $second score]] [dict get $second die]
} -result {0.5000 b 0.5000 b}

test choice-score-2 {Tox error is relative to the true ratio} -body {
    # 0.97 decoded against 1.04 true is 6.73 % low, term 2.244
    set die [record c {0 0 1.040} {0 0 0.970}]
    format %.4f [dict get [::omrosense::choice::score [list $die]] score]
} -result 2.2436

test choice-score-3 {on equal terms the first die is kept} -body {
    set c [record c {0 0 1.000} {10 0 1.000}]
    set d [record d {0 0 1.000} {0 -10 1.000}]
    list [dict get [::omrosense::choice::score [list $c $d]] die] \
        [dict get [::omrosense::choice::score [list $d $c]] die]
} -result {c d}

test choice-score-4 {no dies, or a die without its decoded Tox, is refused} -body {
    set out {}
    lappend out [catch {::omrosense::choice::score {}} message] $message
    lappend out [catch {::omrosense::choice::score [list [dict remove $::die_a tox]]} message] $message
} -result {1 {no decoded dies to score} 1 {decode record of die 'a' has no tox}}

# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

test choice-pick-1 {the least score wins in either order} -body {
    list [::omrosense::choice::pick {first 0.8 second 0.6 third 0.9}] \
        [::omrosense::choice::pick {first 0.6 second 0.8 third 0.9}] \
        [::omrosense::choice::pick {first 0.9 second 0.8 third 0.6}]
} -result {second first third}

test choice-pick-2 {a tie goes to the candidate the screen ranked earlier} -body {
    list [::omrosense::choice::pick {first 0.7 second 0.7 third 0.9}] \
        [::omrosense::choice::pick {first 0.9 second 0.7 third 0.7}]
} -result {first second}

test choice-pick-3 {a missing or garbled score is refused} -body {
    set out {}
    lappend out [catch {::omrosense::choice::pick {}} message] $message
    lappend out [catch {::omrosense::choice::pick {first 0.7 second}} message] $message
    lappend out [catch {::omrosense::choice::pick {first 0.7 second x}} message] $message
} -result {1 {no candidate scores to choose from: ''} 1 {no candidate scores to choose from: 'first 0.7 second'} 1 {candidate second has no score}}

# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

# Stand-in for choice::candidate: a made-up score a name, and a failure
# for the name in ::failing.
proc stand_in_candidate {root name folder {progress stderr}} {
    lappend ::called $name
    if {$name eq $::failing} {
        error "ngspice run failed: timestep too small"
    }
    return [dict create score [dict get {wn0.50-m30-k20 0.7 wn0.50-m30-k8 0.5 wn0.50-m30-k4 0.6
        wn0.50-m10-k4 0.1 wn0.30-m30-k20 0.2} $name]]
}

# Stand-in for choice::silicon: the name it was given, or a failure when
# ::failing is silicon.
proc stand_in_silicon {root result args} {
    lappend ::called silicon:[dict get $result score]
    if {$::failing eq "silicon"} {
        error "1 of 301 runs failed"
    }
    return [dict create silicon 35]
}

proc with_stand_in {script} {
    foreach name {candidate silicon} {
        rename ::omrosense::choice::$name ::omrosense::choice::${name}_real
        interp alias {} ::omrosense::choice::$name {} stand_in_$name
    }
    try {
        uplevel 1 $script
    } finally {
        foreach name {candidate silicon} {
            rename ::omrosense::choice::$name {}
            rename ::omrosense::choice::${name}_real ::omrosense::choice::$name
        }
    }
}

test choice-study-1 {every candidate runs, and the least score of the kept ones is chosen} -body {
    set ::called {}
    set ::failing ""
    with_stand_in {
        set study [::omrosense::choice::study nokit [scratch_dir choose]]
    }
    list $::called [dict get $study choice]
} -result {{wn0.50-m30-k20 wn0.50-m30-k8 wn0.50-m30-k4 wn0.50-m10-k4 wn0.30-m30-k20 silicon:0.5} wn0.50-m30-k8}

test choice-study-2 {a candidate whose run fails fails the study, never drops out} -body {
    set ::called {}
    set ::failing wn0.50-m30-k8
    with_stand_in {
        set status [catch {::omrosense::choice::study nokit [scratch_dir choose]} message]
    }
    list $status $message $::called
} -result {1 {choose: candidate wn0.50-m30-k8 failed: ngspice run failed: timestep too small} {wn0.50-m30-k20 wn0.50-m30-k8}}

test choice-study-3 {a failed silicon step fails the study} -body {
    set ::called {}
    set ::failing silicon
    with_stand_in {
        set status [catch {::omrosense::choice::study nokit [scratch_dir choose]} message]
    }
    list $status $message
} -result {1 {choose: silicon stage count of wn0.50-m30-k8 failed: 1 of 301 runs failed}}

test choice-sizes-1 {kept and compared candidates are screen candidates, a made-up name is refused} -body {
    set out [lmap name [concat $::omrosense::choice::kept $::omrosense::choice::compared] {
        dict get [::omrosense::choice::sizes $name] k
    }]
    lappend out [catch {::omrosense::choice::sizes wn9.99-m1-k1} message] $message
} -result {20 8 4 4 20 1 {'wn9.99-m1-k1' is not a sizing candidate}}

test choice-sets-1 {supply sets: all, then each supply alone} -body {
    lmap set $::omrosense::choice::sets {
        ::omrosense::choice::supplies_of $set {1080 1200 1320}
    }
} -result {{} 1080 1200 1320}

test choice-sets-2 {an unknown supply set is refused} -body {
    catch {::omrosense::choice::supplies_of middle {1080 1200 1320}} message
    set message
} -result {unknown supply set 'middle'}

test choice-name-1 {a candidate's figure name keeps to letters, digits and underscores} -body {
    ::omrosense::choice::figure_name wn0.50-m30-k20
} -result wn050_m30_k20

# ----------------------------------------------------------------------------
# Selection points
# ----------------------------------------------------------------------------

set ::unseen [::omrosense::study::point_list $::omrosense::unseen::points]
set ::selection [::omrosense::points::generate 20261224 selection $::unseen]

test choice-points-1 {the same seed gives the same 40 selection points} -body {
    list [llength $::selection] \
        [expr {[::omrosense::points::generate 20261224 selection $::unseen] eq $::selection}]
} -result {40 1}

test choice-points-2 {eight in corner cells, none on a grid value} -body {
    set corners [lmap point [lrange $::selection 0 7] {::omrosense::points::corner_cell $point}]
    set on_grid 0
    foreach point $::selection {
        incr on_grid [::omrosense::points::on_grid [dict get $point dvtn_mv] \
            [dict get $point dvtp_mv] [dict get $point tox]]
    }
    list $corners $on_grid
} -result {{1 1 1 1 1 1 1 1} 0}

test choice-points-3 {no selection point is an unseen point} -body {
    set unseen [lmap point $::unseen {::omrosense::points::key $point}]
    set shared 0
    foreach point $::selection {
        incr shared [expr {[::omrosense::points::key $point] in $unseen}]
    }
    list [llength $unseen] $shared
} -result {40 0}

test choice-points-4 {an excluded point is drawn again} -body {
    # the seed's first point without exclusion is excluded, so the first
    # point with exclusion differs and the rest of the draw moves on
    set plain [::omrosense::points::generate 20261224 selection]
    set first [lindex $plain 0]
    set apart [::omrosense::points::generate 20261224 selection [list $first]]
    list [expr {[::omrosense::points::key [lindex $apart 0]] ne [::omrosense::points::key $first]}] \
        [::omrosense::points::corner_cell [lindex $apart 0]]
} -result {1 1}

test choice-points-5 {equal points are found whatever their spelling} -body {
    list [::omrosense::points::key {dvtn_mv -50.0 dvtp_mv 7 tox 1.0}] \
        [::omrosense::points::key {dvtn_mv -50 dvtp_mv 7.0 tox 1.000}]
} -result {-50,7,1.000000 -50,7,1.000000}

test choice-points-6 {the committed selection points match the command} -body {
    set output [exec [info nameofexecutable] [file join $::project bin omrosense] points 20261224 selection]
    expr {"$output\n" eq [read_file [file join $::tests_dir cases selection_points.csv]]}
} -result 1

test choice-points-7 {the committed selection file is the study's} -body {
    set a [::omrosense::study::read_points $::omrosense::choice::points]
    list [dict size $a] [expr {[file tail $::omrosense::choice::points] eq "selection_points.csv"}]
} -result {40 1}

# ----------------------------------------------------------------------------
# Figures and report
# ----------------------------------------------------------------------------

# A made-up candidate result with the fields the report reads.
proc made_up_result {name stages score die worst_split worst_whole playback} {
    set decoded [dict create]
    foreach fit {split whole} worst [list $worst_split $worst_whole] {
        foreach set {all low nominal high} factor {1 3 2 4} {
            set scaled [dict map {key value} $worst {expr {$value * $factor}}]
            dict set decoded $fit $set [dict create worst $scaled \
                score [dict create score [expr {$score * $factor}] die $die errors {}]]
        }
    }
    return [dict create name $name sizes [::omrosense::choice::sizes $name] stages $stages \
        tried [list 9 0.0947] supplies {1080 1200 1320} reference {0.0121 d 1200 base} \
        residual {grid_points 243 fit_whole_worst_pct 6.8700 fit_split_worst_pct 0.6900} \
        grid_runs 2187 selection_runs 360 \
        playback [dict create split [dict create score_pct $playback] whole [dict create score_pct 4.5]] \
        decoded $decoded score $score]
}

# A made-up silicon step: every Monte Carlo figure 1, the counts below.
proc made_up_silicon {} {
    set monte [dict create seeds {1000 1099}]
    foreach key {samples stages step_ps nominal_ps ring_mean_ps ring_sigma_pct stage_mean_ps
            stage_least_ps stage_greatest_ps stage_sigma_pct sigma_ratio effective_sigma_pct
            sensitivity_n sensitivity_p sigma_vtn_mv sigma_vtp_mv hand_sigma_pct hand_ratio
            mean_run_seconds decks wall_seconds supply_mv} {
        dict set monte $key 1
    }
    set matrix [lrepeat 9 {0.1 0.2 0.3}]
    return [dict create supplies {1080 1200 1320} monte_carlo $monte ring_sigma {1.1 1.0 0.9} \
        equivalent {vtn 8 vtp 9 tox 2} spread {vtn 7 vtp 10 tox 3} \
        stages_vtn 27 stages_vtp 37 stages_tox 45 silicon 37 \
        decoded_stages_vtn 23 decoded_stages_vtp 45 decoded_stages_tox 133 choice wn0.50-m30-k8 \
        candidates [dict create wn0.50-m30-k8 [dict create bases [dict create nominal [dict create matrix $matrix]]]]]
}

set ::made_up [dict create choice wn0.50-m30-k8 silicon [made_up_silicon] candidates [dict create \
    wn0.50-m30-k20 [made_up_result wn0.50-m30-k20 9 0.7 selection03 {dvtn_mv 6 dvtp_mv 14 tox_pct 1.2} {dvtn_mv 30 dvtp_mv 9 tox_pct 4} 0.5] \
    wn0.50-m30-k8  [made_up_result wn0.50-m30-k8 11 0.5 selection09 {dvtn_mv 10 dvtp_mv 4 tox_pct 1.5} {dvtn_mv 20 dvtp_mv 8 tox_pct 3} 0.4] \
    wn0.50-m30-k4  [made_up_result wn0.50-m30-k4 11 0.6 selection11 {dvtn_mv 12 dvtp_mv 5 tox_pct 1.8} {dvtn_mv 25 dvtp_mv 7 tox_pct 3.5} 0.3] \
    wn0.50-m10-k4  [made_up_result wn0.50-m10-k4 11 0.2 selection12 {dvtn_mv 2 dvtp_mv 3 tox_pct 0.5} {dvtn_mv 5 dvtp_mv 6 tox_pct 1.0} 0.2]]]

test choice-report-1 {figures name each candidate's score and worst errors} -body {
    set pairs [::omrosense::choice::figures $::made_up 9999 1234.4]
    list [dict get $pairs choice] [dict get $pairs choice_score] \
        [dict get $pairs wn050_m30_k20_score] [dict get $pairs wn050_m30_k20_vtp_worst_mv] \
        [dict get $pairs wn050_m30_k8_tox_worst_pct] [dict get $pairs wn050_m30_k4_simulated_stages] \
        [dict get $pairs wn050_m30_k4_score_die] [dict get $pairs study_seconds] \
        [dict get $pairs silicon_stages] [dict get $pairs decoded_sigma_tox_pct] \
        [llength [::omrosense::report::parse [join [lmap {n v} $pairs {set _ "$n = $v"}] \n]]]
} -result {wn0.50-m30-k8 0.5000 0.7000 14.0 1.500 11 selection11 1234 37 3.000 138}

test choice-report-2 {the candidate table marks the choice and keeps the fits apart} -body {
    set text [::omrosense::choice::sections $::made_up run-x]
    set rows [lmap line [split $text \n] {
        expr {[string match "| wn0.50-m*-k*| 0.50 |*" $line] ? $line : [continue]}
    }]
    list [llength $rows] [lindex $rows 3] [lindex $rows 1] [string match "*Run run-x.*" $text]
} -result {4 {| wn0.50-m10-k4 | 0.50 | 1.00 | 10 | 4 | 11 | 0.2000 | 4.5000 | 2.0 mV, 3.0 mV, 0.500 % | 5.0 mV, 6.0 mV, 1.000 % | 0.2000 | selection12 | not kept by the screen, compared only |} {| wn0.50-m30-k8 | 0.50 | 1.00 | 30 | 8 | 11 | 0.4000 | 4.5000 | 10.0 mV, 4.0 mV, 1.500 % | 20.0 mV, 8.0 mV, 3.000 % | 0.5000 | selection09 | yes |} 1}

test choice-report-3 {single supplies are reported in the order low, nominal, high} -body {
    set text [::omrosense::choice::sections $::made_up run-x]
    lmap line [split $text \n] {
        expr {[string match "| wn0.50-m30-k4 | * mV | *" $line] ? $line : [continue]}
    }
} -result {{| wn0.50-m30-k4 | 1080 mV | 36.0 mV, 15.0 mV, 5.400 % | 1.8000 |} {| wn0.50-m30-k4 | 1200 mV | 24.0 mV, 10.0 mV, 3.600 % | 1.2000 |} {| wn0.50-m30-k4 | 1320 mV | 48.0 mV, 20.0 mV, 7.200 % | 2.4000 |}}

test choice-report-4 {the sizing report gains the choice once, in place of an earlier one} -body {
    set screen "# omrosense sizing\n\n| figure | value |\n|---|---|\n| choice | a |\n"
    set once [::omrosense::choice::sizing_report $screen "## Candidates by decoded error\n\nfirst" run-1]
    set twice [::omrosense::choice::sizing_report $once "## Candidates by decoded error\n\nsecond" run-2]
    list [regexp -all {# Choice by decoded error} $twice] [string match "*run run-2*second\n" $twice] \
        [string match "*first*" $twice] [string match "# omrosense sizing\n*| choice | a |\n\n# Choice*" $twice]
} -result {1 1 0 1}

test choice-report-5 {a report that is not the sizing report is refused} -body {
    catch {::omrosense::choice::sizing_report "# omrosense grid\n" "x" run-1} message
    set message
} -result {the sizing report does not start with its title}

# ----------------------------------------------------------------------------
# Simulated stage count
# ----------------------------------------------------------------------------

test choice-stages-1 {the simulated n is sought from nine stages whatever the decks hold} -body {
    rename ::omrosense::sizing::short_ring ::omrosense::sizing::short_ring_real
    proc ::omrosense::sizing::short_ring {root sizes stages {long 31}} {
        return [dict get {9 0.141 11 0.0147 13 0.01} $stages]
    }
    set held $::omrosense::rings::simulated
    set ::omrosense::rings::simulated 11
    try {
        ::omrosense::sizing::simulated_stages nokit [::omrosense::choice::sizes wn0.50-m30-k8]
    } finally {
        set ::omrosense::rings::simulated $held
        rename ::omrosense::sizing::short_ring {}
        rename ::omrosense::sizing::short_ring_real ::omrosense::sizing::short_ring
    }
} -result {11 {9 0.141 11 0.0147}}

cleanupTests
