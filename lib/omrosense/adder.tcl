# ----------------------------------------------------------------------------
# adder.tcl        Adder path decks and the adder bench
# ----------------------------------------------------------------------------

namespace eval ::omrosense::adder {
    # Every input bit but the launch bit holds its value from this vector.
    # The launch bit starts low, rises and falls again.
    variable vector   {a 0xFF b 0x00}

    variable slew_ps  50.0
    variable load_ff  5.0

    # Each launch has a window of twice the slower STA arrival plus the
    # input ramp, and every path net must have settled within 5 % of its
    # rail by the window's end.  The step was chosen against a 0.5 ps
    # reference (datasheet section 10.2).
    variable start_ps        50.0
    variable window_arrivals 2.0
    variable window_round_ps 100.0
    variable settle_fraction 0.05
    variable step_ps         5.0

    # The step study's reference: a 0.5 ps step with tolerances 1000 times
    # tighter than ngspice's own.  The slow point runs three windows' worth
    # of time a launch, because its path is about 2.7 times as slow.
    variable study_steps       {2.5 5.0 10.0 20.0}
    variable reference_step_ps 0.5
    variable reference_options "reltol=1e-6 vntol=1e-9 abstol=1e-15"
    variable study_points {
        nominal {supply_mv 1200 dvtn_mv 0   dvtp_mv 0   tox 1.00 windows 1}
        slow    {supply_mv 1080 dvtn_mv 200 dvtp_mv 200 tox 1.05 windows 3}
    }
}

# ----------------------------------------------------------------------------
# Liberty thresholds
# ----------------------------------------------------------------------------

# Delay thresholds must be 50 %, because the deck measures at VDD/2.  The
# slew thresholds set the input ramp, a 20 % to 80 % slew of 50 ps being a
# full swing in 83.3 ps.
proc ::omrosense::adder::thresholds {liberty} {
    set text [::omrosense::kit::read_text $liberty]
    set cut [string first "cell (" $text]
    if {$cut > 0} {
        set text [string range $text 0 $cut]
    }
    set found [dict create]
    foreach name {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        set values {}
        foreach edge {rise fall} {
            if {![regexp "\\m${name}_$edge\\s*:\\s*(\[^;\\s\]+)\\s*;" $text -> value]} {
                error "$liberty: header has no ${name}_$edge"
            }
            if {![string is double -strict $value]} {
                error "$liberty: ${name}_$edge '$value' is not a number"
            }
            lappend values $value
        }
        if {[lindex $values 0] != [lindex $values 1]} {
            error "$liberty: ${name}_rise [lindex $values 0] differs from ${name}_fall [lindex $values 1]"
        }
        dict set found $name [lindex $values 0]
    }
    foreach name {input_threshold_pct output_threshold_pct} {
        if {[dict get $found $name] != 50} {
            error "$liberty: $name is [dict get $found $name], the path deck measures at 50 %"
        }
    }
    set span [expr {[dict get $found slew_upper_threshold_pct] - [dict get $found slew_lower_threshold_pct]}]
    if {$span <= 0 || $span > 100} {
        error "$liberty: slew thresholds [dict get $found slew_lower_threshold_pct] to [dict get $found slew_upper_threshold_pct] % span no swing"
    }
    dict set found slew_span [expr {$span / 100.0}]
    return $found
}

# ----------------------------------------------------------------------------
# Design of a deck
# ----------------------------------------------------------------------------

# Input bits of the launching vector, the launch bit low.  A bus is as wide
# as the netlist's inputs of its name.
proc ::omrosense::adder::vector_bits {netlist launch {vector ""}} {
    if {$vector eq ""} {
        set vector $::omrosense::adder::vector
    }
    set bits [dict create]
    dict for {bus value} $vector {
        set width 0
        foreach bit [dict get $netlist inputs] {
            if {[regexp {^(.*)\[[0-9]+\]$} $bit -> name] && $name eq $bus} {
                incr width
            }
        }
        if {$width == 0} {
            error "the launching vector sets bus $bus, which is not an input of [dict get $netlist module]"
        }
        set bits [dict merge $bits [::omrosense::netlist::bits $bus $width $value]]
    }
    foreach bit [dict get $netlist inputs] {
        if {![dict exists $bits $bit]} {
            error "the launching vector sets no value for input $bit"
        }
    }
    dict for {bit value} $bits {
        if {$bit ni [dict get $netlist inputs]} {
            error "the launching vector sets $bit, which is not an input of [dict get $netlist module]"
        }
    }
    if {![dict exists $bits $launch]} {
        error "launch $launch is not an input of [dict get $netlist module]"
    }
    if {[dict get $bits $launch] != 0} {
        error "the launching vector holds launch bit $launch high; it must start low"
    }
    return $bits
}

proc ::omrosense::adder::edge_of {before after} {
    if {$before == $after} {
        return none
    }
    return [expr {$after ? "rise" : "fall"}]
}

# Nets and edges of one launch, checked against the netlist and against the
# logic values before and after the launch edge.
proc ::omrosense::adder::launch_nets {netlist launch before after edge} {
    set instances [dict create]
    foreach instance [dict get $netlist instances] {
        dict set instances [dict get $instance name] $instance
    }
    set start [dict get $launch startpoint]
    set nets  [list $start]
    set edges [list $edge]
    foreach stage [dict get $launch stages] {
        set name [dict get $stage instance]
        set key  [::omrosense::sta::key $stage]
        if {![dict exists $instances $name]} {
            error "STA stage $key: instance $name is not in the netlist"
        }
        set instance [dict get $instances $name]
        if {[dict get $instance cell] ne [dict get $stage cell]} {
            error "STA stage $key: cell [dict get $stage cell], the netlist has [dict get $instance cell]"
        }
        set pins [dict get $instance pins]
        foreach pin [list [dict get $stage from_pin] [dict get $stage to_pin]] {
            if {![dict exists $pins $pin]} {
                error "STA stage $key: pin $pin is not connected in the netlist"
            }
        }
        set from [dict get $pins [dict get $stage from_pin]]
        if {$from ne [lindex $nets end]} {
            error "STA stage $key: input net $from does not follow net [lindex $nets end]"
        }
        if {[dict get $stage input_edge] ne [lindex $edges end]} {
            error "STA stage $key: input edge [dict get $stage input_edge] after a [lindex $edges end] edge"
        }
        lappend nets  [dict get $pins [dict get $stage to_pin]]
        lappend edges [dict get $stage output_edge]
    }
    if {[lindex $nets end] ne [dict get $launch endpoint]} {
        error "STA path ends at net [lindex $nets end], not at endpoint [dict get $launch endpoint]"
    }
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "STA path passes a net twice: [join $nets { }]"
    }

    foreach net $nets edge $edges {
        set logic [edge_of [dict get $before $net] [dict get $after $net]]
        if {$logic ne $edge} {
            error "the launching vector does not launch STA's path: net $net [expr {$logic eq "none" ? "does not switch" : "makes a $logic edge"}] where STA has a $edge edge"
        }
    }
    return [dict create nets $nets edges $edges stages [dict get $launch stages]]
}

# A design is what a deck needs: the cells it holds, the net of every pin,
# the sources and loads, and each launch's nets and edges.  Kind path holds
# the cells of both launches, every cell that a path net drives and the
# driver of every side input of a path cell; kind whole holds every cell of
# the netlist.
proc ::omrosense::adder::design {kind netlist functions ports launches {vector ""}} {
    variable load_ff
    if {$kind ni {path whole}} {
        error "design kind '$kind' is not path or whole"
    }
    foreach edge {rise fall} {
        if {![dict exists $launches $edge]} {
            error "STA paths lack the $edge launch"
        }
    }
    set launch [dict get $launches rise startpoint]

    # logic values before and after the rising launch
    set before_bits [vector_bits $netlist $launch $vector]
    set after_bits  [dict replace $before_bits $launch 1]
    set before [::omrosense::netlist::evaluate $netlist $functions $before_bits]
    set after  [::omrosense::netlist::evaluate $netlist $functions $after_bits]

    set paths [dict create]
    dict set paths rise [launch_nets $netlist [dict get $launches rise] $before $after rise]
    dict set paths fall [launch_nets $netlist [dict get $launches fall] $after $before fall]

    # cells
    set by_name [dict create]
    foreach instance [dict get $netlist instances] {
        dict set by_name [dict get $instance name] $instance
    }
    set loads [::omrosense::netlist::loads $netlist $functions]
    set path_nets {}
    set wanted [dict create]
    dict for {edge path} $paths {
        foreach net [dict get $path nets] {
            lappend path_nets $net
            if {[dict exists $loads $net]} {
                foreach load [dict get $loads $net] {
                    dict set wanted [lindex $load 0] 1
                }
            }
        }
        foreach stage [dict get $path stages] {
            dict set wanted [dict get $stage instance] 1
        }
    }
    # Drivers of the path cells' side inputs.  Ideal sources there made
    # every and-or stage about 1.6 ps fast, because a stiff side input takes
    # none of the kick from the switching input (datasheet section 10.3).
    set drivers [::omrosense::netlist::drivers $netlist $functions]
    dict for {edge path} $paths {
        foreach stage [dict get $path stages] {
            set instance [dict get $by_name [dict get $stage instance]]
            set inputs [dict get $functions [dict get $instance cell] inputs]
            dict for {pin net} [dict get $instance pins] {
                if {$pin in $inputs && $net ni $path_nets && [dict exists $drivers $net]} {
                    dict set wanted [lindex [dict get $drivers $net] 0] 1
                }
            }
        }
    }

    set cells {}
    foreach instance [dict get $netlist instances] {
        if {$kind eq "whole" || [dict exists $wanted [dict get $instance name]]} {
            lappend cells $instance
        }
    }

    # nets driven inside the deck
    set driven [dict create]
    foreach instance $cells {
        set cell [dict get $instance cell]
        set outputs [dict get $functions $cell outputs]
        dict for {pin net} [dict get $instance pins] {
            if {$pin in $outputs} {
                dict set driven $net [dict get $instance name]
            }
        }
    }

    # side inputs, which must hold their value through the launch
    set sources [dict create]
    foreach instance $cells {
        set cell [dict get $instance cell]
        set inputs [dict get $functions $cell inputs]
        dict for {pin net} [dict get $instance pins] {
            if {$pin ni $inputs || [dict exists $driven $net] || $net eq $launch} {
                continue
            }
            if {[dict get $before $net] != [dict get $after $net]} {
                error "side input $net of [dict get $instance name] switches with the launch, so no source can hold it"
            }
            dict set sources $net [dict get $before $net]
        }
    }

    # loads on the outputs that the deck drives
    set output_loads {}
    foreach net [dict get $netlist outputs] {
        if {[dict exists $driven $net]} {
            lappend output_loads $net
        }
    }

    # node names, one a net
    set nodes [dict create]
    set taken [dict create vdd vdd 0 0]
    foreach instance $cells {
        dict for {pin net} [dict get $instance pins] {
            if {[dict exists $nodes $net]} {
                continue
            }
            set node [::omrosense::netlist::node $net]
            if {[dict exists $taken [string tolower $node]]} {
                error "nets $net and [dict get $taken [string tolower $node]] share the node name $node"
            }
            dict set taken [string tolower $node] $net
            dict set nodes $net $node
        }
    }

    return [dict create kind $kind module [dict get $netlist module] cells $cells \
        ports $ports launch $launch sources $sources loads $output_loads load_ff $load_ff \
        nodes $nodes paths $paths before $before after $after]
}

# ----------------------------------------------------------------------------
# Path deck
# ----------------------------------------------------------------------------

proc ::omrosense::adder::seconds_text {ps} {
    return [format %.4e [expr {$ps * 1e-12}]]
}

# Launch window from the slower STA arrival, rounded up to 100 ps.
proc ::omrosense::adder::window_ps {launches slew_span} {
    variable slew_ps
    variable window_arrivals
    variable window_round_ps
    set slowest 0.0
    foreach edge {rise fall} {
        set slowest [expr {max($slowest, [dict get $launches $edge arrival_ps])}]
    }
    set window [expr {$window_arrivals * $slowest + $slew_ps / $slew_span}]
    return [expr {ceil($window / $window_round_ps) * $window_round_ps}]
}

# A point is a dict: supply_mv, dvtn_mv, dvtp_mv, tox and an optional seed,
# which loads the kit's mismatch section, as a ring point does.  Timing
# with a pilot_stop_ps makes a pilot deck: the rising launch only, its
# crossings measured, and autostop ending the run at the last of them, or
# the run failing at pilot_stop_ps.
proc ::omrosense::adder::deck {root design point timing} {
    variable start_ps
    set seed ""
    dict with point {}
    set pilot [dict exists $timing pilot_stop_ps]
    set needed [expr {$pilot ? {step_ps pilot_stop_ps slew_ps slew_span} : {step_ps window_ps slew_ps slew_span}}]
    foreach name $needed {
        if {![dict exists $timing $name] || ![string is double -strict [dict get $timing $name]] \
                || [dict get $timing $name] <= 0} {
            error "path deck timing $name is missing or not positive"
        }
    }
    lassign [::omrosense::deck::levels $supply_mv] vdd half
    lassign [::omrosense::deck::draws $seed] section draw
    set option ""
    if {[dict exists $timing options] && [dict get $timing options] ne ""} {
        append option " [dict get $timing options]"
    }
    append option $draw

    # launch edges and windows
    set ramp [expr {[dict get $timing slew_ps] / [dict get $timing slew_span]}]
    set rise_at $start_ps
    if {$pilot} {
        set stop [dict get $timing pilot_stop_ps]
        if {$stop <= $start_ps + $ramp} {
            error "pilot stop $stop ps is not after the [expr {$start_ps + $ramp}] ps end of the input ramp"
        }
        set launches {rise}
        set fall_at $stop
        set end_at  $stop
        set note "rising launch only, a pilot that sizes the launch windows"
    } else {
        set window [dict get $timing window_ps]
        if {$window <= $ramp} {
            error "launch window $window ps is not longer than the $ramp ps input ramp"
        }
        set fall_at [expr {$start_ps + $window}]
        set end_at  [expr {$fall_at + $window}]
        set stop    [expr {$end_at + $window / 10.0}]
        set launches {rise fall}
        set note "rising launch, then falling launch"
    }

    set nodes [dict get $design nodes]
    set launch_node [dict get $nodes [dict get $design launch]]
    # Sources are named vin_NODE, so that no net can give one the supply's
    # own name.
    if {$pilot} {
        set sources [list [format "vin_%s %s 0 pwl(0 0 %s 0 %s %s)" $launch_node $launch_node \
            [seconds_text $rise_at] [seconds_text [expr {$rise_at + $ramp}]] $vdd]]
    } else {
        set sources [list [format "vin_%s %s 0 pwl(0 0 %s 0 %s %s %s %s %s 0)" $launch_node $launch_node \
            [seconds_text $rise_at] [seconds_text [expr {$rise_at + $ramp}]] $vdd \
            [seconds_text $fall_at] $vdd [seconds_text [expr {$fall_at + $ramp}]]]]
    }
    dict for {net value} [dict get $design sources] {
        set node [dict get $nodes $net]
        set level 0
        if {$value} {
            set level $vdd
        }
        lappend sources [format "vin_%s %s 0 %s" $node $node $level]
    }

    # cells in the kit's port order
    set instances {}
    foreach instance [dict get $design cells] {
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]
        if {![dict exists $design ports $cell]} {
            error "cell $cell has no subcircuit in the kit's netlist"
        }
        set line [list x[::omrosense::netlist::node [dict get $instance name]]]
        foreach port [dict get $design ports $cell] {
            switch -- $port {
                VDD { lappend line vdd }
                VSS { lappend line 0 }
                default {
                    if {![dict exists $pins $port]} {
                        error "[dict get $instance name] ($cell): port $port is not connected"
                    }
                    lappend line [dict get $nodes [dict get $pins $port]]
                }
            }
        }
        dict for {pin net} $pins {
            if {$pin ni [dict get $design ports $cell]} {
                error "[dict get $instance name] ($cell): pin $pin is not a port of the kit's subcircuit"
            }
        }
        lappend line $cell
        lappend instances [join $line " "]
    }

    set loads {}
    foreach net [dict get $design loads] {
        set node [dict get $nodes $net]
        lappend loads [format "c%s %s 0 %gf" $node $node [dict get $design load_ff]]
    }

    # crossing of every path net in its own window, and its level at the
    # window's end
    set measures {}
    set windows [lrange [list $rise_at $fall_at $end_at] 0 [llength $launches]]
    foreach edge $launches from [lrange $windows 0 end-1] to [lrange $windows 1 end] {
        set index 0
        foreach net [dict get $design paths $edge nets] way [dict get $design paths $edge edges] {
            set node [dict get $nodes $net]
            lappend measures [format ".meas tran %s_t%d when v(%s)=%s %s=1 td=%s" \
                $edge $index $node $half $way [seconds_text $from]]
            if {!$pilot} {
                lappend measures [format ".meas tran %s_v%d find v(%s) at=%s" \
                    $edge $index $node [seconds_text $to]]
            }
            incr index
        }
    }

    set values [dict create \
        MODULE    [dict get $design module] \
        KIND      [dict get $design kind] \
        CELLS     [llength [dict get $design cells]] \
        SUPPLY_MV $supply_mv \
        DVTN      $dvtn_mv \
        DVTP      $dvtp_mv \
        TOX       $tox \
        PROCESS   [::omrosense::deck::process_block $root $dvtn_mv $dvtp_mv $tox $section] \
        OPTIONS   $option \
        NETLIST   [file tail [::omrosense::adder::cell_netlist $root]] \
        VDD       $vdd \
        SOURCES   [join $sources \n] \
        INSTANCES [join $instances \n] \
        LOADS     [join $loads \n] \
        STEP      [seconds_text [dict get $timing step_ps]] \
        STOP      [seconds_text $stop] \
        LAUNCHES  $note \
        MEASURES  [join $measures \n]]
    return [::omrosense::deck::finish $root [::omrosense::deck::fill [::omrosense::deck::template path] $values]]
}

proc ::omrosense::adder::cell_netlist {root} {
    return [file join $root libs.ref $::omrosense::kit::cells spice $::omrosense::kit::cells.spice]
}

proc ::omrosense::adder::label {design point} {
    return "[dict get $design module] [dict get $design kind] [::omrosense::deck::point_text $point]"
}

# ----------------------------------------------------------------------------
# Stage delays
# ----------------------------------------------------------------------------

# Stage delays in ps of both launches from a run's measures.  Every path
# net must cross in the order given (after the net before it, by default)
# and end its window within 5 % of its new rail, or the run is refused.
# A net's crossing against those before it.  Order stages holds every
# path net after the net that drives it.  Order launch holds every net
# after the launch input only: a gate whose pull-down far outweighs its
# pull-up switches well below half the supply, so at a strongly skewed
# point its output can cross before its input does (datasheet section
# 11.2), and a stage delay is then negative while the path delay stands.
proc ::omrosense::adder::check_order {what nets times time order} {
    set index [llength $times]
    if {$index == 0} {
        return
    }
    switch -- $order {
        stages { set before [expr {$index - 1}] }
        launch { set before 0 }
        default { error "order '$order' is not stages or launch" }
    }
    set then [lindex $times $before]
    if {$time <= $then} {
        error "$what: net [lindex $nets $index] crosses at [format %.2f [expr {$time * 1e12}]] ps, not after net [lindex $nets $before] at [format %.2f [expr {$then * 1e12}]] ps"
    }
}

proc ::omrosense::adder::delays {design values supply_mv {order stages}} {
    variable settle_fraction
    set vdd [expr {$supply_mv / 1000.0}]
    set result [dict create]
    foreach edge {rise fall} {
        set nets [dict get $design paths $edge nets]
        set final [dict get $design [expr {$edge eq "rise" ? "after" : "before"}]]
        set times {}
        set index 0
        foreach net $nets {
            foreach name [list ${edge}_t$index ${edge}_v$index] {
                if {![dict exists $values $name]} {
                    error "$edge launch: measure $name of net $net is missing"
                }
                if {![string is double -strict [dict get $values $name]]} {
                    error "$edge launch: measure $name of net $net reads '[dict get $values $name]'"
                }
            }
            set time  [dict get $values ${edge}_t$index]
            set level [dict get $values ${edge}_v$index]
            check_order "$edge launch" $nets $times $time $order
            set rail [expr {[dict get $final $net] ? $vdd : 0.0}]
            if {abs($level - $rail) > $settle_fraction * $vdd} {
                error "$edge launch: net $net ends its window at [format %.4f $level] V, not within [expr {$settle_fraction * 100}] % of its $rail V rail"
            }
            lappend times $time
            incr index
        }
        set stages [dict create]
        foreach stage [dict get $design paths $edge stages] from [lrange $times 0 end-1] to [lrange $times 1 end] {
            dict set stages [::omrosense::sta::key $stage] [expr {($to - $from) * 1e12}]
        }
        dict set result $edge [dict create stages $stages \
            path_ps [expr {([lindex $times end] - [lindex $times 0]) * 1e12}]]
    }
    return $result
}

# Path delay in ps of a pilot run, from the launch input's crossing to the
# endpoint's.  Every path net must cross in the order given, as in delays.
proc ::omrosense::adder::pilot_delay {design values {order stages}} {
    set nets [dict get $design paths rise nets]
    set times {}
    set index 0
    foreach net $nets {
        set name rise_t$index
        if {![dict exists $values $name]} {
            error "pilot: measure $name of net $net is missing"
        }
        set time [dict get $values $name]
        if {![string is double -strict $time]} {
            error "pilot: measure $name of net $net reads '$time'"
        }
        check_order pilot $nets $times $time $order
        lappend times $time
        incr index
    }
    return [expr {([lindex $times end] - [lindex $times 0]) * 1e12}]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc ::omrosense::adder::nominal_point {root} {
    lassign [::omrosense::kit::supplies $root] low nominal high
    return [dict create supply_mv $nominal dvtn_mv 0 dvtp_mv 0 tox 1.00]
}

# Maps rtl/rca8.v, times it with OpenSTA and reads what a deck needs.
proc ::omrosense::adder::prepare {root folder} {
    variable slew_ps
    variable step_ps
    file mkdir $folder

    set liberty [::omrosense::sta::liberty $root]
    set mapped  [::omrosense::sta::synthesize $root [file join $folder map]]
    set report  [::omrosense::sta::time_paths $root [dict get $mapped path] [file join $folder sta]]
    set launches [::omrosense::sta::parse $report [file join $folder sta sta_report.txt]]

    set netlist [::omrosense::netlist::read_verilog [dict get $mapped path]]
    set cells [lsort -unique [lmap instance [dict get $netlist instances] {dict get $instance cell}]]
    set functions [::omrosense::netlist::cell_functions $liberty $cells]
    set ports [::omrosense::netlist::subckt_ports [cell_netlist $root] $cells]

    set limits [thresholds $liberty]
    set timing [dict create step_ps $step_ps slew_ps $slew_ps \
        slew_span [dict get $limits slew_span] \
        window_ps [window_ps $launches [dict get $limits slew_span]]]
    return [dict create mapped $mapped launches $launches netlist $netlist \
        functions $functions ports $ports timing $timing]
}

proc ::omrosense::adder::designs {prepared kinds} {
    set designs [dict create]
    foreach kind $kinds {
        dict set designs $kind [design $kind [dict get $prepared netlist] \
            [dict get $prepared functions] [dict get $prepared ports] [dict get $prepared launches]]
    }
    return $designs
}

# The path deck and the whole adder at nominal.
proc ::omrosense::adder::bench {root folder} {
    set prepared [prepare $root $folder]
    set timing [dict get $prepared timing]
    set point [nominal_point $root]
    set designs [designs $prepared {path whole}]

    set jobs {}
    dict for {kind design} $designs {
        lappend jobs [dict create root $root label [label $design $point] \
            deck [deck $root $design $point $timing]]
    }
    set runs [::omrosense::pool::run $jobs]

    set measured [dict create]
    foreach kind [dict keys $designs] run $runs {
        dict set measured $kind [delays [dict get $designs $kind] $run [dict get $point supply_mv]]
        dict set measured $kind seconds [dict get $run seconds]
        dict set measured $kind hash [dict get $run hash]
    }
    return [dict create launches [dict get $prepared launches] measured $measured \
        mapped [dict get $prepared mapped] timing $timing point $point designs $designs]
}

# Stage pairs of both launches, by pin, rise first.
proc ::omrosense::adder::pairs {result} {
    set pairs {}
    foreach edge {rise fall} {
        foreach pair [::omrosense::sta::pair [dict get $result launches $edge stages] \
                [dict get $result measured path $edge stages]] {
            lappend pairs [dict merge $pair [dict create launch $edge]]
        }
    }
    return $pairs
}

# Whole path of the path deck against the whole adder, percent of the
# whole adder's delay, the worse launch.
proc ::omrosense::adder::whole_gap_pct {result} {
    set worst 0.0
    foreach edge {rise fall} {
        set path  [dict get $result measured path $edge path_ps]
        set whole [dict get $result measured whole $edge path_ps]
        if {$whole <= 0} {
            error "whole adder $edge path delay $whole ps is not positive"
        }
        set worst [expr {max($worst, abs($path - $whole) / $whole * 100.0)}]
    }
    return $worst
}

proc ::omrosense::adder::figures {result} {
    set errors [lmap pair [pairs $result] {expr {abs([dict get $pair error_pct])}}]
    set figures [list \
        sta_median_pct [format %.2f [::omrosense::sta::median $errors]] \
        stages [llength $errors] \
        mapped_cells [dict get $result mapped cells] \
        deck_cells [llength [dict get $result designs path cells]]]
    foreach edge {rise fall} {
        set path [dict get $result measured path $edge path_ps]
        set sta  [dict get $result launches $edge arrival_ps]
        lappend figures ${edge}_path_ps [format %.2f $path] \
            ${edge}_sta_ps [format %.2f $sta] \
            ${edge}_path_error_pct [format %.2f [expr {($path - $sta) / $sta * 100.0}]] \
            ${edge}_whole_ps [format %.2f [dict get $result measured whole $edge path_ps]]
    }
    lappend figures whole_gap_pct [format %.4f [whole_gap_pct $result]] \
        path_seconds [format %.2f [dict get $result measured path seconds]] \
        whole_seconds [format %.2f [dict get $result measured whole seconds]]
    return $figures
}

proc ::omrosense::adder::sections {result} {
    set lines [list "## Stages" "" \
        "Each stage's 50 % delay from OpenSTA on the typical Liberty and from the path deck at nominal, ps." "" \
        "| launch | stage | cell | OpenSTA | ngspice | error % |" "|---|---|---|---|---|---|"]
    foreach pair [pairs $result] {
        set cell ""
        foreach stage [dict get $result launches [dict get $pair launch] stages] {
            if {[::omrosense::sta::key $stage] eq [dict get $pair key]} {
                set cell [dict get $stage cell]
            }
        }
        lappend lines [format "| %s | %s | %s | %.2f | %.2f | %+.2f |" [dict get $pair launch] \
            [dict get $pair key] $cell [dict get $pair sta_ps] [dict get $pair deck_ps] [dict get $pair error_pct]]
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Time step study
# ----------------------------------------------------------------------------

# The path deck at each study step against the reference, at nominal and at
# the slow corner of the fit grid.
proc ::omrosense::adder::step_study {root folder} {
    variable study_steps
    variable reference_step_ps
    variable reference_options
    variable study_points
    set prepared [prepare $root $folder]
    set design [dict get [designs $prepared path] path]
    set base [dict get $prepared timing]

    set jobs {}
    set cases {}
    dict for {name entry} $study_points {
        set point [dict remove $entry windows]
        set window [expr {[dict get $base window_ps] * [dict get $entry windows]}]
        foreach step [concat reference $study_steps] {
            set timing [dict replace $base window_ps $window \
                step_ps [expr {$step eq "reference" ? $reference_step_ps : $step}]]
            if {$step eq "reference"} {
                dict set timing options $reference_options
            }
            lappend cases [list $name $step $point]
            lappend jobs [dict create root $root label "[label $design $point] step $step" \
                deck [deck $root $design $point $timing]]
        }
    }
    set runs [::omrosense::pool::run $jobs]

    set measured [dict create]
    foreach case $cases run $runs {
        lassign $case name step point
        dict set measured $name $step [dict merge [delays $design $run [dict get $point supply_mv]] \
            [dict create seconds [dict get $run seconds]]]
    }

    set rows {}
    dict for {name steps} $measured {
        set reference [dict get $steps reference]
        foreach step $study_steps {
            lappend rows [dict merge [dict create point $name step_ps $step \
                seconds [dict get $steps $step seconds]] \
                [step_gaps [dict get $steps $step] $reference]]
        }
        lappend rows [dict create point $name step_ps $reference_step_ps stage_ps 0.0 \
            stage_pct 0.0 path_pct 0.0 seconds [dict get $reference seconds] reference 1 \
            rise_ps [dict get $reference rise path_ps] fall_ps [dict get $reference fall path_ps]]
    }
    return $rows
}

# Worst stage gap of both launches in ps and percent, and the worse
# launch's path gap in percent, of one run against the reference.
proc ::omrosense::adder::step_gaps {measured reference} {
    set worst_ps 0.0
    set worst_pct 0.0
    set path_pct 0.0
    foreach edge {rise fall} {
        set stages [dict get $measured $edge stages]
        if {[lsort [dict keys $stages]] ne [lsort [dict keys [dict get $reference $edge stages]]]} {
            error "$edge launch: the run's stages differ from the reference's"
        }
        dict for {key value} $stages {
            set stored [dict get $reference $edge stages $key]
            set worst_ps  [expr {max($worst_ps, abs($value - $stored))}]
            set worst_pct [expr {max($worst_pct, abs($value - $stored) / abs($stored) * 100.0)}]
        }
        set path   [dict get $measured $edge path_ps]
        set stored [dict get $reference $edge path_ps]
        set path_pct [expr {max($path_pct, abs($path - $stored) / $stored * 100.0)}]
    }
    return [dict create stage_ps $worst_ps stage_pct $worst_pct path_pct $path_pct]
}

proc ::omrosense::adder::step_figures {rows} {
    set figures {}
    foreach row $rows {
        if {[dict exists $row reference]} {
            lappend figures [dict get $row point]_reference_rise_ps [format %.3f [dict get $row rise_ps]] \
                [dict get $row point]_reference_fall_ps [format %.3f [dict get $row fall_ps]] \
                [dict get $row point]_reference_seconds [format %.2f [dict get $row seconds]]
            continue
        }
        set tag [dict get $row point]_[string map {. p} [dict get $row step_ps]]ps
        lappend figures ${tag}_stage_ps [format %.3f [dict get $row stage_ps]] \
            ${tag}_path_pct [format %.4f [dict get $row path_pct]] \
            ${tag}_seconds [format %.2f [dict get $row seconds]]
    }
    return $figures
}

proc ::omrosense::adder::step_sections {rows} {
    set lines [list "## Steps" "" \
        "Each step against the reference, the worst stage gap of both launches in ps and percent, the worse launch's path gap and the run's ngspice time." "" \
        "| point | step ps | stage gap ps | stage gap % | path gap % | seconds |" "|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines [format "| %s | %s | %.3f | %.4f | %.4f | %.2f |" [dict get $row point] \
            [dict get $row step_ps] [dict get $row stage_ps] [dict get $row stage_pct] \
            [dict get $row path_pct] [dict get $row seconds]]
    }
    return [join $lines \n]
}
