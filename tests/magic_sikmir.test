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

test mirror-diode-group {a single ratio is a diode group alone, ports IN and the rail} -body {
    sikmir::mirror n 0.5 4 {10} -name t_diodes -rows 2
    list [lindex [netlist t_diodes] 0] [count_drain t_diodes IN] \
        [llength [lsearch -all -glob [netlist t_diodes] {XM* IN IN VSS VSS *}]]
} -result {{.subckt t_diodes IN VSS} 10 10}

test mirror-diode-group-drc {a ringed diode group is clean in Magic's full rules} -body {
    sikmir::guard_ring t_diodes
    load t_diodes
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    drc off
    set count
} -result 0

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
    no-ratio      {n 5 20 {}}                         {*needs the diode*}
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
    sikmir::mirror n 23.5 5 {1 4} -name t_reach_in
    exists t_reach_in
} -result 1

test reach-past {a unit just past the tap reach is refused and leaves no cell} -body {
    set caught [catch {sikmir::mirror n 24 5 {1 4} -name t_reach_out} message]
    list $caught [string match {sikmir: W = 24 um leaves diffusion of row 1*from every tap*} $message] \
        [exists t_reach_out]
} -result {1 1 0}

test reach-rows {more rows bring a wide unit back within reach} -body {
    sikmir::mirror n 30 5 {1 4} -name t_reach_rows -rows 5
    exists t_reach_rows
} -result 1

# ---------------------------------------------------------------- sized devices

proc full_drc {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    drc off
    return $count
}

# A via2 of 0.28 um at x y lands wholly on metal2 and clear of every via1.
proc clear_landing {cell x y} {
    load $cell
    set box [list [sikmir::i [expr {$x - 0.14}]] [sikmir::i [expr {$y - 0.14}]] \
        [sikmir::i [expr {$x + 0.14}]] [sikmir::i [expr {$y + 0.14}]]]
    box values {*}$box
    select clear
    select area via1
    set via [llength [lindex [what -list] 0]]
    select clear
    select area metal2
    set covered [expr {[select bbox] eq $box}]
    select clear
    expr {$via == 0 && $covered}
}

set inverter {
    {MN n 0.42 0.5 Y A VSS}
    {MP p 0.42 2   Y A VDD}
}

test devices-netlist {one line per device, bulk on the rail of its type} -body {
    sikmir::devices t_inv {A Y VDD VSS} $inverter
    netlist t_inv
} -result {{.subckt t_inv A Y VDD VSS} {XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5} {XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2} {.ends t_inv}}

test devices-ports {ports labelled on metal in the given order} -body {
    load t_inv
    set found {}
    foreach port {A Y VDD VSS} {
        lappend found [port $port index]
    }
    set found
} -result {1 2 3 4}

test devices-record {kind, ports and devices are recorded} -body {
    load t_inv
    list [property sikmir_kind] [property sikmir_ports] [llength [property sikmir_devices]] \
        [lsort [lmap track [property sikmir_tracks] {lindex $track 0}]]
} -result {devices {A Y VDD VSS} 2 {A VDD VSS Y}}

# The contract comparator, and a cell of least sizes whose p devices fall on
# both sides of the channel, so that the n-well is joined across it.
set comparator {
    {N1  n 0.42 12   Y1 X  VSS}
    {P1  p 0.42 8    Y1 PB VDD}
    {NHO n 0.5  4    X  HB SH}
    {NHS n 0.42 8    SH Y1 VSS}
    {N2  n 1    0.35 Y2 Y1 VSS}
    {P2  p 0.42 8    Y2 PB VDD}
    {N3  n 0.42 0.5  T  Y2 VSS}
    {P3  p 0.42 2    T  Y2 VDD}
}
set least {
    {NA n 0.42 0.35 A  B VSS}
    {NB n 0.42 0.35 B  A VSS}
    {PA p 0.42 0.35 A  C VDD}
    {PB p 0.42 0.35 C  A VDD}
    {PC p 0.42 0.35 B  C VDD}
    {PD p 0.42 0.35 C  B VDD}
}

test devices-drc {cells of devices are clean in Magic's full rules} -body {
    sikmir::devices t_comparator {X PB HB T VDD VSS} $comparator
    sikmir::devices t_least {A B C VDD VSS} $least
    list [full_drc t_inv] [full_drc t_comparator] [full_drc t_least]
} -result {0 0 0}

test devices-landings {every landing of every port is on metal2, clear of via1} -body {
    set bad {}
    set count 0
    foreach port {X PB HB T VDD VSS} {
        foreach spot [sikmir::landings t_comparator $port] {
            incr count
            if {![clear_landing t_comparator {*}$spot]} {
                lappend bad $port $spot
            }
        }
    }
    list [expr {$count > 100}] $bad
} -result {1 {}}

test devices-fold {the long device stands alone on one side, in either order} -body {
    # In one row these would take 19.45 um; folded, the 8 um device on its
    # own side sets a width of about 11 um.
    set devices {
        {ML n 0.42 8 A B VSS}
        {M1 n 0.42 2 B A VSS}
        {M2 n 0.42 2 A B VSS}
        {M3 n 0.42 2 B A VSS}
    }
    sikmir::devices t_fold_long_first {A B VSS} $devices
    sikmir::devices t_fold_long_last {A B VSS} [lreverse $devices]
    set widths {}
    foreach cell {t_fold_long_first t_fold_long_last} {
        lassign [sikmir::bounds $cell] x1 y1 x2 y2
        lappend widths [expr {$x2 - $x1 < 12.0}]
    }
    set widths
} -result {1 1}

test landings-check {the landing check catches a via1 and a place off metal2} -body {
    load t_comparator
    lassign [lindex [property sikmir_tracks] 0] net y1 y2 x1 x2 vias
    set y [expr {($y1 + $y2) / 2.0}]
    list [clear_landing t_comparator [lindex $vias 0] $y] \
        [clear_landing t_comparator [expr {$x1 - 1.0}] $y] \
        [clear_landing t_comparator [lindex [sikmir::landings t_comparator $net] 0 0] $y]
} -result {0 0 1}

test devices-reach-inside {a device just inside the tap reach is drawn} -body {
    sikmir::devices t_dev_reach_in {A VSS} {{M1 n 13.79 1 A A VSS}}
    exists t_dev_reach_in
} -result 1

foreach {name ports devices pattern} {
    bad-type       {A VSS}         {{M1 q 1 1 A A VSS}}                          {*type must be n or p*}
    off-grid       {A VSS}         {{M1 n 1.005 1 A A VSS}}                      {*off the 0.01 um grid*}
    short-l        {A VSS}         {{M1 n 1 0.34 A A VSS}}                       {*under the project's least length*}
    long-l         {A VSS}         {{M1 n 1 20.01 A A VSS}}                      {*no model bin*}
    narrow-w       {A VSS}         {{M1 n 0.41 1 A A VSS}}                       {*no model bin*}
    reach-past     {A VSS}         {{M1 n 13.8 1 A A VSS}}                       {*more than 15 um from its tap strip*}
    bad-number     {A VSS}         {{M1 n wide 1 A A VSS}}                       {*must be a number*}
    six-fields     {A VSS}         {{M1 n 1 1 A A}}                              {*must have 7 fields*}
    eight-fields   {A VSS}         {{M1 n 1 1 A A VSS VSS}}                      {*must have 7 fields*}
    unused-port    {A Z VSS}       {{M1 n 1 1 A A VSS}}                          {*port 'Z' is used by no device*}
    same-name      {A VSS}         {{M1 n 1 1 A A VSS} {M1 n 1 1 A A VSS}}       {*'M1' is used twice*}
    same-port      {A A VSS}       {{M1 n 1 1 A A VSS}}                          {*names a port twice*}
    no-bulk-port   {A VSS}         {{M1 p 1 1 A A VSS}}                          {*needs port VDD*}
    bad-net        {A VSS}         {{M1 n 1 1 A 1A VSS}}                         {*must be letters*}
    no-devices     {A VSS}         {}                                            {*no devices*}
    no-ports       {}              {{M1 n 1 1 A A VSS}}                          {*at least one port*}
} {
    test devices-refuse-$name "devices refuses $name and leaves no cell" -body {
        set cell t_bad_dev_[string map {- _} $name]
        set caught [catch {sikmir::devices $cell $ports $devices} message]
        list $caught [string match "sikmir: $pattern" $message] [exists $cell]
    } -result {1 1 0}
}

test devices-refuse-option {devices refuses an unknown option and a bad tag} -body {
    list [catch {sikmir::devices t_bad_dev_option {A VSS} {{M1 n 1 1 A A VSS}} -colour red} first] \
        [string match {sikmir: unknown option*} $first] \
        [catch {sikmir::devices t_bad_dev_option {A VSS} {{M1 n 1 1 A A VSS}} -sensitive 2} second] \
        [string match {sikmir: sensitive must be*} $second] [exists t_bad_dev_option]
} -result {1 1 1 1 0}

test devices-refuse-existing {a cell name in use is refused} -body {
    list [catch {sikmir::devices t_inv {A Y VDD VSS} $inverter} message] [string match {*exists already*} $message]
} -result {1 1}

test devices-half-drawn {a failure while drawing devices deletes the cell} -setup {
    rename sikmir::paint_device saved_paint_device
    proc sikmir::paint_device {args} {
        error "drawing failed on purpose"
    }
} -body {
    list [catch {sikmir::devices t_dev_half {A Y VDD VSS} $inverter} message] $message [exists t_dev_half]
} -cleanup {
    rename sikmir::paint_device {}
    rename saved_paint_device sikmir::paint_device
} -result {1 {drawing failed on purpose} 0}

# ---------------------------------------------------------------- assembly

test landings-mirror {every landing on ringed mirrors' ports is on metal2, clear of via1} -body {
    set bad {}
    foreach {cell ports} {t_n14 {IN OUT1 VSS} t_ref7 {IN OUT3 OUT7 VDD} t_diodes {IN VSS}} {
        foreach port $ports {
            foreach spot [sikmir::landings $cell $port] {
                if {![clear_landing $cell {*}$spot]} {
                    lappend bad $cell $port $spot
                }
            }
        }
    }
    set bad
} -result {}

test landings-not-port {a net that is no port of the cell is refused} -body {
    list [catch {sikmir::landings t_n14 OUT2} message] [string match {sikmir: cell t_n14 has no port OUT2} $message]
} -result {1 1}

test assemble-netlist {blocks become instances of their cells} -body {
    sikmir::guard_ring t_tag
    sikmir::assemble t_asm {A Y VDD VSS} {{inv t_inv {A Y VDD VSS}}} {{mir t_tag {Y A VSS}}}
    netlist t_asm
} -result {{.subckt t_asm A Y VDD VSS} {Xinv A Y VDD VSS t_inv} {Xmir Y A VSS t_tag} {.ends t_asm}}

test assemble-ports {ports labelled on the channel's lines in the given order} -body {
    load t_asm
    set found {}
    foreach port {A Y VDD VSS} {
        lappend found [port $port index]
    }
    set found
} -result {1 2 3 4}

test assemble-drc {an assembly is clean in Magic's full rules} -body {
    sikmir::assemble t_asm_two {A Y VDD VSS} \
        {{one t_inv {A Y VDD VSS}} {two t_inv {Y A VDD VSS}}} {{mir t_tag {Y A VSS}}}
    list [full_drc t_asm] [full_drc t_asm_two]
} -result {0 0}

test assemble-write {children are written ahead of the parent, each once} -body {
    sikmir::write_cell t_asm_two $scratch
    set in [open [file join $scratch t_asm_two.spice]]
    set text [read $in]
    close $in
    set found {}
    foreach line [split $text \n] {
        if {[string match .subckt* $line]} {
            lappend found [lindex $line 1]
        }
    }
    list $found [file exists [file join $scratch t_inv.mag]] [file exists [file join $scratch t_asm_two.gds]]
} -result {{t_inv t_tag t_asm_two} 1 1}

foreach {name ports top bottom pattern} {
    foreign-cell   {A}         {{one t_foreign {A}}}                      {}                       {*not drawn by this library*}
    net-count      {A}         {{one t_inv {A Y VDD}}}                    {}                       {*joins 3 nets to the 4 ports of t_inv*}
    lone-port      {A Z}       {{one t_inv {A Y VDD VSS}}}                {}                       {*port 'Z' is joined to no block*}
    same-instance  {A}         {{one t_inv {A Y VDD VSS}}}                {{one t_inv {A Y VDD VSS}}} {*'one' is used twice*}
    short-block    {A}         {{one t_inv}}                              {}                       {*must be {instance cell nets}*}
    empty-top      {A}         {}                                         {{one t_inv {A Y VDD VSS}}} {*no block to place above*}
    same-port      {A A}       {{one t_inv {A Y VDD VSS}}}                {}                       {*names a port twice*}
} {
    test assemble-refuse-$name "assemble refuses $name and leaves no cell" -setup {
        if {![exists t_foreign]} {
            cellname create t_foreign
        }
    } -body {
        set cell t_bad_asm_[string map {- _} $name]
        set caught [catch {sikmir::assemble $cell $ports $top $bottom} message]
        list $caught [string match "sikmir: $pattern" $message] [exists $cell]
    } -result {1 1 0}
}

test assemble-no-room {a drop that finds no free place is refused before the cell exists} -body {
    # Blocks two and four face each other with their nets in opposite
    # order, so their four drops must all stand apart, and their short
    # tracks leave no room for that.
    sikmir::devices t_stub {A VSS} {{M1 n 0.42 0.35 A A VSS}}
    set caught [catch {sikmir::assemble t_bad_asm_room {A B} \
        {{one t_stub {A VSS}} {two t_stub {B VSS}}} {{three t_stub {B VSS}} {four t_stub {A VSS}}}} message]
    list $caught [string match {sikmir: no free place*} $message] [exists t_bad_asm_room]
} -result {1 1 0}

test assemble-record {port lines run a drop pitch per port past their last drop} -body {
    load t_asm_two
    set lines [property sikmir_lines]
    set drops [property sikmir_drops]
    set reach [expr {$sikmir::drop_p * 4}]
    set short {}
    foreach line $lines {
        lassign $line net y x1 x2
        if {$x2 < [lindex $drops end] - 1e-6 && $x2 - $reach < [lindex $drops 0] - 1e-6} {
            lappend short $net
        }
    }
    list [lsort [lmap line $lines {lindex $line 0}]] [expr {[llength $drops] > 0}] $short
} -result {{A VDD VSS Y} 1 {}}

test landings-assembly {landings on an assembly's ports lie on metal2, a drop pitch from its drops} -body {
    set bad {}
    set empty {}
    load t_asm_two
    set drops [property sikmir_drops]
    foreach port {A Y VDD VSS} {
        set spots [sikmir::landings t_asm_two $port]
        if {[llength $spots] == 0} {
            lappend empty $port
        }
        foreach spot $spots {
            lassign $spot x y
            foreach drop $drops {
                if {abs($drop - $x) < $sikmir::drop_p - 1e-6} {
                    lappend bad $port $spot
                }
            }
            if {![clear_landing t_asm_two $x $y]} {
                lappend bad $port $spot
            }
        }
    }
    list $empty [lsort -unique $bad]
} -result {{} {}}

test assemble-nested {an assembly of an assembly is clean in Magic's full rules} -body {
    sikmir::assemble t_asm_nest {A Y VDD VSS} {{inner t_asm_two {A Y VDD VSS}}} {{inv t_inv {Y A VDD VSS}}}
    list [netlist t_asm_nest] [full_drc t_asm_nest]
} -result {{{.subckt t_asm_nest A Y VDD VSS} {Xinner A Y VDD VSS t_asm_two} {Xinv Y A VDD VSS t_inv} {.ends t_asm_nest}} 0}

test landings-assembly-dense {an assembly that holds a dense mirror refuses a landing} -body {
    sikmir::dense_mirror n 1.1 8 {1 1} -name t_dense_small -rows 2
    sikmir::guard_ring t_dense_small
    sikmir::assemble t_asm_dense {IN OUT1 VSS} {{dense t_dense_small {IN OUT1 VSS}}} {}
    list [catch {sikmir::landings t_asm_dense IN} message] [string match {*holds the dense block t_dense_small*} $message]
} -result {1 1}

# ---------------------------------------------------------------- gate-driven mirror

# The input copies of flash3: eight units on one gate line that a driver
# drives, so no unit is a diode.
set copies {1 1 1 1 1 1 1 1}

proc port_order {cell ports} {
    load $cell
    set found {}
    foreach port $ports {
        lappend found [port $port index]
    }
    return $found
}

test gate-one-row {eight outputs on port G in one row, a dummy at each end} -body {
    sikmir::mirror n 8.5 20 $copies -name t_gate_1 -gate 1 -sensitive 1
    set counts {}
    foreach net {G OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8} {
        lappend counts [count_drain t_gate_1 $net]
    }
    list [lindex [netlist t_gate_1] 0] [llength [devices t_gate_1]] $counts \
        [port_order t_gate_1 {G OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS}]
} -result {{.subckt t_gate_1 G OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS} 10 {0 1 1 1 1 1 1 1 1} {1 2 3 4 5 6 7 8 9 10}}

test gate-two-rows {the same copies in two rows, a dummy at both ends of each} -body {
    sikmir::mirror n 8.5 20 $copies -name t_gate_2 -gate 1 -rows 2 -sensitive 1
    list [lindex [netlist t_gate_2] 0] [llength [devices t_gate_2]] \
        [llength [lsearch -all -glob [netlist t_gate_2] {XD* VSS VSS VSS VSS *}]] \
        [port_order t_gate_2 {G OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS}]
} -result {{.subckt t_gate_2 G OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS} 12 4 {1 2 3 4 5 6 7 8 9 10}}

test gate-no-diode {no drain on G, every active unit's gate on G, source and bulk on VSS} -body {
    set bad {}
    foreach cell {t_gate_1 t_gate_2} {
        foreach device [devices $cell] {
            lassign $device name d g s b model w l
            if {$d eq "G" || ([string match M* $name] && ($g ne "G" || $s ne "VSS" || $b ne "VSS"))
                    || $w != 8.5 || $l != 20} {
                lappend bad $cell $name
            }
        }
    }
    set bad
} -result {}

test gate-record {tracks with G in the place of IN, the rail between G and the outputs} -body {
    load t_gate_2
    list [property sikmir_gate] [property sikmir_ratios] [property sikmir_track_nets] \
        [llength [property sikmir_dummies]]
} -result {1 {1 1 1 1 1 1 1 1} {G VSS OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS} 4}

test gate-drc {ringed gate-driven mirrors are clean in Magic's full rules} -body {
    sikmir::guard_ring t_gate_1
    sikmir::guard_ring t_gate_2
    list [full_drc t_gate_1] [full_drc t_gate_2]
} -result {0 0}

test gate-landings {every landing on the ports of a ringed gate-driven mirror is clear of via1} -body {
    set bad {}
    set empty {}
    foreach cell {t_gate_1 t_gate_2} {
        foreach port {G OUT1 OUT4 OUT8 VSS} {
            set spots [sikmir::landings $cell $port]
            if {[llength $spots] == 0} {
                lappend empty $cell $port
            }
            foreach spot $spots {
                if {![clear_landing $cell {*}$spot]} {
                    lappend bad $cell $port $spot
                }
            }
        }
    }
    list $empty $bad
} -result {{} {}}

test gate-write {the written subcircuit has the copies on G} -body {
    sikmir::write_cell t_gate_2 $scratch
    set in [open [file join $scratch t_gate_2.spice]]
    set text [read $in]
    close $in
    list [llength [regexp -all -inline -line {^XM\d+ OUT\d G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.5 l=20$} $text]] \
        [llength [regexp -all -inline -line {^XM} $text]]
} -result {8 8}

foreach {name value} {past 2 garbled yes missing {}} {
    test gate-refuse-$name "mirror refuses -gate '$value' and leaves no cell" -body {
        set caught [catch {sikmir::mirror n 8.5 20 $copies -name t_bad_gate -gate $value} message]
        list $caught [string match "sikmir: gate must be 0 or 1, not '$value'" $message] [exists t_bad_gate]
    } -result {1 1 0}
}

# A default mirror and one with -gate 0 must be the same layout, because
# every cell drawn before the option existed must come out unchanged.
test gate-off-unchanged {-gate 0 draws exactly the default mirror, as mirror-n14-devices expects} -body {
    sikmir::mirror n 5 20 {1 4} -name t_gate_off_default -rows 2
    sikmir::mirror n 5 20 {1 4} -name t_gate_off_zero -rows 2 -gate 0
    set texts {}
    set netlists {}
    foreach cell {t_gate_off_default t_gate_off_zero} {
        sikmir::write_cell $cell $scratch
        set in [open [file join $scratch $cell.mag]]
        lappend texts [lsearch -all -inline -not [split [read $in] \n] timestamp*]
        close $in
        lappend netlists [string map [list $cell CELL] [netlist $cell]]
    }
    load t_gate_off_zero
    list [expr {[lindex $texts 0] eq [lindex $texts 1]}] [expr {[lindex $netlists 0] eq [lindex $netlists 1]}] \
        [lindex $netlists 1 0] [llength [devices t_gate_off_zero]] [count_drain t_gate_off_zero IN] \
        [count_drain t_gate_off_zero OUT1] [property sikmir_track_nets] [catch {property sikmir_gate} none] $none
} -result {1 1 {.subckt CELL IN OUT1 VSS} 9 1 4 {IN VSS OUT1 VSS} 0 {}}

# ---------------------------------------------------------------- dense mirror

test dense-devices {reference array in six rows: k units on output k, dummies on the rail} -body {
    sikmir::dense_mirror p 2.5 19.5 {1 1 2 3 4 5 6 7} -name t_dense -rows 6
    set counts {}
    foreach net {IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7} {
        lappend counts [count_drain t_dense $net]
    }
    list $counts [llength [lsearch -all -glob [netlist t_dense] {XD* VDD VDD VDD VDD *}]] \
        [lindex [netlist t_dense] 0]
} -result {{1 1 2 3 4 5 6 7} 27 {.subckt t_dense IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDD}}

test dense-units {active units have the unit's size and share the gate line} -body {
    set bad {}
    foreach device [devices t_dense] {
        lassign $device name d g s b model w l
        if {[string match M* $name] && ($g ne "IN" || $s ne "VDD" || $b ne "VDD" || $w != 2.5 || $l != 19.5)} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test dense-dummies {a short dummy ends every unit row, and a narrow row lies below and above} -body {
    load t_dense
    set ys {}
    foreach dummy [property sikmir_dummies] {
        dict incr ys [format %.3f [lindex $dummy 1]]
    }
    lsort -integer [dict values $ys]
} -result {2 2 2 2 2 3 7 7}

test dense-drc {ringed dense mirrors are clean in Magic's full rules} -body {
    sikmir::guard_ring t_dense
    sikmir::dense_mirror n 1.1 8 {1 2 1} -name t_dense_n -rows 2
    sikmir::guard_ring t_dense_n
    list [full_drc t_dense] [full_drc t_dense_n]
} -result {0 0}

test dense-landings {every port has landings, each on metal2 and clear of via1} -body {
    set bad {}
    set empty {}
    foreach {cell ports} {t_dense {IN OUT1 OUT4 OUT7 VDD} t_dense_n {IN OUT1 OUT2 VSS}} {
        foreach port $ports {
            set spots [sikmir::landings $cell $port]
            if {[llength $spots] == 0} {
                lappend empty $cell $port
            }
            foreach spot $spots {
                if {![clear_landing $cell {*}$spot]} {
                    lappend bad $cell $port $spot
                }
            }
        }
    }
    list $empty $bad
} -result {{} {}}

test dense-cascode-devices {with -cascode 1 the diode's drain is port D, apart from its gate line IN} -body {
    sikmir::dense_mirror p 2.5 19.5 {1 1 3 1} -name t_dense_cas -rows 2 -cascode 1
    set counts {}
    foreach net {IN D OUT1 OUT2 OUT3} {
        lappend counts [count_drain t_dense_cas $net]
    }
    load t_dense_cas
    list $counts [lindex [netlist t_dense_cas] 0] [property sikmir_cascode]
} -result {{0 1 1 3 1} {.subckt t_dense_cas IN D OUT1 OUT2 OUT3 VDD} 1}

test dense-cascode-drc {a ringed dense mirror with a one-column net is clean and every port has landings} -body {
    sikmir::guard_ring t_dense_cas
    sikmir::dense_mirror p 2.5 19.5 {1 1 1} -name t_dense_one -rows 3 -cascode 1
    sikmir::guard_ring t_dense_one
    set empty {}
    foreach port {IN D OUT1 OUT2 VDD} {
        if {[llength [sikmir::landings t_dense_one $port]] == 0} {
            lappend empty $port
        }
    }
    list [full_drc t_dense_cas] [full_drc t_dense_one] $empty
} -result {0 0 {}}

test dense-centre-cost {the centring cost of two hand grids} -body {
    list [sikmir::centre_cost {{0 1} {1 0}} 1.0 1.0] [sikmir::centre_cost {{0 0} {1 1}} 1.0 1.0] \
        [sikmir::centre_cost {{0 dummy} {dummy 0}} 1.0 1.0]
} -result {0.0 2.0 0.0}

test dense-centre-order {centring a grid and its mirror image gives the same cost} -body {
    set grid {{0 0 1 1} {2 2 1 1}}
    set mirror [lmap row $grid {lreverse $row}]
    set a [sikmir::centre_cost [sikmir::centre_units $grid 2.0 1.0] 2.0 1.0]
    set b [sikmir::centre_cost [sikmir::centre_units $mirror 2.0 1.0] 2.0 1.0]
    list [expr {$a < [sikmir::centre_cost $grid 2.0 1.0]}] [expr {abs($a - $b) < 1e-9}]
} -result {1 1}

foreach {name arguments pattern} {
    one-ratio      {p 2.5 19.5 {1}}                         {*needs the diode's units and at least one output*}
    narrow-w       {p 1.09 19.5 {1 1}}                      {*too narrow for the source and drain stubs*}
    short-l        {p 2.5 8 {1 1 2 3 4 5 6 7} -rows 6}      {*too short for 16 tracks*}
    few-lines      {p 2.5 19.5 {1 1 2 3 4 5 6 7} -rows 2}   {*leave room for * metal3 lines, 16 needed}
    past-reach     {p 2.5 19.5 {1 1 2 3 4 5 6 7} -rows 8}   {*more than 15 um from every tap*}
    many-rows      {p 2.5 19.5 {1 1} -rows 3}               {*rows must be a whole number from 1 to 2*}
    short-dummy    {p 2.5 19.5 {1 1} -dummy_l 1.99}         {*leaves no room for its rail track*}
    wide-dummy     {p 2.5 19.5 {1 1} -dummy_w 2.51}         {*wider than the unit*}
    bad-option     {p 2.5 19.5 {1 1} -colour red}           {*unknown option*}
    bad-sensitive  {p 2.5 19.5 {1 1} -sensitive 2}          {*sensitive must be 0 or 1*}
    bad-cascode    {p 2.5 19.5 {1 1} -cascode yes}          {*cascode must be 0 or 1*}
} {
    test dense-refuse-$name "dense_mirror refuses $name and leaves no cell" -body {
        set cell t_bad_dense_[string map {- _} $name]
        set caught [catch {sikmir::dense_mirror {*}[lrange $arguments 0 3] -name $cell {*}[lrange $arguments 4 end]} message]
        list $caught [string match "sikmir: $pattern" $message] [exists $cell]
    } -result {1 1 0}
}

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
