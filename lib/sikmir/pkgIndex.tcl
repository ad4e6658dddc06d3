# ============================================================================
# pkgIndex.tcl  Package index of the sikmir library
# ============================================================================

# common.tcl goes first, because it creates the namespace and provides the package
package ifneeded sikmir 0.1 "
    [list source [file join $dir common.tcl]]
    [list source [file join $dir unit.tcl]]
    [list source [file join $dir mirror.tcl]]
    [list source [file join $dir dense.tcl]]
    [list source [file join $dir ring.tcl]]
    [list source [file join $dir devices.tcl]]
    [list source [file join $dir assemble.tcl]]
    [list source [file join $dir write.tcl]]
"
