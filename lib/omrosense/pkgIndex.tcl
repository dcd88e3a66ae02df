# ----------------------------------------------------------------------------
# pkgIndex.tcl        Package index for omrosense
# ----------------------------------------------------------------------------

package ifneeded omrosense 0.1 [list source [file join $dir omrosense.tcl]]
