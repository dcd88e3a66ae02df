# ----------------------------------------------------------------------------
# adder.test        Path decks, launch checks and stage delays
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set liberty [::omrosense::sta::liberty $::shipped_root]
set cases   [file join $::tests_dir cases]

proc stage {instance cell from to input output delay} {
    return [dict create instance $instance cell $cell from_pin $from to_pin $to \
        input_edge $input output_edge $output delay_ps $delay input_slew_ps 50.0 \
        output_slew_ps 60.0 load_ff 5.0 fanout 1]
}

# STA paths of the made-up two-cell netlist, a[0] through u1 and u2 to s[0]
proc two_cell_launches {} {
    return [dict create \
        rise [dict create startpoint a\[0\] endpoint s\[0\] arrival_ps 50.0 stages [list \
            [stage u1 sg13g2_nand2_1 A Y rise fall 30.0] \
            [stage u2 sg13g2_inv_1 A Y fall rise 20.0]]] \
        fall [dict create startpoint a\[0\] endpoint s\[0\] arrival_ps 40.0 stages [list \
            [stage u1 sg13g2_nand2_1 A Y fall rise 25.0] \
            [stage u2 sg13g2_inv_1 A Y rise fall 15.0]]]]
}

proc load_design {name launches vector {kind path}} {
    set netlist [::omrosense::netlist::read_verilog [file join $::cases $name]]
    set cells [lsort -unique [lmap instance [dict get $netlist instances] {dict get $instance cell}]]
    set functions [::omrosense::netlist::cell_functions $::liberty $cells]
    set ports [::omrosense::netlist::subckt_ports [::omrosense::adder::cell_netlist $::shipped_root] $cells]
    return [::omrosense::adder::design $kind $netlist $functions $ports $launches $vector]
}

set timing {step_ps 5.0 window_ps 1000.0 slew_ps 50.0 slew_span 0.6}
set nominal {supply_mv 1200 dvtn_mv 0 dvtp_mv 0 tox 1.00}

# The provenance lines that deck::finish puts below the title
proc deck_body {text} {
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^\* (simulator|spiceinit|osdi|model) } $line]} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Path deck
# ----------------------------------------------------------------------------

# tests/cases/adder_two_cell_deck.sp is the expected deck, written apart
# from the generator: the kit's port order of each cell, a 50 ps slew over
# 20 % to 80 % as an 83.33 ps ramp, 1000 ps windows from 50 ps, and the
# stop a tenth of a window after the last level check.
test adder-deck-1 {the two-cell path deck equals the hand-built deck} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    set deck [::omrosense::adder::deck $::shipped_root $design $::nominal $::timing]
    expr {[deck_body $deck] eq [string trimright [read_file [file join $::cases adder_two_cell_deck.sp]] \n]}
} -result 1

test adder-deck-2 {the deck carries the header of every file it reaches} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    set deck [::omrosense::adder::deck $::shipped_root $design $::nominal $::timing]
    list [regexp -line {^\* model\s+[0-9a-f]{64}  .*sg13g2_stdcell\.spice$} $deck] \
        [regexp -line {^\* osdi\s+[0-9a-f]{64}  .*psp103\.osdi$} $deck]
} -result {1 1}

test adder-deck-3 {a skewed point reaches the path deck as it reaches the ring deck} -body {
    set point {supply_mv 1200 dvtn_mv 120 dvtp_mv -80 tox 1.05}
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    set deck [::omrosense::adder::deck $::shipped_root $design $point $::timing]
    set ring [::omrosense::rings::deck $::shipped_root [dict merge $point {ring base stages 9}] full 5.0 1000.0]
    regexp {\.lib cornerMOSlv\.lib mos_tt\n(\.param[^\n]*\n)+} $deck path_block
    regexp {\.lib cornerMOSlv\.lib mos_tt\n(\.param[^\n]*\n)+} $ring ring_block
    list [expr {$path_block eq $ring_block}] [regexp {vfbo\s+= 1\.000000} $path_block]
} -result {1 0}

test adder-deck-4 {a seed loads the mismatch section and sets the seed} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    set deck [::omrosense::adder::deck $::shipped_root $design [dict merge $::nominal {seed 1007}] $::timing]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_tt_mismatch$} $deck] \
        [regexp -line {^\.options num_threads=1 autostop seed=1007$} $deck]
} -result {1 1}

test adder-deck-5 {a window no longer than the input ramp is refused} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    ::omrosense::adder::deck $::shipped_root $design $::nominal [dict replace $::timing window_ps 80.0]
} -returnCodes error -result {launch window 80.0 ps is not longer than the 83.33333333333334 ps input ramp}

test adder-deck-6 {a missing timing value is refused} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    ::omrosense::adder::deck $::shipped_root $design $::nominal [dict remove $::timing step_ps]
} -returnCodes error -result {path deck timing step_ps is missing or not positive}

# ----------------------------------------------------------------------------
# Launch checks
# ----------------------------------------------------------------------------

test adder-design-1 {the path cells and the load cell of a path net are held} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    list [lmap cell [dict get $design cells] {dict get $cell name}] [dict get $design sources] \
        [dict get $design loads] [dict get $design paths rise nets] [dict get $design paths fall edges]
} -result {{u1 u2 u3} {{a[1]} 1} {{s[1]} {s[0]}} {{a[0]} n1 {s[0]}} {fall rise fall}}

test adder-design-2 {a vector that leaves a path net still is refused} -body {
    load_design adder_two_cell.v [two_cell_launches] {a 0x0}
} -returnCodes error -result {the launching vector does not launch STA's path: net n1 does not switch where STA has a fall edge}

test adder-design-3 {an edge that disagrees with the logic is refused} -body {
    set launches [two_cell_launches]
    dict set launches rise stages [list \
        [stage u1 sg13g2_nand2_1 A Y rise rise 30.0] \
        [stage u2 sg13g2_inv_1 A Y rise fall 20.0]]
    load_design adder_two_cell.v $launches {a 0x2}
} -returnCodes error -result {the launching vector does not launch STA's path: net n1 makes a fall edge where STA has a rise edge}

# In adder_side_switch.v the side input n4 of u2 is driven by u6, which the
# deck holds, and u6's own input n3 follows a[0] through u4 and u5.
test adder-design-4 {a side input that follows the launch is refused} -body {
    set launches [dict create \
        rise [dict create startpoint a\[0\] endpoint s\[0\] arrival_ps 50.0 stages [list \
            [stage u1 sg13g2_nand2_1 A Y rise fall 30.0] \
            [stage u2 sg13g2_nand2_1 B Y fall rise 20.0]]] \
        fall [dict create startpoint a\[0\] endpoint s\[0\] arrival_ps 40.0 stages [list \
            [stage u1 sg13g2_nand2_1 A Y fall rise 25.0] \
            [stage u2 sg13g2_nand2_1 B Y rise fall 15.0]]]]
    load_design adder_side_switch.v $launches {a 0x2}
} -returnCodes error -result {side input n3 of u6 switches with the launch, so no source can hold it}

# In adder_side_driver.v the side input n3 of u2 comes from u4, and u4's
# input n2 from u3, which is not a driver of a path cell's side input.
test adder-design-4a {the driver of a path cell's side input is held, its own inputs from sources} -body {
    set launches [dict create \
        rise [dict create startpoint a\[0\] endpoint s\[0\] arrival_ps 50.0 stages [list \
            [stage u1 sg13g2_nand2_1 A Y rise fall 30.0] \
            [stage u2 sg13g2_nand2_1 B Y fall rise 20.0]]] \
        fall [dict create startpoint a\[0\] endpoint s\[0\] arrival_ps 40.0 stages [list \
            [stage u1 sg13g2_nand2_1 A Y fall rise 25.0] \
            [stage u2 sg13g2_nand2_1 B Y rise fall 15.0]]]]
    set design [load_design adder_side_driver.v $launches {a 0x2}]
    list [lmap cell [dict get $design cells] {dict get $cell name}] [dict get $design sources]
} -result {{u1 u4 u2} {{a[1]} 1 n2 0}}

test adder-design-5 {a stage whose input is not the net before it is refused} -body {
    set launches [two_cell_launches]
    dict set launches rise stages [list [stage u2 sg13g2_inv_1 A Y rise fall 20.0]]
    load_design adder_two_cell.v $launches {a 0x2}
} -returnCodes error -result {STA stage u2/A->Y rise: input net n1 does not follow net a[0]}

test adder-design-6 {a launch bit that starts high is refused} -body {
    load_design adder_two_cell.v [two_cell_launches] {a 0x3}
} -returnCodes error -result {the launching vector holds launch bit a[0] high; it must start low}

test adder-design-7 {the whole kind holds every cell and drives only the inputs} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2} whole]
    list [llength [dict get $design cells]] [dict get $design sources]
} -result {3 {{a[1]} 1}}

# ----------------------------------------------------------------------------
# Stage delays
# ----------------------------------------------------------------------------

proc two_cell_values {} {
    return [dict create \
        rise_t0 1.0e-10 rise_v0 1.2 rise_t1 1.3e-10 rise_v1 0.0 rise_t2 1.5e-10 rise_v2 1.19 \
        fall_t0 1.1e-9  fall_v0 0.0 fall_t1 1.125e-9 fall_v1 1.2 fall_t2 1.14e-9 fall_v2 0.01]
}

# Hand values: 130 - 100 = 30 ps and 150 - 130 = 20 ps; 1125 - 1100 = 25 ps
# and 1140 - 1125 = 15 ps.
test adder-delays-1 {stage delays and path delays from the crossings} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    set delays [::omrosense::adder::delays $design [two_cell_values] 1200]
    set out {}
    foreach edge {rise fall} {
        dict for {key value} [dict get $delays $edge stages] {
            lappend out $key [format %.2f $value]
        }
        lappend out [format %.2f [dict get $delays $edge path_ps]]
    }
    set out
} -result {{u1/A->Y rise} 30.00 {u2/A->Y fall} 20.00 50.00 {u1/A->Y fall} 25.00 {u2/A->Y rise} 15.00 40.00}

test adder-delays-2 {a net that crosses before the net driving it is refused} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    ::omrosense::adder::delays $design [dict replace [two_cell_values] rise_t2 1.2e-10] 1200
} -returnCodes error -result {rise launch: net s[0] crosses at 120.00 ps, not after net n1 at 130.00 ps}

test adder-delays-3 {a net that ends its window off its new rail is refused} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    ::omrosense::adder::delays $design [dict replace [two_cell_values] fall_v1 0.0] 1200
} -returnCodes error -result {fall launch: net n1 ends its window at 0.0000 V, not within 5.0 % of its 1.2 V rail}

test adder-delays-4 {a level just inside and just past 5 % of the supply} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    list [catch {::omrosense::adder::delays $design [dict replace [two_cell_values] rise_v2 1.1401] 1200}] \
        [catch {::omrosense::adder::delays $design [dict replace [two_cell_values] rise_v2 1.1399] 1200}]
} -result {0 1}

test adder-delays-5 {a missing measure is refused} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    ::omrosense::adder::delays $design [dict remove [two_cell_values] fall_t1] 1200
} -returnCodes error -result {fall launch: measure fall_t1 of net n1 is missing}

test adder-delays-6 {a garbled measure is refused} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    ::omrosense::adder::delays $design [dict replace [two_cell_values] rise_t1 1.3e-1x] 1200
} -returnCodes error -result {rise launch: measure rise_t1 of net n1 reads '1.3e-1x'}

# A skewed gate's output crossing before its input: s[0] at 120 ps, after
# the launch at 100 ps but before n1 at 130 ps.  Stage u2 is then -10 ps
# and the path 20 ps.
test adder-delays-7 {order launch takes a net that crosses before its driver but after the launch} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    set delays [::omrosense::adder::delays $design [dict replace [two_cell_values] rise_t2 1.2e-10] 1200 launch]
    list [format %.2f [dict get $delays rise stages {u2/A->Y fall}]] [format %.2f [dict get $delays rise path_ps]]
} -result {-10.00 20.00}

test adder-delays-8 {order launch refuses a net that crosses before the launch} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    ::omrosense::adder::delays $design [dict replace [two_cell_values] fall_t2 1.0999e-9] 1200 launch
} -returnCodes error -result {fall launch: net s[0] crosses at 1099.90 ps, not after net a[0] at 1100.00 ps}

test adder-delays-9 {an unknown order is refused} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    ::omrosense::adder::delays $design [two_cell_values] 1200 path
} -returnCodes error -result {order 'path' is not stages or launch}

proc pilot_values {} {
    return [dict create rise_t0 1.0e-10 rise_t1 1.3e-10 rise_t2 1.5e-10]
}

test adder-pilot-1 {a pilot's path delay runs from the launch's crossing to the endpoint's} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    format %.2f [::omrosense::adder::pilot_delay $design [pilot_values]]
} -result 50.00

test adder-pilot-2 {a pilot whose net crosses before its driver is refused in stage order, taken in launch order} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    set values [dict replace [pilot_values] rise_t2 1.2e-10]
    list [catch {::omrosense::adder::pilot_delay $design $values} message] $message \
        [format %.2f [::omrosense::adder::pilot_delay $design $values launch]]
} -result {1 {pilot: net s[0] crosses at 120.00 ps, not after net n1 at 130.00 ps} 20.00}

test adder-pilot-3 {a pilot missing a crossing is refused} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    ::omrosense::adder::pilot_delay $design [dict remove [pilot_values] rise_t1]
} -returnCodes error -result {pilot: measure rise_t1 of net n1 is missing}

test adder-pilot-4 {a pilot deck holds the rising launch only and no level checks} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    set deck [::omrosense::adder::deck $::shipped_root $design $::nominal \
        {pilot_stop_ps 2e7 step_ps 5000.0 slew_ps 50.0 slew_span 0.6}]
    list [regexp -line {^vin_a_0 a_0 0 pwl\(0 0 5.0000e-11 0 1.3333e-10 1.200\)$} $deck] \
        [llength [regexp -all -inline -line {^\.meas tran rise_t[0-9] when} $deck]] \
        [regexp {fall_|find} $deck] [regexp -line {^\.tran 5.0000e-09 2.0000e-05 0 5.0000e-09$} $deck] \
        [regexp -line {^\* rising launch only} $deck]
} -result {1 3 0 1 1}

test adder-pilot-5 {a pilot that stops before the input ramp ends is refused} -body {
    set design [load_design adder_two_cell.v [two_cell_launches] {a 0x2}]
    ::omrosense::adder::deck $::shipped_root $design $::nominal \
        {pilot_stop_ps 100.0 step_ps 5.0 slew_ps 50.0 slew_span 0.6}
} -returnCodes error -result {pilot stop 100.0 ps is not after the 133.33333333333334 ps end of the input ramp}

# ----------------------------------------------------------------------------
# Window, thresholds and the whole-adder gap
# ----------------------------------------------------------------------------

# Hand value: 2 x 1055.5 + 50 / 0.6 = 2194.33 ps, rounded up to 2200 ps.
test adder-window-1 {the slower launch sets the window, rise slower} -body {
    ::omrosense::adder::window_ps {rise {arrival_ps 1055.5} fall {arrival_ps 885.5}} 0.6
} -result 2200.0

test adder-window-2 {the slower launch sets the window, fall slower} -body {
    ::omrosense::adder::window_ps {rise {arrival_ps 885.5} fall {arrival_ps 1055.5}} 0.6
} -result 2200.0

test adder-thresholds-1 {the kit's typical Liberty measures at 50 % with a 20 % to 80 % slew} -body {
    set found [::omrosense::adder::thresholds $::liberty]
    list [dict get $found input_threshold_pct] [format %.2f [dict get $found slew_span]]
} -result {50 0.60}

proc liberty_case {name body} {
    set path [file join [scratch_dir liberty] $name.lib]
    write_file $path "library (made_up) \{\n$body\n  cell (x) \{ \}\n\}\n"
    return $path
}

set header {
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
}

test adder-thresholds-2 {a delay threshold other than 50 % is refused} -body {
    set path [liberty_case forty [string map {"output_threshold_pct_rise : 50" "output_threshold_pct_rise : 40" "output_threshold_pct_fall : 50" "output_threshold_pct_fall : 40"} $::header]]
    ::omrosense::adder::thresholds $path
} -returnCodes error -match glob -result {*: output_threshold_pct is 40, the path deck measures at 50 %}

test adder-thresholds-3 {a missing threshold is refused} -body {
    set path [liberty_case missing [string map {"slew_upper_threshold_pct_fall : 80;" ""} $::header]]
    ::omrosense::adder::thresholds $path
} -returnCodes error -match glob -result {*: header has no slew_upper_threshold_pct_fall}

test adder-thresholds-4 {rise and fall thresholds that differ are refused} -body {
    set path [liberty_case differ [string map {"slew_lower_threshold_pct_rise : 20" "slew_lower_threshold_pct_rise : 10"} $::header]]
    ::omrosense::adder::thresholds $path
} -returnCodes error -match glob -result {*: slew_lower_threshold_pct_rise 10 differs from slew_lower_threshold_pct_fall 20}

proc gap_result {path_rise path_fall whole_rise whole_fall} {
    return [dict create measured [dict create \
        path  [dict create rise [dict create path_ps $path_rise]  fall [dict create path_ps $path_fall]] \
        whole [dict create rise [dict create path_ps $whole_rise] fall [dict create path_ps $whole_fall]]]]
}

# Hand values: |1010 - 1000| / 1000 = 1.0 %, |800 - 805| / 805 = 0.6211 %.
test adder-gap-1 {the worse launch sets the whole-adder gap, rise worse} -body {
    format %.4f [::omrosense::adder::whole_gap_pct [gap_result 1010.0 800.0 1000.0 805.0]]
} -result 1.0000

test adder-gap-2 {the worse launch sets the whole-adder gap, fall worse} -body {
    format %.4f [::omrosense::adder::whole_gap_pct [gap_result 800.0 1010.0 805.0 1000.0]]
} -result 1.0000

test adder-gap-3 {a gap of twice the delay reads 100 %} -body {
    format %.1f [::omrosense::adder::whole_gap_pct [gap_result 2000.0 800.0 1000.0 800.0]]
} -result 100.0

# ----------------------------------------------------------------------------
# Step study gaps and bench figures
# ----------------------------------------------------------------------------

proc launch_delays {first second} {
    return [dict create stages [dict create {u1/A->Y rise} $first {u2/A->Y fall} $second] \
        path_ps [expr {$first + $second}]]
}

# Hand values: the stage gaps are 0.5 ps of 100 ps, 0.2 ps of 40 ps and
# 0.3 ps of 30 ps (1 %), so the worst gap in ps and the worst in percent
# lie in different launches.  The path gaps are 0.7 ps of 140 ps (0.5 %)
# and 0.3 ps of 80 ps (0.375 %).
test adder-gaps-1 {step gaps, the larger in the rising launch} -body {
    set reference [dict create rise [launch_delays 100.0 40.0] fall [launch_delays 30.0 50.0]]
    set measured  [dict create rise [launch_delays 100.5 40.2] fall [launch_delays 30.3 50.0]]
    set gaps [::omrosense::adder::step_gaps $measured $reference]
    list [format %.3f [dict get $gaps stage_ps]] [format %.3f [dict get $gaps stage_pct]] \
        [format %.3f [dict get $gaps path_pct]]
} -result {0.500 1.000 0.500}

test adder-gaps-2 {step gaps, the larger in the falling launch} -body {
    set reference [dict create rise [launch_delays 30.0 50.0] fall [launch_delays 100.0 40.0]]
    set measured  [dict create rise [launch_delays 30.3 50.0] fall [launch_delays 100.5 40.2]]
    set gaps [::omrosense::adder::step_gaps $measured $reference]
    list [format %.3f [dict get $gaps stage_ps]] [format %.3f [dict get $gaps stage_pct]] \
        [format %.3f [dict get $gaps path_pct]]
} -result {0.500 1.000 0.500}

test adder-gaps-3 {a run whose stages differ from the reference is refused} -body {
    set reference [dict create rise [launch_delays 30.0 50.0] fall [launch_delays 100.0 40.0]]
    set measured  [dict create rise [dict create stages {{u1/A->Y rise} 30.0} path_ps 30.0] \
        fall [launch_delays 100.0 40.0]]
    ::omrosense::adder::step_gaps $measured $reference
} -returnCodes error -result {rise launch: the run's stages differ from the reference's}

# Hand values: errors -10 %, +20 %, -5 % and +30 % of the STA delays give
# the absolute median (10 + 20) / 2 = 15 %.
test adder-figures-1 {the median absolute stage error of both launches} -body {
    set launches [dict create \
        rise [dict create arrival_ps 150.0 stages [list \
            [stage u1 sg13g2_nand2_1 A Y rise fall 100.0] [stage u2 sg13g2_inv_1 A Y fall rise 50.0]]] \
        fall [dict create arrival_ps 120.0 stages [list \
            [stage u1 sg13g2_nand2_1 A Y fall rise 80.0] [stage u2 sg13g2_inv_1 A Y rise fall 40.0]]]]
    set measured [dict create \
        path  [dict create seconds 1.0 \
            rise [dict create path_ps 150.0 stages [dict create {u1/A->Y rise} 90.0 {u2/A->Y fall} 60.0]] \
            fall [dict create path_ps 128.0 stages [dict create {u1/A->Y fall} 76.0 {u2/A->Y rise} 52.0]]] \
        whole [dict create seconds 2.0 rise {path_ps 150.0} fall {path_ps 128.0}]]
    set result [dict create launches $launches measured $measured mapped {cells 3} \
        designs {path {cells {a b c}}}]
    dict get [::omrosense::adder::figures $result] sta_median_pct
} -result 15.00

cleanupTests
