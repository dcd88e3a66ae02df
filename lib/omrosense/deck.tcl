# ----------------------------------------------------------------------------
# deck.tcl        Deck templates, process block and provenance
# ----------------------------------------------------------------------------

package require sha256

namespace eval ::omrosense {
    variable ngspice {ngspice}
}

namespace eval ::omrosense::deck {
    variable dir       [file join $::omrosense::root decks]
    variable hashes    [dict create]
    variable reached   [dict create]
    variable version   ""
    variable max_width 10.0
}

# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

proc ::omrosense::deck::template {name} {
    variable dir
    return [::omrosense::kit::read_text [file join $dir $name.sp]]
}

proc ::omrosense::deck::fill {text values} {
    set map {}
    dict for {key value} $values {
        lappend map @${key}@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Za-z0-9_]+@} $text left]} {
        error "deck placeholder $left is not filled"
    }
    return $text
}

proc ::omrosense::deck::process_block {root dvtn_mv dvtp_mv tox {section mos_tt}} {
    set lines [list ".lib cornerMOSlv.lib $section"]
    dict for {name value} [::omrosense::kit::process_params $root $dvtn_mv $dvtp_mv $tox] {
        lappend lines [format ".param %-24s = %s" $name $value]
    }
    return [join $lines \n]
}

# Supply and half-supply text of a deck, from whole millivolts.
proc ::omrosense::deck::levels {supply_mv} {
    if {![string is integer -strict $supply_mv] || $supply_mv <= 0} {
        error "supply '$supply_mv' mV is not a positive whole number"
    }
    return [list [format %.3f [expr {$supply_mv / 1000.0}]] [format %.4f [expr {$supply_mv / 2000.0}]]]
}

# Model section and .options text of a point's seed: none runs mos_tt, a
# seed loads the kit's mismatch section and draws with that seed.
proc ::omrosense::deck::draws {seed} {
    if {$seed eq ""} {
        return [list mos_tt ""]
    }
    if {![::omrosense::measure::positive_integer $seed]} {
        error "seed '$seed' is not a positive integer"
    }
    return [list mos_tt_mismatch " seed=[::omrosense::measure::whole_number $seed]"]
}

# Supply, process and seed of a point, for progress lines.
proc ::omrosense::deck::point_text {point} {
    set seed ""
    dict with point {}
    set text "${supply_mv}mV ($dvtn_mv,$dvtp_mv mV, Tox $tox)"
    if {$seed ne ""} {
        append text " seed $seed"
    }
    return $text
}

# Fingers for a device of total width width_um: each at most 10 um, the
# upper end of the model's valid range.
proc ::omrosense::deck::fingers {width_um} {
    variable max_width
    if {![string is double -strict $width_um] || $width_um <= 0} {
        error "device width '$width_um' um is not a positive number"
    }
    return [expr {max(1, int(ceil($width_um / $max_width - 1e-9)))}]
}

# ----------------------------------------------------------------------------
# File digests
# ----------------------------------------------------------------------------

# coreutils hashes each file once a process, because tcllib's sha256 runs in
# pure Tcl and the OSDI files alone hold 2.2 MB.
proc ::omrosense::deck::file_sha256 {path} {
    variable hashes
    set path [file normalize $path]
    if {[dict exists $hashes $path]} {
        return [dict get $hashes $path]
    }
    if {![file readable $path]} {
        error "$path: file not found or not readable"
    }
    set line [exec sha256sum -- $path]
    set digest [lindex $line 0]
    if {![regexp {^[0-9a-f]{64}$} $digest]} {
        error "$path: sha256sum gave '$line'"
    }
    dict set hashes $path $digest
    return $digest
}

proc ::omrosense::deck::ngspice_version {} {
    variable version
    if {$version ne ""} {
        return $version
    }
    if {[catch {exec {*}$::omrosense::ngspice -v 2>@1} text]} {
        error "ngspice -v failed: $text"
    }
    if {![regexp {ngspice-([0-9A-Za-z.+-]+)} $text -> found]} {
        error "ngspice -v gave no version: $text"
    }
    set version ngspice-$found
    return $version
}

# ----------------------------------------------------------------------------
# Files a deck reaches
# ----------------------------------------------------------------------------

proc ::omrosense::deck::expand {root text} {
    return [string map [list \$PDK_ROOT [file dirname $root] \$PDK [file tail $root]] $text]
}

proc ::omrosense::deck::spiceinit_paths {root} {
    set text [::omrosense::kit::read_text [::omrosense::kit::spiceinit $root]]
    set search {}
    set osdi {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\**} $line]} {
            continue
        }
        if {[regexp {^setcs\s+sourcepath\s*=\s*\((.*)\)} $line -> list]} {
            foreach entry $list {
                if {$entry ne "\$sourcepath"} {
                    lappend search [expand $root $entry]
                }
            }
        } elseif {[regexp {^osdi\s+'?([^']+)'?} $line -> path]} {
            lappend osdi [expand $root [string trim $path]]
        }
    }
    return [dict create search $search osdi $osdi]
}

proc ::omrosense::deck::resolve {name from search} {
    set name [string trim $name {"'}]
    if {[file pathtype $name] eq "absolute"} {
        set candidates [list $name]
    } else {
        set candidates [list [file join $from $name]]
        foreach folder $search {
            lappend candidates [file join $folder $name]
        }
    }
    foreach path $candidates {
        if {[file isfile $path]} {
            return [file normalize $path]
        }
    }
    error "model file $name not found beside $from or on the sourcepath"
}

# Every file that .lib and .include reach from the text, nested ones too.
# A reached file is followed whole, so sections the deck does not load
# still count; that can only make the key stricter.
proc ::omrosense::deck::reached_files {root text} {
    variable reached

    # The list is kept for each set of .lib and .include lines, as the file
    # digests are, because every ring deck of a study reaches the same files.
    set memo [list [file normalize $root] \
        [regexp -all -inline -nocase -line {^\s*\.(?:inc(?:lude)?|lib)\s.*$} $text]]
    if {[dict exists $reached $memo]} {
        return [dict get $reached $memo]
    }

    set search [dict get [spiceinit_paths $root] search]
    set pending [list [list $text ""]]
    set seen {}
    while {[llength $pending]} {
        lassign [lindex $pending 0] body from
        set pending [lrange $pending 1 end]
        foreach line [split $body \n] {
            set name ""
            if {[regexp -nocase {^\s*\.inc(?:lude)?\s+(\S+)} $line -> name]} {
            } elseif {[regexp -nocase {^\s*\.lib\s+(\S+)\s+\S+} $line -> name]} {
            } else {
                continue
            }
            set path [resolve $name $from $search]
            if {$path in $seen} {
                continue
            }
            lappend seen $path
            lappend pending [list [::omrosense::kit::read_text $path] [file dirname $path]]
        }
    }
    dict set reached $memo $seen
    return $seen
}

proc ::omrosense::deck::kit_relative {root path} {
    set root [file normalize $root]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# ----------------------------------------------------------------------------
# Final deck
# ----------------------------------------------------------------------------

# The title line stays first, as ngspice takes it.  The comment lines below
# it make every key change with the simulator, the .spiceinit, the OSDI
# files and every model or cell netlist the deck reaches.
proc ::omrosense::deck::finish {root text} {
    set lines [split [string trimright $text \n] \n]
    set title [lindex $lines 0]
    set body  [join [lrange $lines 1 end] \n]
    if {![string match {\**} $title]} {
        error "deck does not start with a title line: $title"
    }

    # The models' TNOM is 27 C, ngspice's default too, so a deck without its
    # own .temp would run 2 K off the monitor's 25 C without a word.
    if {![regexp -nocase -line {^\s*\.temp\s+\S} $body]} {
        error "deck sets no .temp: $title"
    }

    set init  [::omrosense::kit::spiceinit $root]
    set paths [spiceinit_paths $root]
    set header [list $title]
    lappend header [format "* %-10s %s" simulator [ngspice_version]]
    lappend header [format "* %-10s %s  %s" spiceinit [file_sha256 $init] [kit_relative $root [file normalize $init]]]
    foreach path [dict get $paths osdi] {
        lappend header [format "* %-10s %s  %s" osdi [file_sha256 $path] [kit_relative $root [file normalize $path]]]
    }
    foreach path [reached_files $root $body] {
        lappend header [format "* %-10s %s  %s" model [file_sha256 $path] [kit_relative $root $path]]
    }
    return "[join $header \n]\n$body\n"
}
