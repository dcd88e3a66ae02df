# ----------------------------------------------------------------------------
# synth.tcl        Yosys mapping of rca8 onto sg13g2_stdcell
# ----------------------------------------------------------------------------

foreach name {OMROSENSE_SOURCE OMROSENSE_LIBERTY OMROSENSE_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

# Generic synthesis
yosys read_slang $::env(OMROSENSE_SOURCE) --top rca8
yosys synth -top rca8 -flatten

# Cell mapping
yosys abc -liberty $::env(OMROSENSE_LIBERTY)
yosys opt_clean -purge

# Cell count and netlist
yosys stat
yosys write_verilog -noattr $::env(OMROSENSE_NETLIST)
