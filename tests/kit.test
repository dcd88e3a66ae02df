# ----------------------------------------------------------------------------
# kit.test        Kit readers: supplies, knobs, flat-band
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

proc libfile {root corner} {
    return [file join [::omrosense::kit::liberty_dir $root] sg13g2_stdcell_$corner.lib]
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

test kit-supplies-1 {shipped headers give the three core supplies} -body {
    ::omrosense::kit::supplies $::shipped_root
} -result {1080 1200 1320}

test kit-supplies-2 {the chosen corner files} -body {
    set chosen [::omrosense::kit::corners $::shipped_root]
    lmap role {slow typ fast} {dict get $chosen $role library}
} -result {sg13g2_stdcell_slow_1p08V_125C sg13g2_stdcell_typ_1p20V_25C sg13g2_stdcell_fast_1p32V_m40C}

test kit-supplies-3 {nom_voltage 1 mV off its operating_conditions fails} -body {
    set root [scratch_kit]
    edit_file [libfile $root typ_1p20V_25C] {nom_voltage : 1.2;} {nom_voltage : 1.201;}
    ::omrosense::kit::supplies $root
} -returnCodes error -match glob -result {*sg13g2_stdcell_typ_1p20V_25C.lib: nom_voltage 1201 mV disagrees with operating_conditions * voltage 1200 mV}

test kit-supplies-4 {operating_conditions 1 mV off nom_voltage fails too} -body {
    set root [scratch_kit]
    edit_file [libfile $root slow_1p08V_125C] {\mvoltage : 1.08;} {voltage : 1.079;}
    ::omrosense::kit::supplies $root
} -returnCodes error -match glob -result {*slow_1p08V_125C.lib: nom_voltage 1080 mV disagrees*1079 mV}

test kit-supplies-5 {a missing Liberty file is named} -body {
    ::omrosense::kit::liberty_header [libfile $::shipped_root nosuch_1p00V_25C]
} -returnCodes error -match glob -result {*sg13g2_stdcell_nosuch_1p00V_25C.lib: file not found}

test kit-supplies-6 {without the 1.08 V file no slow corner is within 10 %} -body {
    set root [scratch_kit]
    file delete [libfile $root slow_1p08V_125C]
    ::omrosense::kit::supplies $root
} -returnCodes error -match glob -result {*lib: no slow Liberty corner within 10 % of 1200 mV}

test kit-supplies-7 {a header without nom_voltage fails, naming the file} -body {
    set root [scratch_kit]
    edit_file [libfile $root fast_1p32V_m40C] {nom_voltage : 1.32;} {}
    ::omrosense::kit::supplies $root
} -returnCodes error -match glob -result {*fast_1p32V_m40C.lib: header has no nom_voltage}

test kit-supplies-8 {a fast corner just past 10 % is not taken} -body {
    set root [scratch_kit]
    edit_file [libfile $root fast_1p32V_m40C] {nom_voltage : 1.32;} {nom_voltage : 1.321;}
    edit_file [libfile $root fast_1p32V_m40C] {\mvoltage : 1.32;} {voltage : 1.321;}
    ::omrosense::kit::supplies $root
} -returnCodes error -match glob -result {*no fast Liberty corner within 10 % of 1200 mV}

test kit-supplies-9 {an unreadable header is an error that names it} -body {
    set root [scratch_kit]
    file delete [libfile $root typ_1p20V_25C]
    file mkdir [libfile $root typ_1p20V_25C]
    ::omrosense::kit::supplies $root
} -returnCodes error -match glob -result {*typ_1p20V_25C.lib: cannot be read*}

test kit-supplies-10 {a garbled nom_voltage fails} -body {
    set root [scratch_kit]
    edit_file [libfile $root typ_1p20V_25C] {nom_voltage : 1.2;} {nom_voltage : 1.2x;}
    ::omrosense::kit::supplies $root
} -returnCodes error -match glob -result {*typ_1p20V_25C.lib: nom_voltage '1.2x' is not a voltage}

test kit-millivolts-1 {decimal volts to whole millivolts} -body {
    lmap text {1.08 1.2 1.32 0.9 1.5 1.500} {::omrosense::kit::millivolts $text}
} -result {1080 1200 1320 900 1500 1500}

test kit-millivolts-2 {a fraction of a millivolt is refused} -body {
    ::omrosense::kit::millivolts 1.0805
} -returnCodes error -result {'1.0805' V is not a whole number of millivolts}

# ----------------------------------------------------------------------------
# Kit root
# ----------------------------------------------------------------------------

test kit-root-1 {the made-up kit name nokit fails} -body {
    ::omrosense::kit::root nokit
} -returnCodes error -match glob -result {kit nokit not found: */nokit is not a folder}

test kit-root-2 {PDK_ROOT unset fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    ::omrosense::kit::root
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

# ----------------------------------------------------------------------------
# Knobs and flat-band
# ----------------------------------------------------------------------------

test kit-knobs-1 {mos_tt knobs are all 1} -body {
    dict values [::omrosense::kit::knobs $::shipped_root]
} -result {1.0 1.0000 1.0000 1.0 1.0000 1.0000}

test kit-knobs-2 {a mos_tt section without the pMOS vfbo fails} -body {
    set root [scratch_kit]
    set path [file join [::omrosense::kit::models_dir $root] cornerMOSlv.lib]
    edit_file $path {(\.LIB mos_tt\n(?:[^\n]*\n)*?)\s*\.param sg13g2_lv_pmos_vfbo[^\n]*\n} {\1}
    ::omrosense::kit::knobs $root
} -returnCodes error -match glob -result {*cornerMOSlv.lib: mos_tt has no sg13g2_lv_pmos_vfbo}

test kit-knobs-3 {a missing cornerMOSlv.lib is named} -body {
    set root [scratch_kit]
    file delete [file join [::omrosense::kit::models_dir $root] cornerMOSlv.lib]
    ::omrosense::kit::knobs $root
} -returnCodes error -match glob -result {*cornerMOSlv.lib: file not found}

test kit-flatband-1 {flat-band magnitudes read from the parameter file} -body {
    ::omrosense::kit::flatband $::shipped_root
} -result {nmos 0.94312 pmos 0.88703}

test kit-flatband-2 {bins that disagree are refused} -body {
    set root [scratch_kit]
    set path [file join [::omrosense::kit::models_dir $root] sg13g2_moslv_parm.lib]
    edit_file $path {'-0.88703\*sg13g2_lv_pmos_vfbo'} {'-0.88704*sg13g2_lv_pmos_vfbo'}
    ::omrosense::kit::flatband $root
} -returnCodes error -match glob -result {*sg13g2_lv_pmos_vfbo scales unequal flat-band values 0.88703 0.88704}

# Hand values: 1 - 0.100 / 0.94312 = 0.893969, 1 + 0.050 / 0.88703 = 1.056368.
test kit-process-1 {vfbo factors against a hand calculation} -body {
    set params [::omrosense::kit::process_params $::shipped_root 100 -50 1.05]
    list [dict get $params sg13g2_lv_nmos_vfbo] [dict get $params sg13g2_lv_pmos_vfbo] \
        [dict get $params sg13g2_lv_nmos_toxo] [dict get $params sg13g2_lv_pmos_toxovo]
} -result {0.893969 1.056368 1.050000 1.050000}

test kit-process-2 {a non-numeric shift is refused} -body {
    ::omrosense::kit::process_params $::shipped_root 10x 0 1.0
} -returnCodes error -result {ΔVtn '10x' is not a number}

cleanupTests
