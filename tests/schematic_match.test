# ============================================================================
# schematic_match.test  xschem netlists against generated subcircuits
# ============================================================================

package require tcltest 2.5

namespace eval ::schematic_match_test {
    namespace import ::tcltest::*
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cases    [file join $root tests cases schematic_match]
    variable runs     [file join $root build tests schematic_match]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable setup    [file join $pdk_root sky130A libs.tech netgen sky130A_setup.tcl]
    variable cell
    variable message
    variable saved
}
source [file join $::schematic_match_test::root tools netlist_match.tcl]

namespace eval ::schematic_match_test {

# ---------------------------------------------------------------- helpers

# The hand-made schematic netlist against a generated one from the cases
proc against {generated {schematic match_schematic.spice}} {
    variable cases
    variable runs
    variable setup
    netlist_match::compare [file join $cases $schematic] [file join $cases $generated] \
        t_slice [file join $runs [file rootname $schematic]-[file rootname $generated]] $setup
}

proc verdict {name} {
    variable cases
    netlist_match::verdict [file join $cases $name]
}

# ---------------------------------------------------------------- netlists

test cards-joined {continuation lines are joined and comments dropped} -body {
    netlist_match::cards "* title\nXM1 A B\n+ C D m=1\n\n*.PININFO A:B\n.ends"
} -result {{XM1 A B  C D m=1} .ends}

test shorted-dummy {a device with all four terminals on one net is shorted} -body {
    netlist_match::shorted "XD1 VSS vss VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4"
} -result 1

test shorted-three {three terminals on one net is not shorted} -body {
    netlist_match::shorted "XD1 VSS IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4"
} -result 0

test shorted-instance {a subcircuit instance on one net is not a device of four terminals} -body {
    netlist_match::shorted "Xmirror VSS VSS VSS t_slice_mirror"
} -result 0

# ---------------------------------------------------------------- comparisons

test match {schematic and generated netlist match, dummies dropped} -body {
    against match_generated.spice
} -result {}

test match-schematic-dummy {a shorted dummy drawn in the schematic is dropped too} -body {
    against match_generated.spice schematic_dummy.spice
} -result {}

test wrong-w {a unit one grid step wider fails} -body {
    against wrong_w.spice
} -result {netgen: device properties differ; W circuit1: 0.5 circuit2: 0.51 (delta=1.98%, cutoff=0.01%)}

test wrong-l-step {a length one grid step off, within the kit's 1 %, fails} -body {
    against wrong_l_step.spice
} -result {netgen: device properties differ; L circuit1: 2 circuit2: 2.01 (delta=0.499%, cutoff=0.01%)}

test swapped {gate and drain swapped on one device fails} -body {
    against swapped.spice
} -match glob -result {netgen: final result: Netlists do not match.; netlists do not match*}

test missing-device {a missing unit fails} -body {
    against missing_device.spice
} -match glob -result {netgen: final result: *; netlists do not match; device or net counts differ; a device has no counterpart*}

test extra-port {an extra port fails} -body {
    against extra_port.spice
} -match glob -result {ports of t_slice are {IIN OUT VDD VSS} in the schematic and {IIN OUT VDD VSS EXTRA} generated
netgen: final result: Top level cell failed pin matching.*a port has no counterpart*}

test port-order {the same ports in another order fail, though netgen matches them by name} -body {
    against port_order.spice
} -result {ports of t_slice are {IIN OUT VDD VSS} in the schematic and {OUT IIN VDD VSS} generated}

test gate-on-dummy {a dummy with its gate off the rail is kept and fails} -body {
    against gate_on_dummy.spice
} -match glob -result {netgen: final result: Netlists do not match.*}

test merged-units {one device of twice the width does not stand in for two units} -body {
    against merged_units.spice
} -match glob -result {netgen: final result: *; netlists do not match; device or net counts differ; a device has no counterpart*}

# ---------------------------------------------------------------- missing and garbled input

test missing-file {a missing generated netlist fails} -body {
    list [catch {against absent.spice} message] [string match {*absent.spice cannot be read} $message]
} -result {1 1}

test missing-schematic {a missing schematic netlist fails} -body {
    list [catch {against match_generated.spice absent.spice} message] \
        [string match {*absent.spice cannot be read} $message]
} -result {1 1}

test garbled-netlist {a netlist without the cell fails} -body {
    list [catch {against garbled.spice} message] [string match {*garbled.spice: no subcircuit t_slice} $message]
} -result {1 1}

test netgen-missing {comparisons fail when netgen is not installed} -setup {
    set saved $netlist_match::netgen
    set netlist_match::netgen netgen-absent
} -body {
    list [catch {against match_generated.spice} message] [string match {*not installed} $message]
} -cleanup {
    set netlist_match::netgen $saved
} -result {1 1}

test setup-missing {comparisons fail without the kit's netgen setup} -body {
    list [catch {
        netlist_match::compare [file join $cases match_schematic.spice] [file join $cases match_generated.spice] \
            t_slice [file join $runs nokit] [file join $cases nokit_setup.tcl]
    } message] [string match {*nokit_setup.tcl cannot be read} $message]
} -result {1 1}

test verdict-match {a unique match reads as no difference} -body {
    verdict netgen_match.txt
} -result {}

test verdict-truncated {an output without a final result cannot be read} -body {
    list [catch {verdict netgen_truncated.txt} message] [string match {*cannot be read} $message]
} -result {1 1}

test verdict-final-empty {a final result with nothing after it cannot be read} -body {
    list [catch {verdict netgen_final_empty.txt} message] [string match {*cannot be read} $message]
} -result {1 1}

test verdict-empty {an empty output cannot be read} -body {
    list [catch {verdict netgen_empty.txt} message] [string match {*cannot be read} $message]
} -result {1 1}

test verdict-missing {a missing output cannot be read} -body {
    list [catch {verdict absent.txt} message] [string match {*absent.txt cannot be read} $message]
} -result {1 1}

test verdict-unknown {any final result but a unique match is a difference} -body {
    verdict netgen_final_unknown.txt
} -result {final result: Circuits match in some other way.}

# ---------------------------------------------------------------- the cells

foreach cell {flash3_comparator flash3_slice_1 flash3_slice_7 flash3_input_diode flash3_input_copies
        flash3_input_driver flash3_input flash3_encoder flash3_reference flash3_cascode flash3_hyst flash3} {
    test schematic-$cell "schematic of $cell matches its generated subcircuit" -body {
        netlist_match::compare [file join $root build schematics $cell.spice] \
            [file join $root build flash3 $cell.spice] $cell [file join $runs $cell] $setup
    } -result {}
}

}

namespace eval ::schematic_match_test {
    cleanupTests
}
