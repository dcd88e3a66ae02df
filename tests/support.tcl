# ----------------------------------------------------------------------------
# support.tcl        Shared test set-up: package, scratch kits
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set ::tests_dir [file dirname [file normalize [info script]]]
set ::project   [file dirname $::tests_dir]
lappend auto_path [file join $::project lib]
package require omrosense

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::shipped_root [::omrosense::kit::root]

# Scratch files go under build/ and are removed when the file ends.
set ::scratch_root [file join $::project build tests scratch-[pid]]
file mkdir $::scratch_root
rename ::tcltest::cleanupTests ::tcltest::cleanupTestsAfterScratch
proc ::tcltest::cleanupTests {args} {
    close $::pool_progress
    file delete -force -- $::scratch_root
    uplevel 1 [list ::tcltest::cleanupTestsAfterScratch {*}$args]
}
namespace import -force ::tcltest::cleanupTests

# Progress lines go to a file, because tcltest takes a test file's
# stderr for an error.
set ::pool_progress [open [file join $::scratch_root progress.txt] w]
::omrosense::pool::configure -progress $::pool_progress

proc scratch_dir {name} {
    set path [file join $::scratch_root $name-[clock microseconds]]
    file mkdir $path
    return $path
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a die built from the committed model's split fit, 9 stages a ring
proc model_rows {die dvtn_mv dvtp_mv tox {supplies {1080 1200 1320}}} {
    if {![info exists ::model]} {
        set ::model [::omrosense::model::read [file join $::project model sg13g2_rings.model]]
    }
    set rows {}
    foreach supply $supplies {
        foreach ring $::omrosense::rings::names {
            set delay [::omrosense::model::delay_ps $::model split $ring $supply $dvtn_mv $dvtp_mv $tox]
            lappend rows [dict create die $die supply_mv $supply ring $ring stages 9 \
                frequency_hz [expr {1e12 / (2 * 9 * $delay)}]]
        }
    }
    return $rows
}

# A measurement file of rows in the test file's scratch folder
proc write_dies {name rows} {
    return [::omrosense::measure::write [file join $::scratch $name.csv] $rows]
}

# A scratch kit: the Liberty headers (text ahead of the first cell) and the
# ngspice folder of the shipped kit, copied so that one file can be damaged.
proc scratch_kit {{name ihp-sg13g2}} {
    set pdk [scratch_dir pdk]
    set root [file join $pdk $name]
    set from $::shipped_root

    set libs [::omrosense::kit::liberty_dir $from]
    set target [file join $root libs.ref sg13g2_stdcell lib]
    file mkdir $target
    foreach path [glob -directory $libs *.lib] {
        set text [read_file $path]
        set cut [string first "cell (" $text]
        write_file [file join $target [file tail $path]] [string range $text 0 [expr {$cut - 1}]]
    }

    set ngspice [file join $root libs.tech ngspice]
    file mkdir $ngspice
    file copy [file join $from libs.tech ngspice models] [file join $ngspice models]
    file copy [file join $from libs.tech ngspice osdi] [file join $ngspice osdi]
    file copy [file join $from libs.tech ngspice .spiceinit] [file join $ngspice .spiceinit]
    return $root
}

# Replaces the first match of a pattern in a file of a scratch kit.
proc edit_file {path pattern replacement} {
    set text [read_file $path]
    if {![regsub -- $pattern $text $replacement text]} {
        error "edit_file: '$pattern' not found in $path"
    }
    write_file $path $text
}
