# ============================================================================
# pkgIndex.tcl  Package index of the sikmir library
# ============================================================================

package ifneeded sikmir 0.1 [list source [file join $dir sikmir.tcl]]
