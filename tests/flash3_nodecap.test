# ============================================================================
# flash3_nodecap.test  Tests of the comparison node capacitance bench
# ============================================================================

package require tcltest 2.5

# tests/all.tcl sources every suite in one interpreter, so this suite keeps
# its names in a namespace of its own.
namespace eval ::flash3_nodecap_test {
    namespace import ::tcltest::*
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable script  [file join $root benches flash3_nodecap.tcl]
    variable cases   [file join $root tests cases flash3_nodecap]
    variable fixture [file join $root tests fixtures flash3_nodecap flash3.spice]
    variable work    [file join $root build tests flash3_nodecap]
    variable header  ""
    variable real_run
}
source $::flash3_nodecap_test::script
source [file join $::flash3_nodecap_test::root tests spice_support.tcl]

namespace eval ::flash3_nodecap_test {

# ---------------------------------------------------------------- helpers

proc case_file {name} {
    variable cases
    return [file join $cases $name]
}

# Header of tt, 27 C, 1.2 V, written once
proc header_file {} {
    variable header
    variable work
    if {$header eq ""} {
        file mkdir $work
        set header [file join $work header.spice]
        set out [open $header w]
        puts -nonewline $out [::spice_support::header tt 27 1.2]
        close $out
    }
    return $header
}

# Script run by hand at tt, 27 C, 1.2 V and 10 nA, as a dict of code, out, err
proc run_script {folder netlist args} {
    variable script
    variable work
    set options [dict create --netlist $netlist --header [header_file] --vdd 1.2 --temp 27 \
        --iref 1e-8 --dir [file join $work $folder]]
    foreach {option value} $args {
        dict set options $option $value
    }
    close [file tempfile out flash3_nodecap.out]
    close [file tempfile err flash3_nodecap.err]
    set code 0
    if {[catch {exec [info nameofexecutable] $script {*}$options >$out 2>$err} message details]} {
        set status [dict get $details -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : $message}]
    }
    set result [dict create code $code out [string trim [viewFile $out]] err [string trim [viewFile $err]]]
    file delete $out $err
    return $result
}

# Figures as a dict, or the failure
proc figures_of {result} {
    if {[dict get $result code] != 0 || [dict get $result out] eq ""} {
        return "[dict get $result code]: [dict get $result err]"
    }
    set figures [dict create]
    foreach line [split [dict get $result out] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Failure check: code 1, the message, no figure
proc fails_with {result text} {
    if {[dict get $result code] != 1} {
        return "exit code [dict get $result code], out: [dict get $result out]"
    }
    if {[dict get $result out] ne ""} {
        return "printed figures: [dict get $result out]"
    }
    if {[string first $text [dict get $result err]] < 0} {
        return "message without '$text': [dict get $result err]"
    }
    return ok
}

proc settings {args} {
    return [::flash3_nodecap::parse_arguments [concat \
        {--netlist unused --header unused --dir unused --vdd 1.2 --temp 27 --iref 1e-8} $args]]
}

proc parsed {name} {
    return [::flash3_nodecap::parse_cell [::spice_support::read_text [case_file $name]] flash3]
}

proc round {value} {
    return [format %.4g $value]
}

# Classes on one node
proc classes {parsed node k settings} {
    set found [lmap device [::flash3_nodecap::classify $parsed $node $k $settings] {
        list [dict get $device name] [dict get $device class] [dict get $device terminals]
    }]
    return [lsort -dictionary -index 0 $found]
}

# Fixture at tt with the AC check of node 7, run once
proc real_run {} {
    variable real_run
    variable fixture
    if {![info exists real_run]} {
        set real_run [run_script real $fixture --ac 7]
    }
    return $real_run
}

# Cw lines at one node, summed by hand
proc hand_wiring {node} {
    variable fixture
    set total 0.0
    foreach line [split [::spice_support::read_text $fixture] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match Cw* [lindex $words 0]] && [llength $words] == 4
            && ([lindex $words 1] eq $node) != ([lindex $words 2] eq $node)} {
            set total [expr {$total + [lindex $words 3]}]
        }
    }
    return $total
}

# ---------------------------------------------------------------- wiring

test flash3_nodecap-1.1 {wiring of known Cw lines: self and unrelated capacitors left out} -body {
    set cell [parsed two_nodes.spice]
    lmap node {k1 k2} {
        set wire [::flash3_nodecap::wiring $cell $node k iref]
        list [round [expr {[dict get $wire wiring] * 1e15}]] [round [expr {[dict get $wire reference] * 1e15}]] \
            [dict get $wire neighbour] [round [expr {[dict get $wire neighbour_value] * 1e15}]]
    }
} -result {{15.5 2 2 3.5} {109 4 1 3.5}}

test flash3_nodecap-1.2 {capacitor values with SPICE scales, and garbled ones} -body {
    lmap word {1e-14 2.5f 2.5fF 10n 1meg .5p 3.1.5e-15 2.0x-15 abc 1e-15q} {
        set value [::flash3_nodecap::spice_number $word]
        if {$value eq ""} {
            set value -
        } else {
            round $value
        }
    }
} -result {1e-14 2.5e-15 2.5e-15 1e-08 1e+06 5e-13 - - - -}

test flash3_nodecap-1.3 {the largest coupling to another node is found in both orders} -body {
    set first ".subckt flash3 IIN IREF VDD VSS\nCw1 k2 k1 3f\nCw2 k2 k3 5f\nCw3 k3 k2 0.5f\n.ends\n"
    set second ".subckt flash3 IIN IREF VDD VSS\nCw1 k2 k1 5f\nCw2 k2 k3 3f\nCw3 k1 k2 0.5f\n.ends\n"
    lmap text [list $first $second] {
        set wire [::flash3_nodecap::wiring [::flash3_nodecap::parse_cell $text flash3] k2 k iref]
        list [dict get $wire neighbour] [round [expr {[dict get $wire neighbour_value] * 1e15}]]
    }
} -result {{3 5.5} {1 5.5}}

test flash3_nodecap-1.4 {a garbled capacitor value fails} -body {
    fails_with [run_script garbled_value [case_file garbled_value.spice]] "cannot parse capacitor line 8"
} -result ok

test flash3_nodecap-1.5 {a capacitor line without its value fails} -body {
    fails_with [run_script short_capacitor [case_file short_capacitor.spice]] "cannot parse capacitor line 8"
} -result ok

test flash3_nodecap-1.6 {a garbled capacitor away from the nodes still fails} -body {
    fails_with [run_script garbled_elsewhere [case_file garbled_elsewhere.spice]] "value '3.1.5e-15'"
} -result ok

test flash3_nodecap-1.7 {a missing netlist fails} -body {
    fails_with [run_script missing [case_file no_such_netlist.spice]] "cannot read netlist"
} -result ok

test flash3_nodecap-1.8 {a missing header fails} -body {
    fails_with [run_script missing [case_file two_nodes.spice] --header [case_file no_such_header.spice]] \
        "cannot read header"
} -result ok

test flash3_nodecap-1.9 {a netlist without comparison nodes fails} -body {
    fails_with [run_script no_nodes [case_file no_nodes.spice]] "no comparison node"
} -result ok

test flash3_nodecap-1.10 {a gap in the node numbers fails} -body {
    fails_with [run_script missing_node [case_file missing_node.spice]] "k2 missing"
} -result ok

test flash3_nodecap-1.11 {a netlist without the cell fails} -body {
    fails_with [run_script other_cell [case_file other_cell.spice]] "no subcircuit flash3"
} -result ok

test flash3_nodecap-1.12 {a cell without its IIN port fails} -body {
    fails_with [run_script no_pin [case_file no_pin.spice]] "no port IIN"
} -result ok

# ---------------------------------------------------------------- classes

test flash3_nodecap-2.1 {v1 node 7: seven reference units, the input copy, N1 and the hysteresis sink} -body {
    variable fixture
    set cell [::flash3_nodecap::parse_cell [::spice_support::read_text $fixture] flash3]
    classes $cell k7 7 [settings]
} -result {{x15 reference d} {x34 reference d} {x39 reference d} {x125 reference d} {x167 reference d} {x182 comparator d} {x266 input d} {x267 comparator g} {x269 reference d} {x274 reference d}}

test flash3_nodecap-2.2 {a cascode on the reference side and an upper clamp are classed} -body {
    set text ".subckt flash3 IIN IREF VDD VSS\n"
    append text "X1 k1 xcas_vcp xref_c1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2\n"
    append text "X2 VSS xc1_cl k1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2\n"
    append text "X3 xc1_y1 k1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n"
    append text "X4 k1 xinput_g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.5 l=20\n.ends\n"
    classes [::flash3_nodecap::parse_cell $text flash3] k1 1 [settings]
} -result {{x1 reference d} {x2 comparator s} {x3 comparator g} {x4 input d}}

test flash3_nodecap-2.3 {other net names through the options} -body {
    set text ".subckt flash3 IIN IREF VDD VSS\n"
    append text "X1 k1 IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5\n"
    append text "X2 cmp1_y1 k1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12\n"
    append text "X3 k1 gate_in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.5 l=20\n.ends\n"
    set cell [::flash3_nodecap::parse_cell $text flash3]
    list [classes $cell k1 1 [settings --comparator cmp{k}_ --input-gate gate_in]] \
        [catch {classes $cell k1 1 [settings]}]
} -result {{{x1 reference d} {x2 comparator g} {x3 input d}} 1}

test flash3_nodecap-2.4 {an nfet that would be a reference output fails and lists what was found} -body {
    set result [run_script unclassed [case_file unclassed_nfet.spice]]
    list [fails_with $result "X5 (nfet d=k1 g=bias s=vss b=vss, line 8) matches no class"] \
        [fails_with $result "X2 (pfet d=k1 g=iref s=vdd b=vdd, line 4) reference"] \
        [fails_with $result "X4 (nfet d=xc1_y1 g=k1 s=vss b=vss, line 6) comparator"]
} -result {ok ok ok}

test flash3_nodecap-2.5 {a device that is both comparator input and input copy fails} -body {
    fails_with [run_script ambiguous [case_file ambiguous.spice]] "both comparator input and input copy"
} -result ok

test flash3_nodecap-2.6 {a device that reaches another comparator fails} -body {
    fails_with [run_script foreign [case_file foreign_comparator.spice]] "another comparator's nets"
} -result ok

test flash3_nodecap-2.7 {a resistor on the node fails} -body {
    fails_with [run_script resistor [case_file resistor.spice]] "Rclamp (line 8) is not a kit transistor"
} -result ok

test flash3_nodecap-2.8 {a subcircuit on the node that is not a kit transistor fails} -body {
    fails_with [run_script other_subcircuit [case_file other_subcircuit.spice]] "sky130_fd_pr__cap_mim_m3_1"
} -result ok

test flash3_nodecap-2.9 {a capacitor on the node that is not Cw wiring fails} -body {
    fails_with [run_script drawn_capacitor [case_file drawn_capacitor.spice]] "not extracted wiring"
} -result ok

# ---------------------------------------------------------------- device capacitance

variable quantities [dict create \
    cgg 10.0 cgd -3.0 cgs -5.0 cdd 2.0 cds -0.5 csd -0.25 css 4.0 vds 0.5 \
    cgdo 0.1 cgso 0.2 cgbo 0.01 capbd 0.3 capbs 0.4]

test flash3_nodecap-3.1 {a gate alone: cgg with its three overlaps} -body {
    variable quantities
    round [::flash3_nodecap::device_capacitance {terminals g} $quantities]
} -result 10.31

test flash3_nodecap-3.2 {a drain alone: cdd, the gate-drain overlap and the drain junction} -body {
    variable quantities
    round [::flash3_nodecap::device_capacitance {terminals d} $quantities]
} -result 2.4

test flash3_nodecap-3.3 {a drain alone on a reversed device takes BSIM4's css} -body {
    variable quantities
    round [::flash3_nodecap::device_capacitance {terminals d} [dict replace $quantities vds -0.5]]
} -result 4.4

test flash3_nodecap-3.4 {drain and source both on the node: the channel between them drops out} -body {
    variable quantities
    round [::flash3_nodecap::device_capacitance {terminals {d s}} $quantities]
} -result 6.25

test flash3_nodecap-3.5 {the quantities asked of ngspice for a drain and for a gate} -body {
    list [::flash3_nodecap::quantities {terminals d}] [::flash3_nodecap::quantities {terminals g}]
} -result {{cdd css vds cgdo capbd} {cgg cgdo cgso cgbo}}

test flash3_nodecap-3.6 {a value ngspice did not print, or printed as nan, fails} -body {
    set groups [::flash3_nodecap::printed "nodecap_point 1\nv(xdut.k1) = 1.1\n@a\[cgg\] = nan\n" nodecap_point]
    list [catch {::flash3_nodecap::value $groups 1 @a\[cdd\]} one] $one \
        [catch {::flash3_nodecap::value $groups 1 @a\[cgg\]} two] $two \
        [::flash3_nodecap::value $groups 1 v(xdut.k1)]
} -result {1 {ngspice printed no value for @a[cdd] at the point of node 1} 1 {ngspice printed 'nan' for @a[cgg] at the point of node 1} 1.1}

# ---------------------------------------------------------------- worst node

test flash3_nodecap-4.1 {the largest total is picked in both orders} -body {
    list [::flash3_nodecap::worst {1 3e-15 2 5e-15}] [::flash3_nodecap::worst {1 5e-15 2 3e-15}]
} -result {2 1}

test flash3_nodecap-4.2 {two nodes through ngspice: k2 the larger, totals the sum of their parts} -body {
    set figures [figures_of [run_script two_nodes [case_file two_nodes.spice]]]
    set sums [lmap k {1 2} {
        expr {abs([dict get $figures k${k}_total_ff] - [dict get $figures k${k}_wiring_ff]
              - [dict get $figures k${k}_reference_ff] - [dict get $figures k${k}_input_ff]
              - [dict get $figures k${k}_comparator_ff]) < 1e-3}
    }]
    list [dict get $figures nodes] [dict get $figures max_node] \
        [expr {[dict get $figures max_ff] == [dict get $figures k2_total_ff]}] \
        [dict get $figures k1_wiring_ff] [dict get $figures k2_wiring_ff] $sums \
        [expr {[dict get $figures k1_reference_ff] > 0 && [dict get $figures k1_input_ff] > 0
               && [dict get $figures k1_comparator_ff] > 0}]
} -result {2 2 1 15.5 109 {1 1} 1}

test flash3_nodecap-4.3 {the same nodes with their wiring swapped: k1 the larger} -body {
    set figures [figures_of [run_script two_nodes_swapped [case_file two_nodes_swapped.spice]]]
    list [dict get $figures max_node] [expr {[dict get $figures max_ff] == [dict get $figures k1_total_ff]}] \
        [dict get $figures k1_wiring_ff] [dict get $figures k2_wiring_ff]
} -result {1 1 109 15.5}

# ---------------------------------------------------------------- failures of the run

test flash3_nodecap-5.1 {a device model that the kit does not define makes ngspice fail} -body {
    fails_with [run_script unknown_model [case_file unknown_model.spice]] "unknown subckt"
} -result ok

test flash3_nodecap-5.2 {a header whose model file is missing makes ngspice fail} -body {
    fails_with [run_script bad_header [case_file two_nodes.spice] --header [case_file missing_model_header.spice]] \
        "Could not find include file"
} -result ok

test flash3_nodecap-5.3 {a header at another temperature or supply than the run fails} -body {
    list [fails_with [run_script mismatch [case_file two_nodes.spice] --temp 85] "the header sets .temp"] \
        [fails_with [run_script mismatch [case_file two_nodes.spice] --vdd 1.5] "the header sets vdd"]
} -result {ok ok}

test flash3_nodecap-5.4 {bad options fail} -body {
    list [fails_with [run_script options [case_file two_nodes.spice] --corner tt] "unknown option"] \
        [fails_with [run_script options [case_file two_nodes.spice] --below 1] "--below"] \
        [fails_with [run_script options [case_file two_nodes.spice] --ac 0] "--ac"] \
        [fails_with [run_script options [case_file two_nodes.spice] --ac 3] "no node k3"] \
        [fails_with [run_script options [case_file two_nodes.spice] --vdd x] "--vdd is not a number"]
} -result {ok ok ok ok ok}

# ---------------------------------------------------------------- v1 at tt

test flash3_nodecap-6.1 {v1 at tt: seven nodes, node 7 the largest, every part present} -body {
    set figures [figures_of [real_run]]
    set parts 1
    for {set k 1} {$k <= 7} {incr k} {
        foreach part {wiring reference input comparator iref_coupling} {
            if {!([dict get $figures k${k}_${part}_ff] > 0)} {
                set parts "k${k}_${part}_ff"
            }
        }
    }
    list [dict get $figures nodes] [dict get $figures max_node] $parts
} -result {7 7 1}

# The figure is printed to six digits, 0.001 fF here
test flash3_nodecap-6.2 {v1 at tt: the wiring of node 7 is its Cw lines summed by hand} -body {
    set figures [figures_of [real_run]]
    expr {abs([dict get $figures k7_wiring_ff] - [hand_wiring k7] * 1e15) < 1e-3}
} -result 1

test flash3_nodecap-6.3 {v1 at tt: the total of node 7 agrees with the AC run within the tolerance} -body {
    set figures [figures_of [real_run]]
    set total [expr {[dict get $figures k7_total_ff] * 1e-15}]
    set ac    [expr {[dict get $figures k7_ac_ff] * 1e-15}]
    expr {abs([::flash3_nodecap::cross_check 7 $total $ac $::flash3_nodecap::tolerance]) <= $::flash3_nodecap::tolerance}
} -result 1

test flash3_nodecap-6.4 {a total just inside the tolerance on both sides passes, just past fails} -body {
    set ac [expr {[dict get [figures_of [real_run]] k7_ac_ff] * 1e-15}]
    set tolerance $::flash3_nodecap::tolerance
    lmap factor [list [expr {1 + $tolerance * 0.999}] [expr {1 - $tolerance * 0.999}] \
                      [expr {1 + $tolerance * 1.001}] [expr {1 - $tolerance * 1.001}]] {
        catch {::flash3_nodecap::cross_check 7 [expr {$ac * $factor}] $ac $tolerance}
    }
} -result {0 0 1 1}

test flash3_nodecap-6.5 {a factor of two, or the smallest part counted twice or left out, is caught} -body {
    set figures [figures_of [real_run]]
    set ac [expr {[dict get $figures k7_ac_ff] * 1e-15}]
    set total [dict get $figures k7_total_ff]
    set input [dict get $figures k7_input_ff]
    lmap wrong [list [expr {$total * 2}] [expr {$total / 2}] [expr {$total + $input}] [expr {$total - $input}]] {
        catch {::flash3_nodecap::cross_check 7 [expr {$wrong * 1e-15}] $ac $::flash3_nodecap::tolerance}
    }
} -result {1 1 1 1}

cleanupTests
}
