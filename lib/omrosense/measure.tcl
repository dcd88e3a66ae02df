# ----------------------------------------------------------------------------
# measure.tcl        Measurement files and the stage-delay conversion
# ----------------------------------------------------------------------------

package require csv

namespace eval ::omrosense::measure {
    variable columns     {die supply_mv ring stages frequency_hz}
    variable rings       {base pwide nwide}
    variable error_limit 20

    # the specification's limit on a run made again against its committed
    # run, percent
    variable sample_limit_pct 0.01
}

# ----------------------------------------------------------------------------
# Field checks
# ----------------------------------------------------------------------------

# Numbers are scanned as decimal text, because expr reads 010 as octal and
# 0x10 as hexadecimal.
proc ::omrosense::measure::whole_number {text} {
    if {![regexp {^[0-9]+$} $text]} {
        return ""
    }
    set digits [string trimleft $text 0]
    if {[string length $digits] > 9} {
        return ""
    }
    return [scan 0$digits %d]
}

proc ::omrosense::measure::positive_integer {text} {
    set value [whole_number $text]
    return [expr {$value ne "" && $value > 0}]
}

proc ::omrosense::measure::positive_number {text} {
    set pattern {^\+?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}
    if {![regexp $pattern $text]} {
        return 0
    }
    set value [scan $text %g]
    return [expr {$value > 0 && $value < Inf}]
}

# A finite decimal number, or an error naming what it was meant to be.
# Tcl's own test would let through hex, padding, NaN and Inf.
proc ::omrosense::measure::number {text what} {
    set pattern {^[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}
    if {![regexp $pattern $text]} {
        error "$what '$text' is not a number"
    }
    set value [scan $text %g]
    if {!($value > -Inf && $value < Inf)} {
        error "$what '$text' is not a finite number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Runs made again against committed runs
# ----------------------------------------------------------------------------

# Gap in percent between a fresh value and its committed one, whole
# nanopercent, so that a gap of exactly the limit does not read past it by
# rounding noise.
proc ::omrosense::measure::gap_pct {fresh stored} {
    set fresh  [number $fresh "fresh value"]
    set stored [number $stored "committed value"]
    if {$stored <= 0} {
        error "committed value '$stored' is not positive"
    }
    return [expr {round(abs($fresh - $stored) / $stored * 1e11) / 1e9}]
}

# A gap as printed for sign-off, six decimals rounded up, so that a gap
# just past the limit never prints as the limit itself.
proc ::omrosense::measure::gap_text {gap} {
    set nano  [expr {round([number $gap "gap"] * 1e9)}]
    if {$nano < 0} {
        error "gap '$gap' is negative"
    }
    set micro [expr {($nano + 999) / 1000}]
    return [format "%d.%06d" [expr {$micro / 1000000}] [expr {$micro % 1000000}]]
}

proc ::omrosense::measure::within_sample_limit {gap} {
    variable sample_limit_pct
    return [expr {round([number $gap "gap"] * 1e9) <= round($sample_limit_pct * 1e9)}]
}

# A path of - is standard input.
proc ::omrosense::measure::source_name {path} {
    if {$path eq "-"} {
        return "standard input"
    }
    return $path
}

proc ::omrosense::measure::fail {path line message} {
    tailcall refuse $path [list [list $line $message]]
}

# One error for a list of {line message}, shown in line order up to the
# error limit.  The error code names the line of the first one shown.
proc ::omrosense::measure::refuse {path problems} {
    variable error_limit

    set name     [source_name $path]
    set problems [lsort -integer -index 0 $problems]
    set shown    [lrange $problems 0 [expr {$error_limit - 1}]]
    set lines    [lmap problem $shown {
        lassign $problem line message
        format "%s line %s: %s" $name $line $message
    }]
    set more [expr {[llength $problems] - [llength $shown]}]
    if {$more == 1} {
        lappend lines "$name: 1 more error not shown"
    } elseif {$more > 1} {
        lappend lines "$name: $more more errors not shown"
    }

    return -code error -errorcode [list OMROSENSE MEASURE $path [lindex $shown 0 0]] \
        [join $lines \n]
}

# ----------------------------------------------------------------------------
# Stage delay
# ----------------------------------------------------------------------------

# A ring period holds one rising and one falling transition of every stage.
proc ::omrosense::measure::stage_delay_ps {stages frequency_hz} {
    if {![positive_integer $stages]} {
        error "stage count '$stages' is not a positive integer"
    }
    if {![positive_number $frequency_hz]} {
        error "frequency '$frequency_hz' Hz is not a positive number"
    }
    set stages    [whole_number $stages]
    set frequency [scan $frequency_hz %g]

    return [expr {1e12 / (2.0 * $stages * $frequency)}]
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

proc ::omrosense::measure::supply_list {supplies} {
    set values [lmap supply $supplies {whole_number $supply}]
    if {[llength $values] != 3 || [llength [lsort -unique $values]] != 3
            || "" in $values || 0 in $values} {
        error "supplies '$supplies' are not three distinct whole millivolt values"
    }
    return $values
}

proc ::omrosense::measure::read_lines {path} {
    if {$path eq "-"} {
        fconfigure stdin -encoding utf-8
        set text [::read stdin]
    } else {
        if {![file exists $path]} {
            error "$path: file not found"
        }
        if {[catch {open $path r} channel]} {
            error "$path: cannot be read ($channel)"
        }
        fconfigure $channel -encoding utf-8
        set text [::read $channel]
        close $channel
    }

    # Spreadsheet exports can start with a byte-order mark, which would
    # otherwise become part of the first column name.
    if {[string index $text 0] eq "\uFEFF"} {
        set text [string range $text 1 end]
    }
    return [split $text \n]
}

# A line whose first non-blank character is # is a comment.
proc ::omrosense::measure::comment {text} {
    return [expr {[string index [string trimleft $text] 0] eq "#"}]
}

# Fields of one row, checked in column order.  Returns a dict of die,
# supply_mv, ring, stages and frequency_hz as far as they were read, and
# problem, the first fault found or empty.
proc ::omrosense::measure::check_row {header values supplies} {
    variable rings

    if {[llength $values] != [llength $header]} {
        return [dict create problem "[llength $values] fields where the header has [llength $header]"]
    }
    set fields {}
    foreach name $header value $values {
        dict set fields $name $value
    }

    set die [dict get $fields die]
    if {$die eq ""} {
        return [dict create problem "die name is empty"]
    }
    set row [dict create die $die]

    set supply [whole_number [dict get $fields supply_mv]]
    if {$supply eq ""} {
        return [dict replace $row problem "supply '[dict get $fields supply_mv]' mV is not a whole number of millivolts"]
    }
    if {$supply ni $supplies} {
        return [dict replace $row problem "supply $supply mV is not one of [join $supplies {, }] mV"]
    }
    dict set row supply_mv $supply

    set ring [dict get $fields ring]
    if {$ring ni $rings} {
        return [dict replace $row problem "unknown ring '$ring', the rings are [join $rings {, }]"]
    }
    dict set row ring $ring

    set stages [dict get $fields stages]
    if {![positive_integer $stages]} {
        return [dict replace $row problem "stage count '$stages' is not a positive integer"]
    }
    dict set row stages [whole_number $stages]

    set written [dict get $fields frequency_hz]
    if {![positive_number $written]} {
        return [dict replace $row problem "frequency '$written' Hz is not a positive number"]
    }
    set frequency [scan $written %g]
    dict set row frequency_hz $frequency

    return [dict replace $row problem ""]
}

proc ::omrosense::measure::read {path supplies {ignored ""}} {
    variable columns
    variable rings

    set supplies [supply_list $supplies]
    set lines    [read_lines $path]

    # Header, after blank and comment lines
    set header {}
    set number 0
    foreach text $lines {
        incr number
        if {[string trim $text] ne "" && ![comment $text]} {
            set header [lmap name [csv::split $text] {string trim $name}]
            break
        }
    }
    if {$header eq ""} {
        fail $path 1 "file is empty"
    }
    set header_line $number
    set extra {}
    foreach name $header {
        if {$name ni $columns} {
            if {$name ni $extra} {
                lappend extra $name
            }
        } elseif {[llength [lsearch -all -exact $header $name]] > 1} {
            fail $path $header_line "column $name appears more than once"
        }
    }
    set missing [lmap name $columns {if {$name in $header} continue; set name}]
    if {[llength $missing] == 1} {
        fail $path $header_line "missing column $missing"
    } elseif {[llength $missing] > 1} {
        fail $path $header_line "missing columns [join $missing {, }]"
    }
    if {$ignored ne ""} {
        upvar 1 $ignored names
        set names $extra
    }

    # Rows
    set result   {}
    set first    {}
    set problems {}
    set doubted  {}
    set rows     0
    foreach text [lrange $lines $header_line end] {
        incr number
        if {[string trim $text] eq ""} {
            continue
        }
        set values  [lmap value [csv::split $text] {string trim $value}]
        set row     [check_row $header $values $supplies]
        set problem [dict get $row problem]

        # A commented-out row is skipped, but a row of a die named #...
        # reads the same, so a complete one is refused to avoid losing a die.
        if {[comment $text]} {
            if {$problem eq ""} {
                incr rows
                set column [lindex $header 0]
                set value  [lindex $values 0]
                if {$column eq "die"} {
                    set remedy "rename the die"
                } else {
                    set remedy "change the value"
                }
                lappend problems [list $number "$column '$value' starts with #, so its row would read as a comment; $remedy, or delete the row to leave it out"]
            }
            continue
        }
        incr rows

        if {$problem eq ""} {
            set die    [dict get $row die]
            set supply [dict get $row supply_mv]
            set ring   [dict get $row ring]
            if {[dict exists $result $die $supply $ring]} {
                set earlier [dict get $result $die $supply $ring line]
                set problem "die $die at $supply mV repeats ring $ring of line $earlier"
            }
        }

        # A refused row keeps its die and supply, as far as they were read,
        # out of the ring-set check, because it may have held the ring that
        # would be found missing.
        if {$problem ne ""} {
            lappend problems [list $number $problem]
            set key {}
            foreach name {die supply_mv} {
                if {[dict exists $row $name]} {
                    lappend key [dict get $row $name]
                }
            }
            dict set doubted $key 1
            continue
        }

        dict set result $die $supply $ring [dict create \
            stages [dict get $row stages] frequency_hz [dict get $row frequency_hz] line $number]
        if {![dict exists $first $die $supply]} {
            dict set first $die $supply $number
        }
    }
    if {!$rows} {
        fail $path [expr {$header_line + 1}] "no measurement rows after the header"
    }

    # Complete ring sets
    dict for {die bySupply} $result {
        dict for {supply byRing} $bySupply {
            if {[dict exists $doubted {}] || [dict exists $doubted [list $die]]
                    || [dict exists $doubted [list $die $supply]]} {
                continue
            }
            foreach ring $rings {
                if {![dict exists $byRing $ring]} {
                    lappend problems [list [dict get $first $die $supply] \
                        "die $die at $supply mV has no $ring ring"]
                    break
                }
            }
        }
    }

    if {[llength $problems]} {
        refuse $path $problems
    }
    return $result
}

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

proc ::omrosense::measure::write {path rows} {
    variable columns
    variable rings

    set lines [list [csv::join $columns]]
    set index 0
    foreach row $rows {
        incr index
        foreach name $columns {
            if {![dict exists $row $name]} {
                error "row $index has no $name"
            }
        }
        set die [dict get $row die]
        if {$die eq "" || [string first \n $die] >= 0 || [string first \r $die] >= 0} {
            error "row $index: die name '$die' is empty or spans lines"
        }
        if {[comment $die]} {
            error "row $index: die name '$die' starts with #, which the reader takes for a comment"
        }
        if {[whole_number [dict get $row supply_mv]] eq ""} {
            error "row $index: supply '[dict get $row supply_mv]' mV is not a whole number of millivolts"
        }
        if {[dict get $row ring] ni $rings} {
            error "row $index: unknown ring '[dict get $row ring]'"
        }
        if {![positive_integer [dict get $row stages]]} {
            error "row $index: stage count '[dict get $row stages]' is not a positive integer"
        }
        if {![positive_number [dict get $row frequency_hz]]} {
            error "row $index: frequency '[dict get $row frequency_hz]' Hz is not a positive number"
        }
        lappend lines [csv::join [list \
            $die \
            [whole_number [dict get $row supply_mv]] \
            [dict get $row ring] \
            [whole_number [dict get $row stages]] \
            [format %.10g [scan [dict get $row frequency_hz] %g]]]]
    }

    return [write_text $path [join $lines \n]\n]
}

# Written aside and renamed, so a crash leaves no partial file.
proc ::omrosense::measure::write_text {path text} {
    file mkdir [file dirname $path]
    set partial $path.tmp
    set channel [open $partial w]
    if {[catch {
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
        close $channel
    } message options]} {
        catch {close $channel}
        file delete $partial
        return -options $options $message
    }
    file rename -force $partial $path
    return $path
}

# ----------------------------------------------------------------------------
# Stage delays of a file
# ----------------------------------------------------------------------------

# Read in the caller's frame, so that a variable named for the ignored
# columns is set there.
proc ::omrosense::measure::stage_delays {path supplies {ignored ""}} {
    set measured [uplevel 1 [list ::omrosense::measure::read $path $supplies $ignored]]
    set delays {}
    dict for {die bySupply} $measured {
        dict for {supply byRing} $bySupply {
            dict for {ring row} $byRing {
                dict set delays $die $supply $ring \
                    [stage_delay_ps [dict get $row stages] [dict get $row frequency_hz]]
            }
        }
    }
    return $delays
}
