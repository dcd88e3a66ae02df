# ----------------------------------------------------------------------------
# deck.test        Deck templates, fingers and provenance
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::nominal [dict create ring base supply_mv 1200 dvtn_mv 0 dvtp_mv 0 tox 1.00 stages 5]

# Every lv device line of a deck as {width_um fingers}.
proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {sg13_lv_[np]mos\s+w=([0-9.]+)u\s+l=[0-9.]+u\s+ng=([0-9]+)} $line -> width fingers]} {
            lappend found [list $width $fingers]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

test deck-fill-1 {placeholders are replaced} -body {
    ::omrosense::deck::fill "w=@WN@u ng=@NG@" {WN 0.3 NG 1}
} -result {w=0.3u ng=1}

test deck-fill-2 {a placeholder left unfilled is an error} -body {
    ::omrosense::deck::fill "w=@WN@u ng=@NG@" {WN 0.3}
} -returnCodes error -result {deck placeholder @NG@ is not filled}

test deck-process-1 {the overrides follow the .lib line} -body {
    set lines [split [::omrosense::deck::process_block $::shipped_root 100 -50 1.05] \n]
    list [lindex $lines 0] [llength $lines] [lindex $lines 1]
} -result {{.lib cornerMOSlv.lib mos_tt} 7 {.param sg13g2_lv_nmos_vfbo      = 0.893969}}

# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------

test deck-fingers-1 {fingers at and just past each 10 um step} -body {
    lmap width {0.3 10 10.001 18 20 20.5} {::omrosense::deck::fingers $width}
} -result {1 1 2 2 2 3}

test deck-fingers-2 {a width that is not positive is refused} -body {
    list [catch {::omrosense::deck::fingers 0}] [catch {::omrosense::deck::fingers 1u}]
} -result {1 1}

test deck-fingers-3 {no generated device has w/ng above 10 um} -body {
    set checked 0
    set split 0
    foreach m {4 10 30} {
        foreach k {1 20} {
            foreach wn {0.30 0.50} {
                set sizes [dict create wn $wn wp [expr {2 * $wn}] l 0.13 m $m k $k]
                foreach ring {base pwide nwide} {
                    set text [::omrosense::rings::deck $::shipped_root \
                        [dict replace $::nominal ring $ring] full 2.0 1000.0 $sizes]
                    foreach device [devices $text] {
                        lassign $device width fingers
                        if {$width / $fingers > 10.0} {
                            error "$ring m=$m k=$k wn=$wn: w=${width}u over ng=$fingers"
                        }
                        if {$fingers > 1} {
                            incr split
                        }
                        incr checked
                    }
                }
            }
        }
    }
    list $checked [expr {$split > 0}]
} -result {144 1}

test deck-fingers-4 {the 18 um pwide driver at m 30 is drawn as two fingers} -body {
    set sizes {wn 0.30 wp 0.60 l 0.13 m 30 k 4}
    set text [::omrosense::rings::deck $::shipped_root [dict replace $::nominal ring pwide] full 2.0 1000.0 $sizes]
    regexp -inline {xdp[^\n]*} $text
} -result {{xdp  out  in  vdd vdd sg13_lv_pmos w=18u  l=0.13u ng=2  m=1}}

# ----------------------------------------------------------------------------
# Ring deck
# ----------------------------------------------------------------------------

test deck-ring-1 {ring widths of the three rings} -body {
    lmap ring {base pwide nwide} {::omrosense::rings::widths $ring {wn 0.30 wp 0.60 l 0.13 m 10 k 4}}
} -result {{0.30 0.60} {0.30 6.0} {3.0 0.60}}

test deck-ring-2 {an even ring is refused} -body {
    ::omrosense::rings::deck $::shipped_root [dict replace $::nominal stages 6] full 2.0 1000.0
} -returnCodes error -result {ring of 6 stages: need an odd count of at least 3}

test deck-ring-3 {alternating start with the defect at n1} -body {
    set text [::omrosense::rings::deck $::shipped_root $::nominal full 2.0 1000.0]
    regexp -inline {\.ic[^\n]*} $text
} -result {{.ic v(n1)=0 v(n2)=1.2 v(n3)=0 v(n4)=1.2 v(n5)=0}}

# ----------------------------------------------------------------------------
# Provenance
# ----------------------------------------------------------------------------

test deck-finish-1 {title first, then the simulator and every file hashed} -body {
    set text [::omrosense::rings::deck $::shipped_root $::nominal full 2.0 1000.0]
    set lines [split $text \n]
    set kinds {}
    foreach line [lrange $lines 1 12] {
        lappend kinds [lindex $line 1]
    }
    list [string match {\* ring base, 5 stages, 1200 mV*} [lindex $lines 0]] $kinds \
        [expr {[lsearch -glob $lines {* model *libs.tech/ngspice/models/sg13g2_moslv_parm.lib}] > 0}]
} -result {1 {simulator spiceinit osdi osdi osdi osdi model model model model model model} 1}

test deck-finish-2 {a deck without a title line is refused} -body {
    ::omrosense::deck::finish $::shipped_root ".temp 25\n.end"
} -returnCodes error -match glob -result {deck does not start with a title line*}

test deck-finish-3 {a deck without .temp is refused} -body {
    ::omrosense::deck::finish $::shipped_root "* title\n.end"
} -returnCodes error -result {deck sets no .temp: * title}

test deck-finish-4 {an include that is not found is an error} -body {
    ::omrosense::deck::finish $::shipped_root "* title\n.temp 25\n.include nosuch_models.lib\n.end"
} -returnCodes error -match glob -result {model file nosuch_models.lib not found*}

test deck-finish-5 {one byte changed in a copied model file changes the key} -body {
    set copy    [scratch_kit]
    set changed [scratch_kit]
    edit_file [file join [::omrosense::kit::models_dir $changed] sg13g2_moslv_parm.lib] {epsroxo       =  3.9 } {epsroxo       =  3.8 }
    set keys {}
    foreach root [list $::shipped_root $copy $changed] {
        lappend keys [::omrosense::pool::key [::omrosense::rings::deck $root $::nominal full 2.0 1000.0]]
    }
    list [expr {[lindex $keys 0] eq [lindex $keys 1]}] [expr {[lindex $keys 1] eq [lindex $keys 2]}]
} -result {1 0}

test deck-finish-6 {a changed .spiceinit changes the key} -body {
    set copy    [scratch_kit]
    set changed [scratch_kit]
    set path [::omrosense::kit::spiceinit $changed]
    write_file $path "[read_file $path]\n*option klu\n"
    set keys {}
    foreach root [list $copy $changed] {
        lappend keys [::omrosense::pool::key [::omrosense::rings::deck $root $::nominal full 2.0 1000.0]]
    }
    expr {[lindex $keys 0] eq [lindex $keys 1]}
} -result 0

cleanupTests
