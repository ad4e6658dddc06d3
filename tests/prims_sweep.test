# ============================================================================
# prims_sweep.test  The mirror sweep table against the prims configuration
# ============================================================================

package require tcltest 2.5

namespace eval ::prims_sweep_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

namespace eval ::prims_sweep_test {

proc text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

test sweep-judged {every cell of the sweep table is judged by signoff, and no other sweep cell} -body {
    variable root
    set table [regexp -all -inline -line {^prims_sweep_\d+} [text [file join $root layout prims_sweep.table]]]
    regexp {cells\s*=\s*\[([^\]]*)\]} [text [file join $root signoff prims.toml]] -> listed
    set judged [regexp -all -inline {prims_sweep_\d+} $listed]
    list [llength $table] [expr {[lsort $table] eq [lsort $judged]}]
} -result {22 1}

}

namespace eval ::prims_sweep_test {
    cleanupTests
}
