# ----------------------------------------------------------------------------
# supply.test        Monte Carlo statistics, least-supply search, supply
#                    deck timing and the search's rounds on a stand-in
#                    simulator
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]
package require math::statistics

set cases [file join $::tests_dir cases]

# 100 made-up delays: an even count, the median between two values
proc spread {base step} {
    set values {}
    for {set i 0} {$i < 100} {incr i} {
        lappend values [expr {$base + $step * (($i * 37) % 100)}]
    }
    return $values
}

proc samples_of {rise fall} {
    set out {}
    foreach r $rise f $fall {
        lappend out [dict create rise [dict create path_ps $r] fall [dict create path_ps $f]]
    }
    return $out
}

# A mismatch-free sweep from a made-up curve: delay = scale / (V - 0.45),
# in whole millivolts so that the grid steps give exact values
proc sweep {scale} {
    set out [dict create]
    foreach supply [::omrosense::supply::supplies] {
        dict set out $supply [expr {$scale * 1000.0 / ($supply - 450)}]
    }
    return $out
}

proc evaluation {median worst {launch rise}} {
    return [dict create median $median worst $worst launch $launch sigma [expr {($worst - $median) / 3.0}]]
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

test supply-stats-1 {median and sample sigma of 100 values against tcllib's statistics} -body {
    set values [spread 1000.0 0.25]
    set mine [::omrosense::supply::statistics $values]
    set median [::math::statistics::median $values]
    set sigma  [::math::statistics::stdev $values]
    list [expr {abs([dict get $mine median] - $median) < 1e-9}] \
        [expr {abs([dict get $mine sigma] - $sigma) < 1e-9}] \
        [expr {abs([dict get $mine worst] - ($median + 3 * $sigma)) < 1e-9}] \
        [format %.3f [dict get $mine median]]
} -result {1 1 1 1012.375}

test supply-stats-2 {the median of an even count lies between the two middle values} -body {
    set values [lrepeat 50 10.0]
    lappend values {*}[lrepeat 50 20.0]
    dict get [::omrosense::supply::statistics $values] median
} -result 15.0

test supply-stats-3 {99 samples are refused} -body {
    ::omrosense::supply::statistics [lrange [spread 1000.0 0.25] 0 98]
} -returnCodes error -result {99 samples: a worst delay is taken from exactly 100}

test supply-stats-4 {101 samples are refused} -body {
    ::omrosense::supply::statistics [concat [spread 1000.0 0.25] 1000.0]
} -returnCodes error -result {101 samples: a worst delay is taken from exactly 100}

test supply-stats-5 {a garbled sample is refused} -body {
    ::omrosense::supply::statistics [lreplace [spread 1000.0 0.25] 7 7 failed]
} -returnCodes error -result {sample delay 'failed' is not a positive number}

test supply-stats-6 {no samples are refused} -body {
    ::omrosense::supply::statistics {}
} -returnCodes error -result {0 samples: a worst delay is taken from exactly 100}

test supply-evaluate-1 {the greater worst delay counts, rising launch greater} -body {
    set result [::omrosense::supply::evaluate [samples_of [spread 1000.0 0.5] [spread 900.0 0.5]]]
    list [dict get $result launch] [format %.3f [dict get $result median]] \
        [expr {[dict get $result worst] == [dict get $result rise worst]}]
} -result {rise 1024.750 1}

test supply-evaluate-2 {the greater worst delay counts, falling launch greater} -body {
    set result [::omrosense::supply::evaluate [samples_of [spread 900.0 0.5] [spread 1000.0 0.5]]]
    list [dict get $result launch] [format %.3f [dict get $result median]] \
        [expr {[dict get $result worst] == [dict get $result fall worst]}]
} -result {fall 1024.750 1}

test supply-evaluate-3 {a wider spread outweighs a higher median} -body {
    # rise: median 1012.4, sigma 7.3; fall: median 1006.2, sigma 14.6
    set result [::omrosense::supply::evaluate [samples_of [spread 1000.0 0.25] [spread 982.0 0.5]]]
    dict get $result launch
} -result fall

test supply-evaluate-4 {a failed sample without a launch's delay is refused} -body {
    set samples [samples_of [spread 1000.0 0.25] [spread 900.0 0.25]]
    lset samples 40 [dict create rise [dict create path_ps 1000.0]]
    ::omrosense::supply::evaluate $samples
} -returnCodes error -result {a sample lacks the fall launch's path delay}

test supply-offset-1 {median offset: the greater of both launches, rising larger} -body {
    set evaluation [dict create rise [dict create median 1010.0] fall [dict create median 800.0]]
    set plain [dict create rise [dict create path_ps 1000.0] fall [dict create path_ps 802.0]]
    format %.4f [::omrosense::supply::median_offset_pct $evaluation $plain]
} -result 1.0000

test supply-offset-2 {median offset: the greater of both launches, falling larger} -body {
    set evaluation [dict create rise [dict create median 1002.0] fall [dict create median 808.0]]
    set plain [dict create rise [dict create path_ps 1000.0] fall [dict create path_ps 800.0]]
    format %.4f [::omrosense::supply::median_offset_pct $evaluation $plain]
} -result 1.0000

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# The made-up curve 500 / (V - 0.45) is 666.667 ps at 1200 mV, 1000 ps at
# 950 mV and 714.286 ps at 1150 mV.

test supply-decide-1 {a mismatch-free delay equal to the target meets it, so Monte Carlo starts there} -body {
    set step [::omrosense::supply::decide {0 0} [sweep 500.0] {} 1000.0]
    list [dict get $step state] [dict get $step supply]
} -result {run 950}

test supply-decide-2 {a mismatch-free delay just above the target fails, so Monte Carlo starts a step up} -body {
    set step [::omrosense::supply::decide {0 0} [sweep 500.0] {} 999.999]
    list [dict get $step state] [dict get $step supply]
} -result {run 1000}

test supply-decide-3 {a worst delay just below the target meets it, the step below failing mismatch-free} -body {
    set step [::omrosense::supply::decide {0 0} [sweep 500.0] [dict create 950 [evaluation 990.0 999.999]] 1000.0]
    list [dict get $step state] [dict get $step supply] [dict get $step below supply] \
        [dict get $step below kind] [format %.3f [dict get $step below delay]]
} -result {done 950 900 plain 1111.111}

test supply-decide-4 {a worst delay equal to the target meets it} -body {
    set step [::omrosense::supply::decide {0 0} [sweep 500.0] [dict create 950 [evaluation 990.0 1000.0]] 1000.0]
    list [dict get $step state] [dict get $step supply]
} -result {done 950}

test supply-decide-5 {a worst delay just above the target runs the next step up} -body {
    set step [::omrosense::supply::decide {0 0} [sweep 500.0] [dict create 950 [evaluation 990.0 1000.001]] 1000.0]
    list [dict get $step state] [dict get $step supply]
} -result {run 1000}

test supply-decide-6 {after a failing Monte Carlo step the step below is that evaluation} -body {
    set known [dict create 950 [evaluation 990.0 1020.0] 1000 [evaluation 900.0 950.0 fall]]
    set step [::omrosense::supply::decide {0 0} [sweep 500.0] $known 1000.0]
    list [dict get $step supply] [dict get $step launch] [dict get $step worst] \
        [dict get $step below supply] [dict get $step below kind] [dict get $step below worst]
} -result {1000 fall 950.0 950 monte_carlo 1020.0}

test supply-decide-7 {a cell that meets the target at 600 mV is an error} -body {
    ::omrosense::supply::decide {-200 -200} [sweep 100.0] [dict create 600 [evaluation 600.0 650.0]] 1000.0
} -returnCodes error -result {cell -200, -200 mV meets the target at 600 mV, the foot of the supply grid: worst delay 650.000 ps against 1000.000 ps}

test supply-decide-8 {a cell whose Monte Carlo fails at 600 mV goes a step up} -body {
    set step [::omrosense::supply::decide {-200 -200} [sweep 100.0] [dict create 600 [evaluation 990.0 1010.0]] 1000.0]
    list [dict get $step state] [dict get $step supply]
} -result {run 650}

test supply-decide-9 {a cell whose mismatch-free delay fails at 1500 mV is above 1.50 V without Monte Carlo} -body {
    set step [::omrosense::supply::decide {200 200} [sweep 1060.0] {} 1000.0]
    list [dict get $step state] [dict get $step supply] [dict get $step below kind] \
        [format %.3f [dict get $step below delay]]
} -result {done above plain 1009.524}

test supply-decide-10 {a cell whose worst delay still fails at 1500 mV is above 1.50 V} -body {
    set known [dict create 1450 [evaluation 990.0 1010.0] 1500 [evaluation 980.0 1001.0]]
    set step [::omrosense::supply::decide {200 200} [sweep 1000.0] $known 1000.0]
    list [dict get $step state] [dict get $step supply] [dict get $step below supply] [dict get $step below worst]
} -result {done above 1500 1001.0}

test supply-decide-11 {a mismatch-free delay that rises with the supply is refused} -body {
    set curve [sweep 500.0]
    dict set curve 1300 [expr {[dict get $curve 1250] + 0.001}]
    ::omrosense::supply::decide {50 -50} $curve {} 1000.0
} -returnCodes error -result {cell +50, -50 mV: the mismatch-free delay does not fall as the supply rises: 625.001 ps at 1300 mV, 625.000 ps at 1250 mV}

test supply-decide-12 {an equal delay at two supplies is refused} -body {
    set curve [sweep 500.0]
    dict set curve 700 [dict get $curve 650]
    ::omrosense::supply::decide {0 0} $curve {} 1000.0
} -returnCodes error -match glob -result {cell +0, +0 mV: the mismatch-free delay does not fall*at 700 mV*at 650 mV}

test supply-decide-13 {a sweep that lacks a supply is refused} -body {
    ::omrosense::supply::decide {0 0} [dict remove [sweep 500.0] 1100] {} 1000.0
} -returnCodes error -result {cell +0, +0 mV: the mismatch-free sweep lacks 1100 mV}

test supply-decide-14 {a sweep with a garbled delay is refused} -body {
    ::omrosense::supply::decide {0 0} [dict replace [sweep 500.0] 800 nan] {} 1000.0
} -returnCodes error -result {cell +0, +0 mV: mismatch-free delay 'nan' ps at 800 mV is not positive}

test supply-grid-1 {the supply grid runs from 600 to 1500 mV in 50 mV steps} -body {
    set grid [::omrosense::supply::supplies]
    list [llength $grid] [lindex $grid 0] [lindex $grid 1] [lindex $grid end]
} -result {19 600 650 1500}

# ----------------------------------------------------------------------------
# Words
# ----------------------------------------------------------------------------

test supply-tox-1 {a table Tox is written with two decimals} -body {
    list [::omrosense::supply::tox_text 1.03] [::omrosense::supply::tox_text 0.9] [::omrosense::supply::tox_text 1.10]
} -result {1.03 0.90 1.10}

test supply-tox-2 {a Tox off the 0.01 grid is refused} -body {
    ::omrosense::supply::tox_text 1.035
} -returnCodes error -result {Tox 1.035 is not on the 0.01 grid of the tables}

test supply-tox-3 {a Tox just past the tables is refused} -body {
    ::omrosense::supply::tox_text 1.11
} -returnCodes error -result {Tox 1.11 is outside the tables' 0.90 to 1.10}

test supply-tox-4 {a garbled Tox is refused} -body {
    ::omrosense::supply::tox_text 1,03
} -returnCodes error -result {Tox '1,03' is not a number}

test supply-cells-1 {cells from a list with signs} -body {
    ::omrosense::supply::parse_cells "-200:-200, 0:+50,200:0"
} -result {{-200 -200} {0 50} {200 0}}

test supply-cells-2 {a shift off the grid is refused} -body {
    ::omrosense::supply::parse_cells "0:250"
} -returnCodes error -result {cell '0:250': shifts must be one of -200, -150, -100, -50, 0, 50, 100, 150, 200 mV}

test supply-cells-3 {a cell given twice is refused} -body {
    ::omrosense::supply::parse_cells "0:0,+0:-0"
} -returnCodes error -result {cell '+0:-0' is given twice}

test supply-cells-4 {a garbled cell is refused} -body {
    ::omrosense::supply::parse_cells "0;0"
} -returnCodes error -result {cell '0;0' is not DVTN:DVTP in whole millivolts, such as -200:+50}

# ----------------------------------------------------------------------------
# Deck timing
# ----------------------------------------------------------------------------

set base {step_ps 5.0 window_ps 2200.0 slew_ps 50.0 slew_span 0.6}

test supply-timing-1 {the nominal pilot gives the adder bench's 2200 ps window and 5 ps step} -body {
    # 2 x 1050.935 + 83.333 = 2185.2 ps, up to two digits
    set timing [::omrosense::supply::timing $::base 1050.935]
    list [dict get $timing window_ps] [dict get $timing step_ps]
} -result {2200.0 5.0}

test supply-timing-2 {a slow pilot scales window and step alike} -body {
    # 2 x 471638.3 + 83.3 = 943360 ps, up to 950000
    set timing [::omrosense::supply::timing $::base 471638.335]
    list [dict get $timing window_ps] [format %.4f [dict get $timing step_ps]]
} -result {950000.0 2159.0909}

test supply-timing-3 {a window already on two digits stays} -body {
    # 2 x 1058.333 + 83.333 = 2200.0 ps
    dict get [::omrosense::supply::timing $::base 1058.3333333333333] window_ps
} -result 2200.0

test supply-timing-4 {a window just past two digits goes up a unit} -body {
    dict get [::omrosense::supply::timing $::base 1058.34] window_ps
} -result 2300.0

test supply-timing-5 {a window past 9900 ps goes to the next decade's unit} -body {
    # 2 x 4960 + 83.3 = 10003.3 ps
    dict get [::omrosense::supply::timing $::base 4960.0] window_ps
} -result 11000.0

test supply-timing-6 {a pilot delay that is not positive is refused} -body {
    ::omrosense::supply::timing $::base 0
} -returnCodes error -result {pilot path delay '0' ps is not positive}

# ----------------------------------------------------------------------------
# Step study check
# ----------------------------------------------------------------------------

proc step_row {point count gap} {
    return [dict create point $point count $count path_pct $gap stage_pct $gap seconds 1.0]
}

test supply-steps-1 {the deck's count at exactly 0.1 % passes, the worst point named} -body {
    ::omrosense::supply::check_steps [list [step_row a 440 0.05] [step_row b 440 0.1] [step_row a 220 0.5]]
} -result 0.1

test supply-steps-2 {the deck's count just past 0.1 % fails} -body {
    ::omrosense::supply::check_steps [list [step_row a 440 0.1001] [step_row b 440 0.01]]
} -returnCodes error -result {at 440 steps a window the path delay lies 0.1001 % from the reference, past the 0.1 % limit}

test supply-steps-3 {the worst point is taken in either order} -body {
    list [dict get [::omrosense::supply::worst_gaps [list [step_row a 440 0.02] [step_row b 440 0.07]]] 440] \
        [dict get [::omrosense::supply::worst_gaps [list [step_row a 440 0.07] [step_row b 440 0.02]]] 440]
} -result {0.07 0.07}

test supply-steps-4 {a study without the deck's count fails} -body {
    ::omrosense::supply::check_steps [list [step_row a 220 0.01]]
} -returnCodes error -result {the step study did not run the deck's 440 steps a window}

# ----------------------------------------------------------------------------
# Rounds on a stand-in simulator
# ----------------------------------------------------------------------------

# tests/cases/fake_path_ngspice.tcl answers the two-cell path deck of the
# adder tests from a made-up delay law with a made-up spread a seed.
set ::real_ngspice $::omrosense::ngspice

proc fake_state {} {
    set folder [scratch_dir supply]
    ::omrosense::pool::configure -dir [file join $folder runs] -jobs 2
    set ::omrosense::ngspice [list [info nameofexecutable] [file join $::cases fake_path_ngspice.tcl]]
    set ::env(FAKE_PATH_LOG) [file join $folder calls.txt]
    set ::omrosense::supply::progress $::pool_progress

    set netlist [::omrosense::netlist::read_verilog [file join $::cases adder_two_cell.v]]
    set liberty [::omrosense::sta::liberty $::shipped_root]
    set cells [lsort -unique [lmap instance [dict get $netlist instances] {dict get $instance cell}]]
    set functions [::omrosense::netlist::cell_functions $liberty $cells]
    set ports [::omrosense::netlist::subckt_ports [::omrosense::adder::cell_netlist $::shipped_root] $cells]
    set launches [dict create \
        rise [dict create startpoint a\[0\] endpoint s\[0\] arrival_ps 50.0 stages [list \
            [dict create instance u1 cell sg13g2_nand2_1 from_pin A to_pin Y input_edge rise output_edge fall delay_ps 30.0] \
            [dict create instance u2 cell sg13g2_inv_1 from_pin A to_pin Y input_edge fall output_edge rise delay_ps 20.0]]] \
        fall [dict create startpoint a\[0\] endpoint s\[0\] arrival_ps 40.0 stages [list \
            [dict create instance u1 cell sg13g2_nand2_1 from_pin A to_pin Y input_edge fall output_edge rise delay_ps 25.0] \
            [dict create instance u2 cell sg13g2_inv_1 from_pin A to_pin Y input_edge rise output_edge fall delay_ps 15.0]]]]
    set design [::omrosense::adder::design path $netlist $functions $ports $launches {a 0x2}]
    return [::omrosense::supply::state_of $::shipped_root $folder $design \
        {step_ps 5.0 window_ps 1000.0 slew_ps 50.0 slew_span 0.6}]
}

proc restore_pool {} {
    set ::omrosense::ngspice $::real_ngspice
    ::omrosense::pool::configure -dir [file join $::project build runs] -jobs 2
    unset -nocomplain ::env(FAKE_PATH_LOG) ::env(FAKE_PATH_FAIL)
    set ::omrosense::supply::progress stderr
}

proc fake_calls {state} {
    set path [file join [dict get $state folder] calls.txt]
    set counts [dict create pilot 0 deck 0 seeded 0]
    if {[file exists $path]} {
        foreach line [split [string trim [read_file $path]] \n] {
            dict incr counts [lindex $line 0]
            if {[lindex $line 5] ne ""} {
                dict incr counts seeded
            }
        }
        file delete $path
    }
    return $counts
}

# By hand: each stage is 75 ps x Tox / (V - 0.45 - (dVtn + dVtp) / 4000),
# two stages rising, the falling launch 0.8 of that.  Seeds 1000 to 1099
# give 7919 x seed mod 101 every residue but 54, so the spread factor has
# median -0.5 / 29 and sample sigma 29.4450 / 29, and the worst delay is
# the median plus three sigma: 1.0121152 times the mismatch-free delay.
# Target: 200 ps x 1.0121152 = 202.423 ps.  At Tox 1.02 the cell (0, 0)
# meets it mismatch-free first at 1250 mV (191.25 ps; 204 ps at 1200 mV)
# and there with Monte Carlo (193.57 ps).  The cell (-50, 0) meets it
# mismatch-free at 1200 mV (200.656 ps), but its worst delay there is
# 203.087 ps, so Monte Carlo runs again at 1250 mV, which meets it.
test supply-rounds-1 {the search runs pilots, the sweep and Monte Carlo in rounds and decides each cell} -body {
    set state [fake_state]
    set result [::omrosense::supply::search_run $state 1.02 {{0 0} {-50 0}}]
    set out [list [format %.3f [dict get $result target worst]] [dict get $result rounds]]
    foreach entry [dict get $result cells] {
        lappend out [dict get $entry cell] [dict get $entry supply] [dict get $entry below supply] \
            [dict get $entry below kind]
    }
    set below [dict get [lindex [dict get $result cells] 1] below]
    lappend out [format %.3f [dict get $below worst]] [fake_calls $state]
} -cleanup {
    restore_pool
} -result {202.423 4 {0 0} 1250 1200 plain {-50 0} 1250 1200 monte_carlo 203.087 {pilot 39 deck 439 seeded 400}}

test supply-rounds-2 {a stopped search resumes from the run cache, running only what it lacks} -body {
    set state [fake_state]
    set ::env(FAKE_PATH_FAIL) "1200 1042"
    set first [catch {::omrosense::supply::search_run $state 1.03 {{0 0}}} message]
    set before [fake_calls $state]
    unset ::env(FAKE_PATH_FAIL)
    set result [::omrosense::supply::search_run $state 1.03 {{0 0}}]
    set after [fake_calls $state]

    # the bench's target from the same runs, with its samples file
    set target [::omrosense::supply::target_run $state]
    set lines [split [string trim [read_file [file join [dict get $state folder] target_samples.csv]]] \n]
    list $first [string match {*1 of 120 runs failed*} $message] $before $after \
        [dict get [lindex [dict get $result cells] 0] supply] \
        [format %.3f [dict get $target worst]] [fake_calls $state] [llength $lines] \
        [string match {1200,0,0,1.00,1000,*} [lindex $lines 2]]
} -cleanup {
    restore_pool
} -result {1 1 {pilot 20 deck 120 seeded 100} {pilot 0 deck 101 seeded 101} 1250 202.423 {pilot 0 deck 0 seeded 0} 102 1}

# ----------------------------------------------------------------------------
# The worst delay a second way
# ----------------------------------------------------------------------------

# tests/cases/supply_target_samples.csv holds the 100 samples of the
# target run that the datasheet quotes (run 20261221T113404Z-f3a60e43,
# which printed target_worst_ps = 1045.132, rising launch), as
# bin/omrosense supply wrote them, and tests/cases/supply_worst.awk
# computes median plus three sample sigmas of each launch apart from the
# Tcl code.
proc target_samples {} {
    set samples {}
    foreach line [::omrosense::measure::read_lines [file join $::cases supply_target_samples.csv]] {
        if {[string trim $line] eq "" || [string match #* $line] || [string match supply_mv* $line]} {
            continue
        }
        lassign [split $line ,] supply dvtn dvtp tox seed rise fall
        lappend samples [dict create rise [dict create path_ps $rise] fall [dict create path_ps $fall]]
    }
    return $samples
}

test supply-second-1 {the target's worst delay from the Monte Carlo code equals a separate awk script's} -body {
    set mine [::omrosense::supply::evaluate [target_samples]]
    set theirs [exec awk -F, -f [file join $::cases supply_worst.awk] [file join $::cases supply_target_samples.csv]]
    set result {}
    foreach edge {rise fall} {
        regexp "$edge median (\\S+) sigma (\\S+) worst (\\S+)" $theirs -> median sigma worst
        lappend result [expr {abs([dict get $mine $edge median] - $median) < 1e-3}] \
            [expr {abs([dict get $mine $edge sigma] - $sigma) < 1e-3}] \
            [expr {abs([dict get $mine $edge worst] - $worst) < 1e-3}] [format %.3f $worst]
    }
    lappend result [dict get $mine launch] [llength [target_samples]]
} -result {1 1 1 1045.132 1 1 1 844.365 rise 100}

cleanupTests
