# ----------------------------------------------------------------------------
# kit.tcl        Kit readers: supplies, process knobs, flat-band
# ----------------------------------------------------------------------------

namespace eval ::omrosense::kit {
    variable name    ihp-sg13g2
    variable cells   sg13g2_stdcell
    variable lvnames {nmos sg13g2_lv_nmos pmos sg13g2_lv_pmos}
}

# ----------------------------------------------------------------------------
# Kit location
# ----------------------------------------------------------------------------

proc ::omrosense::kit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc ::omrosense::kit::root {{kit ""}} {
    variable name
    if {$kit eq ""} {
        set kit $name
    }
    set path [file join [pdk_root] $kit]
    if {![file isdirectory $path]} {
        error "kit $kit not found: $path is not a folder"
    }
    set models [file join $path libs.tech ngspice models]
    if {![file isdirectory $models]} {
        error "kit $kit has no ngspice models: $models is not a folder"
    }
    return $path
}

proc ::omrosense::kit::models_dir {root} {
    return [file join $root libs.tech ngspice models]
}

proc ::omrosense::kit::spiceinit {root} {
    return [file join $root libs.tech ngspice .spiceinit]
}

proc ::omrosense::kit::liberty_dir {root} {
    variable cells
    return [file join $root libs.ref $cells lib]
}

proc ::omrosense::kit::read_text {path} {
    if {![file exists $path]} {
        error "$path: file not found"
    }
    if {![file isfile $path]} {
        error "$path: cannot be read (not a file)"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read ($channel)"
    }
    if {[catch {read $channel} text]} {
        close $channel
        error "$path: cannot be read ($text)"
    }
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Whole millivolts
# ----------------------------------------------------------------------------

# Volts are converted from the decimal text, never through a double, so
# that 1.08 and 1.32 land exactly on the 10 % bound around 1.20.
proc ::omrosense::kit::millivolts {text} {
    if {![regexp {^\s*([0-9]+)(?:\.([0-9]+))?\s*$} $text -> whole fraction]} {
        error "'$text' is not a voltage"
    }
    set fraction [string trimright $fraction 0]
    if {[string length $fraction] > 3} {
        error "'$text' V is not a whole number of millivolts"
    }
    set fraction [string range "${fraction}000" 0 2]
    return [expr {[scan $whole %d] * 1000 + [scan $fraction %d]}]
}

# ----------------------------------------------------------------------------
# Liberty headers
# ----------------------------------------------------------------------------

# Reads the library-level attributes ahead of the first cell group.
proc ::omrosense::kit::liberty_header {path} {
    set text [read_text $path]
    set cut [string first "cell (" $text]
    if {$cut > 0} {
        set text [string range $text 0 $cut]
    }

    if {![regexp -line {^\s*library\s*\(\s*([^)\s]+)\s*\)} $text -> library]} {
        error "$path: no library group"
    }
    if {![regexp {\mnom_voltage\s*:\s*([^;\s]+)\s*;} $text -> nominal]} {
        error "$path: header has no nom_voltage"
    }
    if {![regexp {\mnom_temperature\s*:\s*([^;\s]+)\s*;} $text -> temperature]} {
        error "$path: header has no nom_temperature"
    }
    if {![regexp {operating_conditions\s*\(\s*([^)\s]+)\s*\)\s*\{([^\}]*)\}} $text -> conditions body]} {
        error "$path: header has no operating_conditions group"
    }
    if {![regexp {\mvoltage\s*:\s*([^;\s]+)\s*;} $body -> voltage]} {
        error "$path: operating_conditions $conditions has no voltage"
    }

    if {[catch {millivolts $nominal} nominal_mv]} {
        error "$path: nom_voltage $nominal_mv"
    }
    if {[catch {millivolts $voltage} voltage_mv]} {
        error "$path: operating_conditions voltage $voltage_mv"
    }
    if {$nominal_mv != $voltage_mv} {
        error "$path: nom_voltage $nominal_mv mV disagrees with operating_conditions $conditions voltage $voltage_mv mV"
    }

    return [dict create library $library file $path supply_mv $nominal_mv \
        temperature $temperature conditions $conditions]
}

# Corner files are sg13g2_stdcell_<typ|slow|fast>_<v>V_<t>C.lib.  The
# typical corner of lowest supply is nominal, and the slow and fast corners
# within 10 % of it are the low and high supplies.
proc ::omrosense::kit::corners {root} {
    variable cells
    set folder [liberty_dir $root]
    if {![file isdirectory $folder]} {
        error "$folder: Liberty folder not found"
    }
    set files [lsort [glob -nocomplain -directory $folder ${cells}_*.lib]]
    if {[llength $files] == 0} {
        error "$folder: no ${cells} Liberty corners"
    }

    set headers {}
    foreach path $files {
        set tail [file tail $path]
        if {![regexp "^${cells}_(typ|slow|fast)_" $tail -> role]} {
            continue
        }
        set header [liberty_header $path]
        dict set header role $role
        lappend headers $header
    }

    set typical {}
    foreach header $headers {
        if {[dict get $header role] ne "typ"} {
            continue
        }
        if {$typical eq "" || [dict get $header supply_mv] < [dict get $typical supply_mv]} {
            set typical $header
        }
    }
    if {$typical eq ""} {
        error "$folder: no typical Liberty corner"
    }
    set nominal [dict get $typical supply_mv]

    set chosen [dict create typ $typical]
    foreach role {slow fast} {
        set found {}
        foreach header $headers {
            if {[dict get $header role] ne $role} {
                continue
            }
            set offset [expr {abs([dict get $header supply_mv] - $nominal)}]
            if {$offset * 10 <= $nominal} {
                if {$found ne ""} {
                    error "$folder: two $role corners within 10 % of $nominal mV:\
                        [file tail [dict get $found file]] and [file tail [dict get $header file]]"
                }
                set found $header
            }
        }
        if {$found eq ""} {
            error "$folder: no $role Liberty corner within 10 % of $nominal mV"
        }
        dict set chosen $role $found
    }
    return $chosen
}

# Low, nominal and high supply in mV.
proc ::omrosense::kit::supplies {root} {
    set chosen [corners $root]
    set result {}
    foreach role {slow typ fast} {
        lappend result [dict get $chosen $role supply_mv]
    }
    if {!([lindex $result 0] < [lindex $result 1] && [lindex $result 1] < [lindex $result 2])} {
        error "[liberty_dir $root]: supplies $result are not low, nominal, high"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Process knobs
# ----------------------------------------------------------------------------

# The .param lines of one section of a corner library.
proc ::omrosense::kit::section_params {path section} {
    set text [read_text $path]
    set inside 0
    set found 0
    set params [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$section\\s*$" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [regexp -nocase "^\\.endl\\M" $line]} {
            set inside 0
            continue
        }
        if {$inside && [regexp -nocase {^\.param\s+([A-Za-z0-9_]+)\s*=\s*(\S+)} $line -> key value]} {
            dict set params [string tolower $key] $value
        }
    }
    if {!$found} {
        error "$path: no .LIB $section section"
    }
    if {[dict size $params] == 0} {
        error "$path: section $section has no .param lines"
    }
    return $params
}

proc ::omrosense::kit::knobs {root} {
    variable lvnames
    set path [file join [models_dir $root] cornerMOSlv.lib]
    set params [section_params $path mos_tt]
    set result [dict create]
    dict for {type prefix} $lvnames {
        foreach knob {vfbo toxo toxovo} {
            set key ${prefix}_$knob
            if {![dict exists $params $key]} {
                error "$path: mos_tt has no $key"
            }
            set value [dict get $params $key]
            if {![string is double -strict $value]} {
                error "$path: mos_tt $key = $value is not a number"
            }
            dict set result $key $value
        }
    }
    return $result
}

# Flat-band magnitude that each vfbo factor multiplies, in V.  Every model
# bin must carry the same value.
proc ::omrosense::kit::flatband {root} {
    variable lvnames
    set path [file join [models_dir $root] sg13g2_moslv_parm.lib]
    set text [read_text $path]
    set result [dict create]
    dict for {type prefix} $lvnames {
        set pattern "vfbo\\s*=\\s*'\\s*(-?\[0-9.eE+-\]+)\\s*\\*\\s*${prefix}_vfbo\\s*'"
        set magnitudes {}
        foreach {match value} [regexp -all -inline -nocase -- $pattern $text] {
            lappend magnitudes [expr {abs($value)}]
        }
        set magnitudes [lsort -unique -real $magnitudes]
        if {[llength $magnitudes] == 0} {
            error "$path: no vfbo scaled by ${prefix}_vfbo"
        }
        if {[llength $magnitudes] > 1} {
            error "$path: ${prefix}_vfbo scales unequal flat-band values $magnitudes"
        }
        dict set result $type [lindex $magnitudes 0]
    }
    return $result
}

# The .param overrides that place a process point: threshold shifts in mV
# (positive is a larger magnitude, so slower) and the oxide ratio.
proc ::omrosense::kit::process_params {root dvtn_mv dvtp_mv tox} {
    variable lvnames
    foreach {label value} [list ΔVtn $dvtn_mv ΔVtp $dvtp_mv Tox $tox] {
        if {![string is double -strict $value]} {
            error "$label '$value' is not a number"
        }
    }
    if {$tox <= 0} {
        error "Tox ratio $tox is not positive"
    }
    set flat  [flatband $root]
    set shift [dict create nmos $dvtn_mv pmos $dvtp_mv]
    set params [dict create]
    dict for {type prefix} $lvnames {
        set factor [expr {1.0 - [dict get $shift $type] / 1000.0 / [dict get $flat $type]}]
        dict set params ${prefix}_vfbo   [format %.6f $factor]
        dict set params ${prefix}_toxo   [format %.6f $tox]
        dict set params ${prefix}_toxovo [format %.6f $tox]
    }
    return $params
}
