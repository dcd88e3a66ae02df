# ----------------------------------------------------------------------------
# supply.tcl        Monte Carlo worst delay of the adder path and the
#                   least-supply search
# ----------------------------------------------------------------------------

namespace eval ::omrosense::supply {
    # Monte Carlo: sample i, from 0, draws with seed first_seed + i from
    # the kit's mos_tt_mismatch section.  The worst delay is the median
    # plus three sample standard deviations.
    variable samples    100
    variable first_seed 1000
    variable sigmas     3.0

    # Supply grid in whole millivolts
    variable low_mv  600
    variable high_mv 1500
    variable step_mv 50

    # Cells of a table: both shifts from -200 to +200 mV in 50 mV steps,
    # Tox from 0.90 to 1.10 in 0.01 steps.
    variable shift_low_mv  -200
    variable shift_high_mv 200
    variable shift_step_mv 50
    variable tox_low_pct   90
    variable tox_high_pct  110

    # Pilot: the rising launch only, ended by autostop at the last
    # crossing.  The path spans 470 times in delay over the plane and the
    # supplies, 0.5 ns to 472 ns in the project's probes, so a pilot sizes
    # each deck's windows.  Its bound is 20 us of simulated time.
    variable pilot_stop_ps 20e6
    variable pilot_step_ps 5000.0

    # Windows: twice the pilot's path delay plus the input ramp, rounded up
    # to two significant digits.  The maximum step is a fixed fraction of
    # the window, so that a run costs about the same at every supply; the
    # fraction was chosen by the step study (datasheet section 11.2).
    variable window_arrivals  2.0
    variable window_digits    2
    variable steps_per_window 440

    # Step study: each count of steps a window against a reference of
    # 4400 steps a window with tolerances 1000 times tighter than
    # ngspice's own, at the fastest and slowest corners of the plane at
    # both ends of the supply grid.  The chosen count must keep every path
    # delay within 0.1 % of the reference.
    variable study_counts      {220 440 880}
    variable reference_count   4400
    variable reference_options "reltol=1e-6 vntol=1e-9 abstol=1e-15"
    variable step_limit_pct    0.1
    variable study_points {
        fastest_600  {supply_mv 600  dvtn_mv -200 dvtp_mv -200 tox 0.90}
        slowest_600  {supply_mv 600  dvtn_mv 200  dvtp_mv 200  tox 1.10}
        fastest_1500 {supply_mv 1500 dvtn_mv -200 dvtp_mv -200 tox 0.90}
        slowest_1500 {supply_mv 1500 dvtn_mv 200  dvtp_mv 200  tox 1.10}
    }

    variable progress stderr
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

proc ::omrosense::supply::range {low high step} {
    set out {}
    for {set value $low} {$value <= $high} {incr value $step} {
        lappend out $value
    }
    return $out
}

proc ::omrosense::supply::supplies {} {
    variable low_mv
    variable high_mv
    variable step_mv
    return [range $low_mv $high_mv $step_mv]
}

proc ::omrosense::supply::shifts {} {
    variable shift_low_mv
    variable shift_high_mv
    variable shift_step_mv
    return [range $shift_low_mv $shift_high_mv $shift_step_mv]
}

# A table's Tox as text with two decimals, from a word such as 1.03.
proc ::omrosense::supply::tox_text {word} {
    variable tox_low_pct
    variable tox_high_pct
    if {![string is double -strict $word]} {
        error "Tox '$word' is not a number"
    }
    set pct [expr {round($word * 100.0)}]
    if {abs($word * 100.0 - $pct) > 1e-6} {
        error "Tox $word is not on the 0.01 grid of the tables"
    }
    if {$pct < $tox_low_pct || $pct > $tox_high_pct} {
        error "Tox $word is outside the tables' [format %.2f [expr {$tox_low_pct / 100.0}]] to [format %.2f [expr {$tox_high_pct / 100.0}]]"
    }
    return [format %.2f [expr {$pct / 100.0}]]
}

# Cells from a list such as -200:-200,0:0,+200:+200 (dVtn:dVtp in mV).
proc ::omrosense::supply::parse_cells {text} {
    set cells {}
    set grid [shifts]
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![regexp {^([+-]?)([0-9]+):([+-]?)([0-9]+)$} $word -> sign_n dvtn sign_p dvtp]} {
            error "cell '$word' is not DVTN:DVTP in whole millivolts, such as -200:+50"
        }
        set cell {}
        foreach sign [list $sign_n $sign_p] value [list $dvtn $dvtp] {
            set value [::omrosense::measure::whole_number $value]
            if {$value ne "" && $sign eq "-"} {
                set value [expr {-$value}]
            }
            if {$value eq "" || $value ni $grid} {
                error "cell '$word': shifts must be one of [join $grid {, }] mV"
            }
            lappend cell $value
        }
        if {$cell in $cells} {
            error "cell '$word' is given twice"
        }
        lappend cells $cell
    }
    if {[llength $cells] == 0} {
        error "no cell is given"
    }
    return $cells
}

proc ::omrosense::supply::cell_name {cell} {
    lassign $cell dvtn dvtp
    return [format "%+d, %+d mV" $dvtn $dvtp]
}

proc ::omrosense::supply::cell_tag {cell} {
    return [string map {- m + p} [format "%+d_%+d" {*}$cell]]
}

# ----------------------------------------------------------------------------
# Timing of a deck
# ----------------------------------------------------------------------------

# A positive value rounded up to the given count of significant digits.
proc ::omrosense::supply::round_up {value digits} {
    if {![string is double -strict $value] || $value <= 0} {
        error "cannot round '$value' up: not a positive number"
    }
    set unit [expr {10.0 ** (floor(log10($value)) - $digits + 1)}]
    return [expr {ceil($value / $unit - 1e-9) * $unit}]
}

proc ::omrosense::supply::pilot_timing {base} {
    variable pilot_stop_ps
    variable pilot_step_ps
    return [dict create pilot_stop_ps $pilot_stop_ps step_ps $pilot_step_ps \
        slew_ps [dict get $base slew_ps] slew_span [dict get $base slew_span]]
}

# Windows and step of a deck from its pilot's path delay in ps.
proc ::omrosense::supply::timing {base pilot_ps {count ""}} {
    variable window_arrivals
    variable window_digits
    variable steps_per_window
    if {$count eq ""} {
        set count $steps_per_window
    }
    if {![string is double -strict $pilot_ps] || $pilot_ps <= 0} {
        error "pilot path delay '$pilot_ps' ps is not positive"
    }
    set ramp [expr {[dict get $base slew_ps] / [dict get $base slew_span]}]
    set window [round_up [expr {$window_arrivals * $pilot_ps + $ramp}] $window_digits]
    return [dict create step_ps [expr {$window / $count}] window_ps $window \
        slew_ps [dict get $base slew_ps] slew_span [dict get $base slew_span]]
}

# ----------------------------------------------------------------------------
# Monte Carlo statistics
# ----------------------------------------------------------------------------

# Median, sample standard deviation and worst delay (median plus three
# sigma) of exactly one Monte Carlo set of delays.
proc ::omrosense::supply::statistics {values} {
    variable samples
    variable sigmas
    set count [llength $values]
    if {$count != $samples} {
        error "$count samples: a worst delay is taken from exactly $samples"
    }
    foreach value $values {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "sample delay '$value' is not a positive number"
        }
    }
    set median [::omrosense::sta::median $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count median $median mean $mean sigma $sigma \
        worst [expr {$median + $sigmas * $sigma}]]
}

# A Monte Carlo evaluation from one delays dict a sample, as
# ::omrosense::adder::delays returns them.  The launch with the greater
# worst delay gives the evaluation's median and worst.
proc ::omrosense::supply::evaluate {delays} {
    set result [dict create]
    foreach edge {rise fall} {
        set values {}
        foreach sample $delays {
            if {![dict exists $sample $edge path_ps]} {
                error "a sample lacks the $edge launch's path delay"
            }
            lappend values [dict get $sample $edge path_ps]
        }
        dict set result $edge [statistics $values]
    }
    set launch rise
    if {[dict get $result fall worst] > [dict get $result rise worst]} {
        set launch fall
    }
    dict set result launch $launch
    dict set result median [dict get $result $launch median]
    dict set result worst  [dict get $result $launch worst]
    dict set result sigma  [dict get $result $launch sigma]
    return $result
}

# The mismatch-free path delay of a run, the greater of both launches.
proc ::omrosense::supply::plain_delay {delays} {
    return [expr {max([dict get $delays rise path_ps], [dict get $delays fall path_ps])}]
}

# Monte Carlo median against the mismatch-free delay, percent, the greater
# offset of both launches.
proc ::omrosense::supply::median_offset_pct {evaluation plain} {
    set worst 0.0
    foreach edge {rise fall} {
        set reference [dict get $plain $edge path_ps]
        if {$reference <= 0} {
            error "mismatch-free $edge path delay $reference ps is not positive"
        }
        set offset [expr {abs([dict get $evaluation $edge median] - $reference) / $reference * 100.0}]
        set worst [expr {max($worst, $offset)}]
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Least-supply search
# ----------------------------------------------------------------------------

# The mismatch-free sweep of one cell: a delay at every supply of the grid,
# falling as the supply rises.
proc ::omrosense::supply::check_sweep {cell sweep} {
    set name [cell_name $cell]
    set last ""
    foreach supply [supplies] {
        if {![dict exists $sweep $supply]} {
            error "cell $name: the mismatch-free sweep lacks $supply mV"
        }
        set delay [dict get $sweep $supply]
        if {![string is double -strict $delay] || !($delay > 0) || $delay == Inf} {
            error "cell $name: mismatch-free delay '$delay' ps at $supply mV is not positive"
        }
        if {$last ne "" && $delay >= [lindex $last 1]} {
            error "cell $name: the mismatch-free delay does not fall as the supply rises: [format %.3f $delay] ps at $supply mV, [format %.3f [lindex $last 1]] ps at [lindex $last 0] mV"
        }
        set last [list $supply $delay]
    }
    dict for {supply delay} $sweep {
        if {$supply ni [supplies]} {
            error "cell $name: the mismatch-free sweep holds $supply mV, which is not on the grid"
        }
    }
    return $sweep
}

# One step of the search of a cell.  sweep holds the mismatch-free delay
# at every supply; evaluations hold the Monte Carlo evaluations run so
# far, by supply.  Returns {state run supply S} when a Monte Carlo run is
# needed next, or {state done ...} with the least supply (or "above") and
# the figures that decided it.  A delay meets the target when it is at
# most the target.
proc ::omrosense::supply::decide {cell sweep evaluations target} {
    variable low_mv
    variable high_mv
    variable step_mv
    check_sweep $cell $sweep
    set name [cell_name $cell]

    # least supply whose mismatch-free delay meets the target
    set first ""
    foreach supply [supplies] {
        if {[dict get $sweep $supply] <= $target} {
            set first $supply
            break
        }
    }
    if {$first eq ""} {
        return [dict create state done supply above first "" \
            below [dict create supply $high_mv kind plain delay [dict get $sweep $high_mv]]]
    }

    for {set supply $first} {$supply <= $high_mv} {incr supply $step_mv} {
        if {![dict exists $evaluations $supply]} {
            return [dict create state run supply $supply first $first]
        }
        set evaluation [dict get $evaluations $supply]
        if {[dict get $evaluation worst] > $target} {
            continue
        }
        if {$supply == $low_mv} {
            error "cell $name meets the target at $low_mv mV, the foot of the supply grid: worst delay [format %.3f [dict get $evaluation worst]] ps against [format %.3f $target] ps"
        }
        set below [expr {$supply - $step_mv}]
        if {$supply == $first} {
            set figure [dict create supply $below kind plain delay [dict get $sweep $below]]
        } else {
            set figure [dict merge [dict create supply $below kind monte_carlo] \
                [dict get $evaluations $below]]
        }
        return [dict create state done supply $supply first $first \
            median [dict get $evaluation median] worst [dict get $evaluation worst] \
            launch [dict get $evaluation launch] below $figure]
    }
    return [dict create state done supply above first $first \
        below [dict merge [dict create supply $high_mv kind monte_carlo] \
            [dict get $evaluations $high_mv]]]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc ::omrosense::supply::say {text} {
    variable progress
    puts $progress "omrosense supply: $text"
    flush $progress
}

proc ::omrosense::supply::point {cell tox supply {seed ""}} {
    lassign $cell dvtn dvtp
    set point [dict create supply_mv $supply dvtn_mv $dvtn dvtp_mv $dvtp tox $tox]
    if {$seed ne ""} {
        dict set point seed $seed
    }
    return $point
}

proc ::omrosense::supply::seeds {} {
    variable samples
    variable first_seed
    return [range $first_seed [expr {$first_seed + $samples - 1}] 1]
}

# A state shared by the rounds: the path design, the base timing, and
# every run's result by key (pilot, plain or a seed at a point).
proc ::omrosense::supply::setup {root folder} {
    set prepared [::omrosense::adder::prepare $root $folder]
    set design [dict get [::omrosense::adder::designs $prepared path] path]
    return [state_of $root $folder $design [dict get $prepared timing]]
}

proc ::omrosense::supply::state_of {root folder design base} {
    file mkdir $folder
    return [dict create root $root folder $folder design $design base $base \
        runs [dict create] seconds [dict create]]
}

proc ::omrosense::supply::point_key {point} {
    set seed ""
    dict with point {}
    return [list $supply_mv $dvtn_mv $dvtp_mv $tox $seed]
}

# Runs the jobs of one round: each a kind (pilot or deck) and a point.
# Deck timing comes from the pilot of the point without its seed, which
# an earlier round ran.
proc ::omrosense::supply::run_round {stateName requests} {
    upvar 1 $stateName state
    set design [dict get $state design]
    set root [dict get $state root]
    set jobs {}
    set keys {}
    set points {}
    foreach request $requests {
        lassign $request kind point
        set key [list $kind {*}[point_key $point]]
        if {[dict exists $state runs $key] || $key in $keys} {
            continue
        }
        lappend points $point
        if {$kind eq "pilot"} {
            set timing [pilot_timing [dict get $state base]]
        } else {
            set timing [timing [dict get $state base] [pilot_of $state $point]]
        }
        lappend keys $key
        lappend jobs [dict create root $root \
            label "[::omrosense::adder::label $design $point] [expr {$kind eq "pilot" ? "pilot" : "deck"}]" \
            deck [::omrosense::adder::deck $root $design $point $timing]]
    }
    if {[llength $jobs] == 0} {
        return
    }
    set runs [::omrosense::pool::run $jobs]
    foreach key $keys point $points run $runs {
        if {[lindex $key 0] eq "pilot"} {
            set failed [catch {::omrosense::adder::pilot_delay $design $run launch} value]
        } else {
            set failed [catch {::omrosense::adder::delays $design $run [dict get $point supply_mv] launch} value]
        }
        if {$failed} {
            error "[lindex $key 0] at [::omrosense::deck::point_text $point]: $value"
        }
        dict set state runs $key $value
        dict set state seconds $key [dict get $run seconds]
    }
}

proc ::omrosense::supply::pilot_of {state point} {
    set key [list pilot {*}[lrange [point_key $point] 0 3] ""]
    if {![dict exists $state runs $key]} {
        error "no pilot has run at [::omrosense::deck::point_text $point]"
    }
    return [dict get $state runs $key]
}

proc ::omrosense::supply::deck_result {state point} {
    return [dict get $state runs [list deck {*}[point_key $point]]]
}

# The Monte Carlo samples at a point, one deck request a seed.
proc ::omrosense::supply::monte_carlo_requests {point} {
    set requests {}
    foreach seed [seeds] {
        lappend requests [list deck [dict replace $point seed $seed]]
    }
    return $requests
}

proc ::omrosense::supply::evaluation_at {state point} {
    set delays {}
    foreach seed [seeds] {
        lappend delays [deck_result $state [dict replace $point seed $seed]]
    }
    return [evaluate $delays]
}

# ngspice seconds and count of a set of run keys
proc ::omrosense::supply::cost {state filter} {
    set seconds 0.0
    set count 0
    dict for {key value} [dict get $state seconds] {
        if {[{*}$filter $key]} {
            set seconds [expr {$seconds + $value}]
            incr count
        }
    }
    return [list $count $seconds]
}

proc ::omrosense::supply::of_cell {cell tox key} {
    lassign $key kind supply dvtn dvtp key_tox
    return [expr {[list $dvtn $dvtp] eq $cell && $key_tox eq $tox}]
}

# The target: the worst delay at nominal process and the kit's nominal
# supply, with its pilot, its mismatch-free run and 100 samples.
proc ::omrosense::supply::target_point {root} {
    return [::omrosense::adder::nominal_point $root]
}

proc ::omrosense::supply::target_requests {point} {
    return [concat [list [list deck $point]] [monte_carlo_requests $point]]
}

proc ::omrosense::supply::target_result {state point} {
    set plain [deck_result $state $point]
    set evaluation [evaluation_at $state $point]
    return [dict create point $point plain $plain evaluation $evaluation \
        worst [dict get $evaluation worst] \
        median_offset_pct [median_offset_pct $evaluation $plain]]
}

# The bench: the target alone.
proc ::omrosense::supply::target {root folder} {
    return [target_run [setup $root $folder]]
}

proc ::omrosense::supply::target_run {state} {
    set root [dict get $state root]
    set folder [dict get $state folder]
    set point [target_point $root]
    say "target at [::omrosense::deck::point_text $point]: pilot"
    run_round state [list [list pilot $point]]
    say "target: mismatch-free run and [llength [seeds]] samples"
    run_round state [target_requests $point]
    set target [target_result $state $point]
    write_samples [file join $folder target_samples.csv] $state [list $point]
    lassign [cost $state {apply {key {expr 1}}}] count seconds
    return [dict merge $target [dict create runs $count seconds $seconds]]
}

# The search on the cells of one Tox, in rounds: pilots of every supply,
# then the mismatch-free sweep with the target's Monte Carlo, then Monte
# Carlo one supply a cell a round until every cell is decided.
proc ::omrosense::supply::search {root folder tox cells} {
    return [search_run [setup $root $folder] $tox $cells]
}

proc ::omrosense::supply::search_run {state tox cells} {
    set tox [tox_text $tox]
    set root [dict get $state root]
    set folder [dict get $state folder]
    set target_point [target_point $root]

    set requests [list [list pilot $target_point]]
    foreach cell $cells {
        foreach supply [supplies] {
            lappend requests [list pilot [point $cell $tox $supply]]
        }
    }
    say "round 1: [llength $requests] pilots, [llength $cells] cells at Tox $tox and the target"
    run_round state $requests

    set requests [target_requests $target_point]
    foreach cell $cells {
        foreach supply [supplies] {
            lappend requests [list deck [point $cell $tox $supply]]
        }
    }
    say "round 2: the mismatch-free sweep of [llength $cells] cells and the target's [llength [seeds]] samples"
    run_round state $requests
    set target [target_result $state $target_point]
    say [format "target %.3f ps (median %.3f ps, sigma %.3f ps, %s launch)" [dict get $target worst] \
        [dict get $target evaluation median] [dict get $target evaluation sigma] \
        [dict get $target evaluation launch]]

    set sweeps [dict create]
    foreach cell $cells {
        set sweep [dict create]
        foreach supply [supplies] {
            dict set sweep $supply [plain_delay [deck_result $state [point $cell $tox $supply]]]
        }
        dict set sweeps $cell [check_sweep $cell $sweep]
    }

    set evaluations [dict create]
    set decisions [dict create]
    set round 2
    while 1 {
        set requests {}
        set pending {}
        foreach cell $cells {
            if {[dict exists $decisions $cell]} {
                continue
            }
            set known {}
            if {[dict exists $evaluations $cell]} {
                set known [dict get $evaluations $cell]
            }
            set step [decide $cell [dict get $sweeps $cell] $known [dict get $target worst]]
            if {[dict get $step state] eq "done"} {
                dict set decisions $cell $step
                say "cell [cell_name $cell]: [supply_text [dict get $step supply]]"
                continue
            }
            lappend pending "[cell_name $cell] at [dict get $step supply] mV"
            lappend requests {*}[monte_carlo_requests [point $cell $tox [dict get $step supply]]]
            dict set evaluations $cell [dict get $step supply] ""
        }
        if {[llength $requests] == 0} {
            break
        }
        incr round
        say "round $round: Monte Carlo of [join $pending {; }]"
        run_round state $requests
        dict for {cell known} $evaluations {
            dict for {supply evaluation} $known {
                if {$evaluation eq ""} {
                    dict set evaluations $cell $supply [evaluation_at $state [point $cell $tox $supply]]
                }
            }
        }
    }

    set results {}
    foreach cell $cells {
        lassign [cost $state [list ::omrosense::supply::of_cell $cell $tox]] count seconds
        set known {}
        if {[dict exists $evaluations $cell]} {
            set known [dict get $evaluations $cell]
        }
        lappend results [dict merge [dict get $decisions $cell] [dict create cell $cell \
            sweep [dict get $sweeps $cell] runs $count seconds $seconds evaluations $known]]
    }
    set points {}
    dict for {cell known} $evaluations {
        foreach supply [dict keys $known] {
            lappend points [point $cell $tox $supply]
        }
    }
    write_samples [file join $folder samples_tox_$tox.csv] $state $points
    return [dict create tox $tox target $target cells $results rounds $round]
}

proc ::omrosense::supply::supply_text {supply} {
    if {$supply eq "above"} {
        return "above 1.50 V"
    }
    return "$supply mV"
}

# Every Monte Carlo sample's path delays as CSV, one line a sample.
proc ::omrosense::supply::write_samples {path state points} {
    set lines [list "# generated by bin/omrosense supply, do not edit: Monte Carlo path delays, ps" \
        [join {supply_mv dvtn_mv dvtp_mv tox seed rise_ps fall_ps} ,]]
    foreach point $points {
        foreach seed [seeds] {
            set sample [dict replace $point seed $seed]
            set delays [deck_result $state $sample]
            lappend lines [join [list [dict get $point supply_mv] [dict get $point dvtn_mv] \
                [dict get $point dvtp_mv] [dict get $point tox] $seed \
                [format %.4f [dict get $delays rise path_ps]] \
                [format %.4f [dict get $delays fall path_ps]]] ,]
        }
    }
    return [::omrosense::measure::write_text $path "[join $lines \n]\n"]
}

# ----------------------------------------------------------------------------
# Figures and report
# ----------------------------------------------------------------------------

proc ::omrosense::supply::target_figures {target} {
    set evaluation [dict get $target evaluation]
    set figures [list \
        target_worst_ps [format %.3f [dict get $target worst]] \
        target_launch [dict get $evaluation launch] \
        median_offset_pct [format %.4f [dict get $target median_offset_pct]]]
    foreach edge {rise fall} {
        lappend figures \
            target_${edge}_plain_ps  [format %.3f [dict get $target plain $edge path_ps]] \
            target_${edge}_median_ps [format %.3f [dict get $evaluation $edge median]] \
            target_${edge}_sigma_ps  [format %.4f [dict get $evaluation $edge sigma]] \
            target_${edge}_worst_ps  [format %.3f [dict get $evaluation $edge worst]]
    }
    return $figures
}

proc ::omrosense::supply::bench_figures {result} {
    return [concat [target_figures $result] [list samples [llength [seeds]] \
        runs [dict get $result runs] ngspice_seconds [format %.1f [dict get $result seconds]]]]
}

proc ::omrosense::supply::search_figures {result seconds} {
    set figures [concat [list tox [dict get $result tox]] [target_figures [dict get $result target]]]
    set runs 0
    set ngspice 0.0
    foreach entry [dict get $result cells] {
        set tag cell_[cell_tag [dict get $entry cell]]
        lappend figures ${tag}_supply_mv [dict get $entry supply]
        if {[dict get $entry supply] ne "above"} {
            lappend figures ${tag}_median_ps [format %.3f [dict get $entry median]] \
                ${tag}_worst_ps [format %.3f [dict get $entry worst]]
        }
        lappend figures ${tag}_runs [dict get $entry runs] \
            ${tag}_seconds [format %.1f [dict get $entry seconds]]
        incr runs [dict get $entry runs]
        set ngspice [expr {$ngspice + [dict get $entry seconds]}]
    }
    lappend figures rounds [dict get $result rounds] cell_runs $runs \
        cell_ngspice_seconds [format %.1f $ngspice] wall_seconds [format %.1f $seconds]
    return $figures
}

proc ::omrosense::supply::search_sections {result} {
    set target [dict get $result target]
    set lines [list "## Cells" "" \
        [format "Target %.3f ps, the worst delay at %s. A delay meets it when it is at most the target. The step below is the supply under the least supply, with the figure that failed there: the Monte Carlo worst delay, or the mismatch-free delay where no Monte Carlo ran." \
            [dict get $target worst] [::omrosense::deck::point_text [dict get $target point]]] "" \
        "| dVtn mV | dVtp mV | least supply | launch | median ps | worst ps | step below | below, ps | runs | ngspice s |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach entry [dict get $result cells] {
        lassign [dict get $entry cell] dvtn dvtp
        set below [dict get $entry below]
        if {[dict get $below kind] eq "plain"} {
            set below_text [format "%.3f mismatch-free" [dict get $below delay]]
        } else {
            set below_text [format "%.3f worst" [dict get $below worst]]
        }
        if {[dict get $entry supply] eq "above"} {
            set figures [list "above 1.50 V" - - -]
        } else {
            set figures [list "[dict get $entry supply] mV" [dict get $entry launch] \
                [format %.3f [dict get $entry median]] [format %.3f [dict get $entry worst]]]
        }
        lappend lines [format "| %+d | %+d | %s | %s | %s | %s | %s mV | %s | %d | %.1f |" $dvtn $dvtp \
            {*}$figures [dict get $below supply] $below_text [dict get $entry runs] [dict get $entry seconds]]
    }
    lappend lines "" "## Mismatch-free sweeps" "" \
        "The greater launch's path delay of each cell at each supply, ps." ""
    set header "| supply mV |"
    set rule "|---|"
    foreach entry [dict get $result cells] {
        append header " [cell_name [dict get $entry cell]] |"
        append rule "---|"
    }
    lappend lines $header $rule
    foreach supply [supplies] {
        set line "| $supply |"
        foreach entry [dict get $result cells] {
            append line [format " %.3f |" [dict get $entry sweep $supply]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Step study
# ----------------------------------------------------------------------------

# Each count of steps a window against the reference at the four corner
# points.  Returns one row a point and count.
proc ::omrosense::supply::step_study {root folder} {
    variable study_counts
    variable reference_count
    variable reference_options
    variable study_points
    set state [setup $root $folder]
    set design [dict get $state design]
    set base [dict get $state base]

    say "step study: pilots of [dict size $study_points] points"
    set requests {}
    dict for {name point} $study_points {
        lappend requests [list pilot $point]
    }
    run_round state $requests

    set jobs {}
    set cases {}
    dict for {name point} $study_points {
        set pilot [pilot_of $state $point]
        foreach count [concat reference $study_counts] {
            if {$count eq "reference"} {
                set timing [timing $base $pilot $reference_count]
                dict set timing options $reference_options
            } else {
                set timing [timing $base $pilot $count]
            }
            set text [expr {$count eq "reference" ? "$reference_count steps a window, reference" : "$count steps a window"}]
            lappend cases [list $name $count $timing]
            lappend jobs [dict create root $root label "[::omrosense::adder::label $design $point] $text" \
                deck [::omrosense::adder::deck $root $design $point $timing]]
        }
    }
    say "step study: [llength $jobs] runs"
    set runs [::omrosense::pool::run $jobs]

    set measured [dict create]
    foreach case $cases run $runs {
        lassign $case name count timing
        set point [dict get $study_points $name]
        dict set measured $name $count [dict merge [::omrosense::adder::delays $design $run [dict get $point supply_mv] launch] \
            [dict create seconds [dict get $run seconds] step_ps [dict get $timing step_ps] \
            window_ps [dict get $timing window_ps]]]
    }
    set rows {}
    dict for {name counts} $measured {
        set reference [dict get $counts reference]
        foreach count $study_counts {
            set entry [dict get $counts $count]
            lappend rows [dict merge [dict create point $name count $count \
                step_ps [dict get $entry step_ps] window_ps [dict get $entry window_ps] \
                seconds [dict get $entry seconds]] \
                [::omrosense::adder::step_gaps $entry $reference]]
        }
        lappend rows [dict create point $name count $reference_count reference 1 \
            step_ps [dict get $reference step_ps] window_ps [dict get $reference window_ps] \
            seconds [dict get $reference seconds] \
            rise_ps [dict get $reference rise path_ps] fall_ps [dict get $reference fall path_ps]]
    }
    return $rows
}

# The worst path gap of each count over the study's points, percent.
proc ::omrosense::supply::worst_gaps {rows} {
    set worst [dict create]
    foreach row $rows {
        if {[dict exists $row reference]} {
            continue
        }
        set count [dict get $row count]
        set gap [dict get $row path_pct]
        if {![dict exists $worst $count] || $gap > [dict get $worst $count]} {
            dict set worst $count $gap
        }
    }
    return $worst
}

# The deck's count of steps a window must keep every path delay of the
# study within the limit.
proc ::omrosense::supply::check_steps {rows} {
    variable steps_per_window
    variable step_limit_pct
    set worst [worst_gaps $rows]
    if {![dict exists $worst $steps_per_window]} {
        error "the step study did not run the deck's $steps_per_window steps a window"
    }
    if {[dict get $worst $steps_per_window] > $step_limit_pct} {
        error "at $steps_per_window steps a window the path delay lies [format %.4f [dict get $worst $steps_per_window]] % from the reference, past the $step_limit_pct % limit"
    }
    return [dict get $worst $steps_per_window]
}

proc ::omrosense::supply::step_figures {rows} {
    set figures {}
    foreach row $rows {
        set tag [dict get $row point]_[dict get $row count]
        if {[dict exists $row reference]} {
            lappend figures ${tag}_reference_rise_ps [format %.3f [dict get $row rise_ps]] \
                ${tag}_reference_fall_ps [format %.3f [dict get $row fall_ps]] \
                ${tag}_seconds [format %.2f [dict get $row seconds]]
            continue
        }
        lappend figures ${tag}_path_pct [format %.4f [dict get $row path_pct]] \
            ${tag}_stage_pct [format %.4f [dict get $row stage_pct]] \
            ${tag}_seconds [format %.2f [dict get $row seconds]]
    }
    dict for {count gap} [worst_gaps $rows] {
        lappend figures worst_${count}_path_pct [format %.4f $gap]
    }
    return $figures
}

proc ::omrosense::supply::step_sections {rows} {
    set lines [list "## Steps" "" \
        "Each count of maximum steps a launch window against the reference, the worst stage gap of both launches in percent, the worse launch's path gap and the run's ngspice time." "" \
        "| point | steps a window | window ps | step ps | stage gap % | path gap % | seconds |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        if {[dict exists $row reference]} {
            lappend lines [format "| %s | %d (reference) | %.0f | %.4g | - | - | %.2f |" [dict get $row point] \
                [dict get $row count] [dict get $row window_ps] [dict get $row step_ps] [dict get $row seconds]]
            continue
        }
        lappend lines [format "| %s | %d | %.0f | %.4g | %.4f | %.4f | %.2f |" [dict get $row point] \
            [dict get $row count] [dict get $row window_ps] [dict get $row step_ps] \
            [dict get $row stage_pct] [dict get $row path_pct] [dict get $row seconds]]
    }
    return [join $lines \n]
}
