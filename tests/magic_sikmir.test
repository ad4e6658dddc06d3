# ============================================================================
# magic_sikmir.test  Generator tests, run inside Magic
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sikmir
drc off

set scratch [file join $root build tests generated]
file mkdir $scratch

# ---------------------------------------------------------------- helpers

proc netlist {cell} {
    return $::sikmir::spice($cell)
}

proc devices {cell} {
    set found {}
    foreach line [netlist $cell] {
        if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$} $line -> name d g s b model w l]} {
            lappend found [list $name $d $g $s $b $model $w $l]
        }
    }
    return $found
}

proc count_drain {cell net} {
    set n 0
    foreach device [devices $cell] {
        if {[lindex $device 1] eq $net && [string match M* [lindex $device 0]]} {
            incr n
        }
    }
    return $n
}

proc exists {cell} {
    expr {[lsearch -exact [cellname list allcells] $cell] >= 0}
}

# ---------------------------------------------------------------- netlists

test mirror-n14-devices {1:4 n mirror: one diode, four outputs, two dummies} -body {
    sikmir::mirror n 5 20 {1 4} -name t_n14
    list [llength [devices t_n14]] [count_drain t_n14 IN] [count_drain t_n14 OUT1] \
        [llength [lsearch -all -glob [netlist t_n14] {XD* VSS VSS VSS VSS *}]]
} -result {7 1 4 2}

test mirror-n14-sizes {every device has the unit's model, W and L} -body {
    set bad {}
    foreach device [devices t_n14] {
        lassign $device name d g s b model w l
        if {$model ne "sky130_fd_pr__nfet_01v8_lvt" || $w != 5 || $l != 20} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test mirror-n14-gates {active units share the diode's gate, sources and bulk on VSS} -body {
    set bad {}
    foreach device [devices t_n14] {
        lassign $device name d g s b
        if {[string match M* $name] && ($g ne "IN" || $s ne "VSS" || $b ne "VSS")} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test mirror-ref7-devices {p reference mirror in three rows: k units on output k} -body {
    sikmir::mirror p 3 20 {1 1 2 3 4 5 6 7} -name t_ref7 -rows 3
    set counts {}
    foreach net {IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7} {
        lappend counts [count_drain t_ref7 $net]
    }
    list $counts [llength [devices t_ref7]] [lindex [devices t_ref7] 0 5]
} -result {{1 1 2 3 4 5 6 7} 35 sky130_fd_pr__pfet_01v8_lvt}

test mirror-ref7-dummies {a dummy at both ends of every row, recorded} -body {
    load t_ref7
    llength [property sikmir_dummies]
} -result 6

test mirror-ports {ports in the subcircuit's order} -body {
    lindex [netlist t_ref7] 0
} -result {.subckt t_ref7 IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDD}

test mirror-sensitive {the sensitive tag is kept where asked} -body {
    sikmir::mirror n 2 8 {1 1} -name t_tag -sensitive 1
    load t_tag
    property sikmir_sensitive
} -result 1

test unit-device {a unit is one device with its ports} -body {
    sikmir::unit p 2 10 -name t_unit
    netlist t_unit
} -result {{.subckt t_unit D G S VDD} {XM1 D G S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10} {.ends t_unit}}

# ---------------------------------------------------------------- interdigitation

test interdigitate-counts {every net gets its units} -body {
    set order [sikmir::interdigitate {1 1 2 3 4 5 6 7}]
    set counts {}
    for {set k 0} {$k < 8} {incr k} {
        lappend counts [llength [lsearch -all $order $k]]
    }
    set counts
} -result {1 1 2 3 4 5 6 7}

test interdigitate-spread {the diode of a 1:4 mirror sits in the middle} -body {
    sikmir::interdigitate {1 4}
} -result {1 1 0 1 1}

# ---------------------------------------------------------------- refused parameters

foreach {name arguments pattern} {
    zero-ratio    {n 5 20 {1 0}}                      {*ratio '0'*}
    one-ratio     {n 5 20 {4}}                        {*needs the diode*}
    short-l       {n 5 0.34 {1 4}}                    {*under the project's least length*}
    long-l        {n 5 20.5 {1 4}}                    {*no model bin*}
    narrow-w      {p 0.40 20 {1 4}}                   {*no model bin*}
    wide-w        {n 120 20 {1 4}}                    {*wider than the library*}
    off-grid      {n 5.005 20 {1 4}}                  {*off the 0.01 um grid*}
    bad-type      {q 5 20 {1 4}}                      {*type must be n or p*}
    bad-number    {n five 20 {1 4}}                   {*must be a number*}
    bad-pattern   {n 5 20 {1 4} -pattern spiral}      {*pattern 'spiral'*}
    bad-rows      {n 5 20 {1 4} -rows 0}              {*rows must be*}
    bad-option    {n 5 20 {1 4} -colour red}          {*unknown option*}
} {
    test refuse-$name "mirror refuses $name and leaves no cell" -body {
        set cell t_bad_[string map {- _} $name]
        set caught [catch {sikmir::mirror {*}$arguments -name $cell} message]
        list $caught [string match $pattern $message] [exists $cell]
    } -result {1 1 0}
}

test refuse-unit-short {unit refuses L under 0.35 um} -body {
    list [catch {sikmir::unit n 1 0.3 -name t_bad_unit} message] [exists t_bad_unit]
} -result {1 0}

test refuse-unit-option {unit refuses an unknown option} -body {
    list [catch {sikmir::unit n 1 1 -name t_bad_option -colour red} message] \
        [string match {*unknown option*} $message] [exists t_bad_option]
} -result {1 1 0}

test refuse-half-drawn {a failure while drawing deletes the cell} -setup {
    rename sikmir::paint_unit saved_paint_unit
    proc sikmir::paint_unit {args} {
        error "drawing failed on purpose"
    }
} -body {
    list [catch {sikmir::mirror n 5 20 {1 4} -name t_half} message] $message [exists t_half]
} -cleanup {
    rename sikmir::paint_unit {}
    rename saved_paint_unit sikmir::paint_unit
} -result {1 {drawing failed on purpose} 0}

test refuse-existing {a cell name in use is refused} -body {
    list [catch {sikmir::mirror n 5 20 {1 4} -name t_n14} message] [string match {*exists already*} $message]
} -result {1 1}

# ---------------------------------------------------------------- guard ring

test ring-recorded {the ring is recorded with its type and rail} -body {
    sikmir::guard_ring t_n14
    load t_n14
    lrange [property sikmir_ring] 0 1
} -result {n VSS}

test ring-twice {a second ring is refused} -body {
    list [catch {sikmir::guard_ring t_n14} message] [string match {*has its ring already*} $message]
} -result {1 1}

test ring-no-cell {a ring around no cell is refused} -body {
    list [catch {sikmir::guard_ring t_missing} message] [string match {*no cell*} $message]
} -result {1 1}

test ring-drc {ringed mirrors are clean in Magic's full rules} -body {
    sikmir::guard_ring t_ref7
    set counts {}
    foreach cell {t_n14 t_ref7} {
        load $cell
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        lappend counts [drc list count total]
    }
    drc off
    set counts
} -result {0 0}

# ---------------------------------------------------------------- diodes at row ends

# Sets 08 and 05 of layout/prims_sweep.table, whose diode units end a row.
# Before the fix the gate strip stopped 0.035 um short of such a diode.
test diode-last-order {the diode ends row 1 of the p set and rows of the n set} -body {
    list [lrange [sikmir::interdigitate {1 2 4}] 0 3] [sikmir::interdigitate {5 3}]
} -result {{2 1 2 0} {0 1 0 0 1 0 1 0}}

test diode-last-drc {mirrors with a diode last in a row are clean in Magic's full rules} -body {
    sikmir::mirror p 0.42 0.5 {1 2 4} -name t_diode_last_p -rows 2 -sensitive 1
    sikmir::mirror n 15 0.35 {5 3} -name t_diode_last_n -rows 3 -sensitive 1
    set counts {}
    foreach cell {t_diode_last_p t_diode_last_n} {
        sikmir::guard_ring $cell
        load $cell
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        lappend counts [drc list count total]
    }
    drc off
    set counts
} -result {0 0}

# ---------------------------------------------------------------- latch-up reach

test reach-inside {a unit just inside the tap reach is drawn} -body {
    sikmir::mirror n 24 5 {1 4} -name t_reach_in
    exists t_reach_in
} -result 1

test reach-past {a unit just past the tap reach is refused and leaves no cell} -body {
    set caught [catch {sikmir::mirror n 24.5 5 {1 4} -name t_reach_out} message]
    list $caught [string match {sikmir: W = 24.5 um leaves diffusion of row 1*from every tap*} $message] \
        [exists t_reach_out]
} -result {1 1 0}

test reach-rows {more rows bring a wide unit back within reach} -body {
    sikmir::mirror n 30 5 {1 4} -name t_reach_rows -rows 5
    exists t_reach_rows
} -result 1

# ---------------------------------------------------------------- output

test write-files {a cell is written as .mag, .gds and .spice} -body {
    sikmir::write_cell t_n14 $scratch
    set found {}
    foreach ext {mag gds spice} {
        lappend found [file exists [file join $scratch t_n14.$ext]]
    }
    set found
} -result {1 1 1}

test write-undrawn {a cell not drawn here has no netlist to write} -body {
    cellname create t_foreign
    list [catch {sikmir::write_cell t_foreign $scratch} message] [string match {*not drawn by this library*} $message]
} -result {1 1}

cleanupTests
