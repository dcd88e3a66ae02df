# ----------------------------------------------------------------------------
# study.tcl        Fit grid of the three rings
# ----------------------------------------------------------------------------

namespace eval ::omrosense::study {
    variable shifts_mv {-200 -150 -100 -50 0 50 100 150 200}
    variable toxes     {0.95 1.00 1.05}

    # Grid points share a pilot in blocks of three by three shifts.  The
    # block's fastest corner sets the step, because a positive shift slows
    # every ring, so the step stays under T/40 at every point of the block.
    variable block 3

    # the stage_formula limit, percent
    variable reference_limit_pct 0.1
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

proc ::omrosense::study::die_name {dvtn_mv dvtp_mv tox} {
    return [format "n%d_p%d_t%.2f" $dvtn_mv $dvtp_mv $tox]
}

# Grid points as dicts of die, dvtn_mv, dvtp_mv, tox and the pilot corner.
proc ::omrosense::study::grid {} {
    variable shifts_mv
    variable toxes
    variable block

    set points {}
    foreach tox $toxes {
        for {set i 0} {$i < [llength $shifts_mv]} {incr i} {
            set pilot_n [lindex $shifts_mv [expr {$i - $i % $block}]]
            for {set j 0} {$j < [llength $shifts_mv]} {incr j} {
                set pilot_p [lindex $shifts_mv [expr {$j - $j % $block}]]
                set dvtn [lindex $shifts_mv $i]
                set dvtp [lindex $shifts_mv $j]
                lappend points [dict create \
                    die      [die_name $dvtn $dvtp $tox] \
                    dvtn_mv  $dvtn \
                    dvtp_mv  $dvtp \
                    tox      $tox \
                    pilot_at [dict create dvtn_mv $pilot_n dvtp_mv $pilot_p tox $tox]]
            }
        }
    }
    return $points
}

# ----------------------------------------------------------------------------
# Process-point files
# ----------------------------------------------------------------------------

proc ::omrosense::study::write_csv {path columns rows} {
    set lines [list [csv::join $columns]]
    foreach row $rows {
        lappend lines [csv::join [lmap name $columns {dict get $row $name}]]
    }
    return [::omrosense::measure::write_text $path [join $lines \n]\n]
}

# Reads a CSV file with exactly the given columns into a list of dicts.
proc ::omrosense::study::read_csv {path columns} {
    set lines [::omrosense::measure::read_lines $path]
    set rows {}
    set header ""
    set number 0
    foreach text $lines {
        incr number
        if {[string trim $text] eq "" || [string index [string trim $text] 0] eq "#"} {
            continue
        }
        set fields [lmap field [csv::split $text] {string trim $field}]
        if {$header eq ""} {
            if {$fields ne $columns} {
                ::omrosense::measure::fail $path $number \
                    "header '[join $fields ,]' is not '[join $columns ,]'"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            ::omrosense::measure::fail $path $number \
                "[llength $fields] fields where [llength $columns] are expected"
        }
        set row [dict create line $number]
        foreach name $columns field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    if {$header eq ""} {
        ::omrosense::measure::fail $path 1 "file is empty"
    }
    return $rows
}

# A shift is decimal text within 1 V either way, because expr would read
# 0100 as octal and 0x64 as hexadecimal.
proc ::omrosense::study::shift_mv {text} {
    if {![regexp {^([-+]?)([0-9]+(?:\.[0-9]*)?|\.[0-9]+)$} $text -> sign digits]} {
        return ""
    }
    if {[regexp {^[0-9]+$} $digits]} {
        set value [::omrosense::measure::whole_number $digits]
        if {$value eq ""} {
            return ""
        }
    } else {
        set value [scan $digits %g]
    }
    if {$value > 1000} {
        return ""
    }
    return [expr {$sign eq "-" ? -$value : $value}]
}

# Process points by die, each field checked.
proc ::omrosense::study::read_points {path} {
    set points [dict create]
    foreach row [read_csv $path {die dvtn_mv dvtp_mv tox}] {
        dict with row {}
        foreach name {dvtn_mv dvtp_mv} {
            set value [shift_mv [set $name]]
            if {$value eq ""} {
                ::omrosense::measure::fail $path $line "$name '[set $name]' is not a shift in mV"
            }
            set $name $value
        }
        if {![::omrosense::measure::positive_number $tox] || $tox > 2} {
            ::omrosense::measure::fail $path $line "tox '$tox' is not an oxide ratio"
        }
        if {[dict exists $points $die]} {
            ::omrosense::measure::fail $path $line "die '$die' is listed twice"
        }
        dict set points $die [dict create dvtn_mv $dvtn_mv dvtp_mv $dvtp_mv tox $tox]
    }
    if {[dict size $points] == 0} {
        error "$path: no process points"
    }
    return $points
}

# ----------------------------------------------------------------------------
# Measurement of a set of process points
# ----------------------------------------------------------------------------

# Runs every ring at every supply at each process point and writes three
# files to the folder: points.csv (process point of each die), the
# measurement file frequencies.csv as a tester would write it, and
# direct.csv with the direct stage delay and time step of each run.  A
# point may carry steps (ring -> supply -> step in ps), stored by an earlier
# run, and then runs at them with no pilot.  Sizes and stage count default
# to the deck's own; the sizing choice gives each candidate's.
proc ::omrosense::study::measure {root folder points {sizes ""} {stages ""}} {
    set supplies [::omrosense::kit::supplies $root]
    set names    $::omrosense::rings::names
    if {$stages eq ""} {
        set stages $::omrosense::rings::simulated
    }

    set runs {}
    foreach point $points {
        foreach supply $supplies {
            foreach ring $names {
                set run [dict create ring $ring supply_mv $supply \
                    dvtn_mv [dict get $point dvtn_mv] dvtp_mv [dict get $point dvtp_mv] \
                    tox [dict get $point tox] stages $stages]
                if {[dict exists $point pilot_at]} {
                    dict set run pilot_at [dict get $point pilot_at]
                }
                if {[dict exists $point steps]} {
                    if {![dict exists $point steps $ring $supply]} {
                        error "point [dict get $point die] has no stored $ring step at $supply mV"
                    }
                    dict set run step_ps [dict get $point steps $ring $supply]
                }
                lappend runs $run
            }
        }
    }
    set measured [::omrosense::rings::measure $root $runs $sizes]
    if {[llength $measured] != [llength $runs]} {
        error "[llength $measured] results of [llength $runs] runs"
    }

    set frequencies {}
    set direct {}
    set index 0
    foreach point $points {
        foreach supply $supplies {
            foreach ring $names {
                set run [lindex $runs $index]
                set result [lindex $measured $index]
                incr index
                if {[dict exists $run step_ps] && [dict get $result step_ps] != [dict get $run step_ps]} {
                    error "run of [dict get $point die], $ring at $supply mV ran at [dict get $result step_ps] ps, not its stored [dict get $run step_ps] ps"
                }
                lappend frequencies [dict create die [dict get $point die] supply_mv $supply \
                    ring $ring stages $stages frequency_hz [dict get $result frequency_hz]]
                lappend direct [dict create die [dict get $point die] supply_mv $supply \
                    ring $ring direct_ps [format %.4f [dict get $result direct_ps]] \
                    step_ps [dict get $result step_ps] \
                    seconds [format %.3f [dict get $result seconds]]]
            }
        }
    }

    file mkdir $folder
    write_csv [file join $folder points.csv] {die dvtn_mv dvtp_mv tox} $points
    ::omrosense::measure::write [file join $folder frequencies.csv] $frequencies
    write_csv [file join $folder direct.csv] {die supply_mv ring direct_ps step_ps seconds} $direct
    return [dict create folder $folder runs [llength $measured] supplies $supplies]
}

# The grid is refused when any run's T from F and its direct stage delay
# differ by more than the stage_formula limit, because the fit would then
# take a miscounted period for a process effect.
proc ::omrosense::study::check_reference {reference} {
    variable reference_limit_pct
    lassign $reference error die supply ring
    if {$error > $reference_limit_pct} {
        error [format "grid run %s, %s ring at %d mV: T from F is %.4f %% off its direct stage delay, above %s %%" \
            $die $ring $supply $error $reference_limit_pct]
    }
    return $reference
}

proc ::omrosense::study::run {root folder} {
    set result [measure $root $folder [grid]]
    set reference [check_reference [reference_error $folder [dict get $result supplies]]]
    return [dict merge $result [dict create reference $reference]]
}

# ----------------------------------------------------------------------------
# Fit of the grid
# ----------------------------------------------------------------------------

# Stage delays of a measured folder through the decoder's reader and
# T = 1/(2nF): a dict ring -> supply -> list of {dvtn_mv dvtp_mv tox T}.
proc ::omrosense::study::samples {folder supplies} {
    set points [read_points [file join $folder points.csv]]
    set delays [::omrosense::measure::stage_delays [file join $folder frequencies.csv] $supplies]
    set out [dict create]
    dict for {die bySupply} $delays {
        if {![dict exists $points $die]} {
            error "[file join $folder frequencies.csv]: die '$die' has no process point"
        }
        dict with points $die {}
        dict for {supply byRing} $bySupply {
            dict for {ring delay} $byRing {
                set list {}
                if {[dict exists $out $ring $supply]} {
                    set list [dict get $out $ring $supply]
                }
                lappend list [list $dvtn_mv $dvtp_mv $tox $delay]
                dict set out $ring $supply $list
            }
        }
    }
    return $out
}

proc ::omrosense::study::header {table} {
    set header [dict get $table header]
    set out [dict create generator "bin/omrosense fit" input_digest [dict get $table digest]]
    foreach key [dict keys $::omrosense::grid::deck_keys] {
        dict set out $key [dict get $header $key]
    }
    dict set out region_edges_mv $::omrosense::fit::edges_mv
    dict set out fits $::omrosense::model::fits
    return $out
}

# Fits both forms for every ring and supply of a grid table and writes the
# model file.  The table alone decides the model, so the model that CI
# writes from the committed table is the committed model word for word.
proc ::omrosense::study::build_model {table path} {
    set supplies [dict get $table header supplies_mv]
    set samples [::omrosense::grid::samples $table]
    set tables [dict create]
    foreach fit $::omrosense::model::fits {
        foreach ring $::omrosense::rings::names {
            foreach supply $supplies {
                if {![dict exists $samples $ring $supply]} {
                    error "[dict get $table path]: no $ring ring at $supply mV"
                }
                dict for {region coefficients} [::omrosense::fit::tables [dict get $samples $ring $supply] $fit] {
                    dict set tables $fit $ring $supply $region $coefficients
                }
            }
        }
    }
    ::omrosense::model::write $path [header $table] $tables
    return $samples
}

# Worst relative error in percent of a model against samples, for each
# ring and supply: a dict ring -> supply -> {error_pct dvtn dvtp tox}.
proc ::omrosense::study::residuals {model fit samples} {
    set out [dict create]
    dict for {ring bySupply} $samples {
        dict for {supply list} $bySupply {
            set worst {-1 {} {} {}}
            foreach sample $list {
                lassign $sample dvtn dvtp tox delay
                set value [::omrosense::model::delay_ps $model $fit $ring $supply $dvtn $dvtp $tox]
                set error [expr {abs($value - $delay) / $delay * 100.0}]
                if {$error > [lindex $worst 0]} {
                    set worst [list $error $dvtn $dvtp $tox]
                }
            }
            dict set out $ring $supply $worst
        }
    }
    return $out
}

# ----------------------------------------------------------------------------
# Reference check
# ----------------------------------------------------------------------------

# Rows of a direct.csv file, each direct delay checked.
proc ::omrosense::study::read_direct {path} {
    set rows [read_csv $path {die supply_mv ring direct_ps step_ps seconds}]
    foreach row $rows {
        if {![::omrosense::measure::positive_number [dict get $row direct_ps]]} {
            ::omrosense::measure::fail $path [dict get $row line] \
                "direct delay '[dict get $row direct_ps]' ps is not a positive number"
        }
    }
    if {[llength $rows] == 0} {
        error "$path: no direct runs"
    }
    return $rows
}

# Worst gap in percent between T = 1/(2nF) of each run and its direct stage
# delay, with the die, supply and ring where it occurs.  The two come from
# different crossings of one run, so a crossing counted twice shows here.
proc ::omrosense::study::reference_error {folder supplies} {
    set delays [::omrosense::measure::stage_delays [file join $folder frequencies.csv] $supplies]
    set path [file join $folder direct.csv]
    set worst ""
    foreach row [read_direct $path] {
        dict with row {}
        if {![dict exists $delays $die $supply_mv $ring]} {
            ::omrosense::measure::fail $path $line "no frequency for $die, $ring at $supply_mv mV"
        }
        set period_ps [dict get $delays $die $supply_mv $ring]
        set error [expr {abs($period_ps - $direct_ps) / $direct_ps * 100.0}]
        if {$worst eq "" || $error > [lindex $worst 0]} {
            set worst [list $error $die $supply_mv $ring]
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Playback at unseen points
# ----------------------------------------------------------------------------

# Process points of a points file, in file order.
proc ::omrosense::study::point_list {path} {
    set out {}
    dict for {die point} [read_points $path] {
        lappend out [dict merge [dict create die $die] $point]
    }
    return $out
}

# Direct runs of a measured folder as dicts for model::playback.
proc ::omrosense::study::direct_runs {folder} {
    set points [read_points [file join $folder points.csv]]
    set path [file join $folder direct.csv]
    set runs {}
    foreach row [read_direct $path] {
        dict with row {}
        if {![dict exists $points $die]} {
            ::omrosense::measure::fail $path $line "die '$die' has no process point"
        }
        lappend runs [dict merge [dict get $points $die] [dict create \
            die $die ring $ring supply_mv $supply_mv direct_ps $direct_ps]]
    }
    return $runs
}

# Direct runs at the points of a file, played back through both fits of
# a model.
proc ::omrosense::study::validate {root model_path points_path folder} {
    set model [::omrosense::model::read $model_path]
    set measured [measure $root $folder [point_list $points_path]]
    return [playback_result $model $folder [dict get $measured runs] [dict get $measured supplies]]
}

# Both fits of a model played back against the direct runs of a folder.
proc ::omrosense::study::playback_result {model folder count supplies} {
    set runs [direct_runs $folder]
    set out [dict create runs $runs model $model count $count \
        reference [reference_error $folder $supplies]]
    foreach fit $::omrosense::model::fits {
        dict set out $fit [::omrosense::model::playback $model $fit $runs]
    }
    return $out
}

# ----------------------------------------------------------------------------
# Figures and report sections
# ----------------------------------------------------------------------------

proc ::omrosense::study::residual_figures {model samples} {
    set figures [list grid_points [llength [lindex [dict values [lindex [dict values $samples] 0]] 0]]]
    foreach fit $::omrosense::model::fits {
        set worst 0.0
        dict for {ring bySupply} [residuals $model $fit $samples] {
            dict for {supply entry} $bySupply {
                set worst [expr {max($worst, [lindex $entry 0])}]
            }
        }
        lappend figures fit_${fit}_worst_pct [format %.4f $worst]
    }
    return $figures
}

proc ::omrosense::study::fit_figures {model samples runs seconds reference} {
    set figures [list ring_runs $runs ngspice_runs [llength [lsort -unique $::omrosense::pool::ledger]] \
        reference_error_pct [format %.4f [lindex $reference 0]]]
    lappend figures {*}[residual_figures $model $samples]
    lappend figures study_seconds [format %.0f $seconds]
    return $figures
}

proc ::omrosense::study::where {dvtn dvtp tox} {
    return "($dvtn, $dvtp mV, Tox $tox)"
}

proc ::omrosense::study::fit_sections {model samples} {
    set whole [residuals $model whole $samples]
    set split [residuals $model split $samples]
    set lines [list "## Residual at the fitted points" "" \
        "The table below gives the worst relative error of each fit of the written model against the grid's stage delays (T = 1/(2nF) of each ring run), with the grid point where it occurs." "" \
        "| ring | supply (mV) | whole range (%) | at | split (%) | at |" "|---|---|---|---|---|---|"]
    foreach ring $::omrosense::rings::names {
        foreach supply [dict keys [dict get $whole $ring]] {
            lassign [dict get $whole $ring $supply] we wn wp wt
            lassign [dict get $split $ring $supply] se sn sp st
            lappend lines [format "| %s | %d | %.4f | %s | %.4f | %s |" $ring $supply \
                $we [where $wn $wp $wt] $se [where $sn $sp $st]]
        }
    }
    return [join $lines \n]
}

proc ::omrosense::study::playback_figures {result} {
    set split [dict get $result split worst]
    set whole [dict get $result whole worst]
    set bound_ps 0
    foreach run [dict get $result runs] {
        if {[dict get [::omrosense::model::playback_error 1.0 [dict get $run direct_ps]] bound] eq "ps"} {
            incr bound_ps
        }
    }
    return [list \
        playback_worst_pct       [format %.4f [dict get $split score_pct]] \
        playback_whole_range_pct [format %.4f [dict get $whole score_pct]] \
        reference_error_pct      [format %.4f [lindex [dict get $result reference] 0]] \
        playback_runs            [llength [dict get $result runs]] \
        playback_runs_2ps_bound  $bound_ps]
}

proc ::omrosense::study::playback_sections {result} {
    set points [dict create]
    foreach run [dict get $result runs] {
        dict set points [dict get $run die] [where [dict get $run dvtn_mv] [dict get $run dvtp_mv] [dict get $run tox]]
    }
    set lines [list "## Playback at the unseen points" "" \
        "The committed model is played back against the direct stage delay of each run at the 40 unseen points. The score is the error in percent where 5 % of the delay is at least 2 ps, and the error scaled to 2 ps otherwise, so 5 is the limit either way." ""]
    foreach fit $::omrosense::model::fits {
        set worst [dict get $result $fit worst]
        lappend lines [format "Worst of the %s fit: %.4f %% (%s bound) at %s %s, %s ring, %d mV, model %.3f ps against %.3f ps direct." \
            $fit [dict get $worst score_pct] [expr {[dict get $worst bound] eq "pct" ? "5 %" : "2 ps"}] \
            [dict get $worst die] [dict get $points [dict get $worst die]] [dict get $worst ring] \
            [dict get $worst supply_mv] [dict get $worst model_ps] [dict get $worst direct_ps]] ""
    }
    lassign [dict get $result reference] error die supply ring
    lappend lines [format "The reference check compares T = 1/(2nF) of every run with its direct stage delay. Its worst is %.4f %% at %s %s, %s ring, %d mV." \
        $error $die [dict get $points $die] $ring $supply] ""
    lappend lines "The table below gives the worst error of each ring and supply." "" \
        "| ring | supply (mV) | whole range (%) | at | split (%) | at |" "|---|---|---|---|---|---|"
    set whole [dict get $result whole each]
    set split [dict get $result split each]
    foreach ring $::omrosense::rings::names {
        foreach supply [dict keys [dict get $whole $ring]] {
            set w [dict get $whole $ring $supply]
            set s [dict get $split $ring $supply]
            lappend lines [format "| %s | %d | %.4f | %s | %.4f | %s |" $ring $supply \
                [dict get $w score_pct] [dict get $w die] [dict get $s score_pct] [dict get $s die]]
        }
    }
    return [join $lines \n]
}
