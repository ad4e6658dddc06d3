# ============================================================================
# prims.tcl  Generated test instances of the matched primitives
# ============================================================================

lappend auto_path [file join [pwd] lib]
package require sikmir

set units build/sizing/units.tcl
set sweep layout/prims_sweep.table
set out   build/prims

if {![file readable $units]} {
    puts stderr "prims: $units is missing; run the sizing script first"
    exit 1
}
source $units
if {[catch {
    drc off

    # ---------------------------------------------------------------- n 1:4 mirror

    sikmir::mirror n $sizing(n,w) $sizing(n,l) {1 4} \
        -name prims_nmirror_1_4 -sensitive 1
    sikmir::guard_ring prims_nmirror_1_4
    sikmir::write_cell prims_nmirror_1_4 $out

    # ---------------------------------------------------------------- p reference mirror of flash3

    sikmir::mirror p $sizing(p,w) $sizing(p,l) {1 1 2 3 4 5 6 7} \
        -name prims_pmirror_ref7 -rows 3 -sensitive 1
    sikmir::guard_ring prims_pmirror_ref7
    sikmir::write_cell prims_pmirror_ref7 $out

    # ---------------------------------------------------------------- dense reference mirror

    sikmir::dense_mirror p $sizing(p,w) $sizing(p,l) {1 1 2 3 4 5 6 7} \
        -name prims_pdense_ref7 -rows 6 -sensitive 1
    sikmir::guard_ring prims_pdense_ref7
    sikmir::write_cell prims_pdense_ref7 $out

    # ---------------------------------------------------------------- mirror sweep

    set in [open $sweep]
    set lines [split [read $in] \n]
    close $in
    foreach line $lines {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != 6} {
            error "$sweep: cannot read '$line'"
        }
        lassign $line cell type w l ratios rows
        sikmir::mirror $type $w $l $ratios -name $cell -rows $rows -sensitive 1
        sikmir::guard_ring $cell
        sikmir::write_cell $cell $out
    }
} message]} {
    puts stderr "prims: $message"
    exit 1
}
quit -noprompt
