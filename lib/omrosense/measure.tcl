# ----------------------------------------------------------------------------
# measure.tcl        Measurement files and the stage-delay conversion
# ----------------------------------------------------------------------------

package require csv

namespace eval ::omrosense::measure {
    variable columns {die supply_mv ring stages frequency_hz}
    variable rings   {base pwide nwide}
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

proc ::omrosense::measure::fail {path line message} {
    return -code error -errorcode [list OMROSENSE MEASURE $path $line] \
        "$path line $line: $message"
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
    if {![file exists $path]} {
        error "$path: file not found"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read ($channel)"
    }
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel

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

proc ::omrosense::measure::read {path supplies} {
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
    foreach name $header {
        if {$name ni $columns} {
            fail $path $header_line "unknown column '$name', the columns are [join $columns {, }]"
        }
        if {[llength [lsearch -all -exact $header $name]] > 1} {
            fail $path $header_line "column $name appears more than once"
        }
    }
    set missing [lmap name $columns {if {$name in $header} continue; set name}]
    if {[llength $missing] == 1} {
        fail $path $header_line "missing column $missing"
    } elseif {[llength $missing] > 1} {
        fail $path $header_line "missing columns [join $missing {, }]"
    }

    # Rows
    set result {}
    set first  {}
    foreach text [lrange $lines $header_line end] {
        incr number
        if {[string trim $text] eq "" || [comment $text]} {
            continue
        }
        set values [lmap value [csv::split $text] {string trim $value}]
        if {[llength $values] != [llength $header]} {
            fail $path $number "[llength $values] fields where the header has [llength $header]"
        }
        set fields {}
        foreach name $header value $values {
            dict set fields $name $value
        }

        set die [dict get $fields die]
        if {$die eq ""} {
            fail $path $number "die name is empty"
        }

        set supply [whole_number [dict get $fields supply_mv]]
        if {$supply eq ""} {
            fail $path $number "supply '[dict get $fields supply_mv]' mV is not a whole number of millivolts"
        }
        if {$supply ni $supplies} {
            fail $path $number "supply $supply mV is not one of [join $supplies {, }] mV"
        }

        set ring [dict get $fields ring]
        if {$ring ni $rings} {
            fail $path $number "unknown ring '$ring', the rings are [join $rings {, }]"
        }

        set stages [dict get $fields stages]
        if {![positive_integer $stages]} {
            fail $path $number "stage count '$stages' is not a positive integer"
        }
        set stages [whole_number $stages]

        set written [dict get $fields frequency_hz]
        if {![positive_number $written]} {
            fail $path $number "frequency '$written' Hz is not a positive number"
        }
        set frequency [scan $written %g]

        if {[dict exists $result $die $supply $ring]} {
            set earlier [dict get $result $die $supply $ring line]
            fail $path $number "die $die at $supply mV repeats ring $ring of line $earlier"
        }
        dict set result $die $supply $ring \
            [dict create stages $stages frequency_hz $frequency line $number]
        if {![dict exists $first $die $supply]} {
            dict set first $die $supply $number
        }
    }
    if {![dict size $result]} {
        fail $path [expr {$header_line + 1}] "no measurement rows after the header"
    }

    # Complete ring sets
    dict for {die bySupply} $result {
        dict for {supply byRing} $bySupply {
            foreach ring $rings {
                if {![dict exists $byRing $ring]} {
                    fail $path [dict get $first $die $supply] \
                        "die $die at $supply mV has no $ring ring"
                }
            }
        }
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

proc ::omrosense::measure::stage_delays {path supplies} {
    set delays {}
    dict for {die bySupply} [read $path $supplies] {
        dict for {supply byRing} $bySupply {
            dict for {ring row} $byRing {
                dict set delays $die $supply $ring \
                    [stage_delay_ps [dict get $row stages] [dict get $row frequency_hz]]
            }
        }
    }
    return $delays
}
