# ----------------------------------------------------------------------------
# sta.tcl        OpenSTA worst path of the mapped rca8
# ----------------------------------------------------------------------------

foreach name {OMROSENSE_LIBERTY OMROSENSE_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

# Design
read_liberty $::env(OMROSENSE_LIBERTY)
read_verilog $::env(OMROSENSE_NETLIST)
link_design rca8

# Boundary conditions
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]

# The report states its units, so that its reader needs no assumption.
report_units

# Worst path
set ends [find_timing_paths -unconstrained -path_delay max -group_path_count 1]
if {[llength $ends] != 1} {
    error "expected one worst path, found [llength $ends]"
}
set worst [lindex $ends 0]
set from [[[$worst path] start_path] pin]
set to [$worst pin]

# Both launches of that path
foreach {edge option} {rise -rise_from fall -fall_from} {
    puts "launch $edge"
    report_checks -unconstrained -path_delay max $option $from -to $to \
        -fields {slew cap input_pins fanout} -digits 6
}
