# ==============================================================================
# mirror_mc.test  1:4 n mirror Monte Carlo against the prediction
# ==============================================================================

package require tcltest 2.5

# tests/all.tcl sources every suite in one interpreter, so this suite keeps
# its names in a namespace of its own.
namespace eval ::mirror_mc_test {
    namespace import ::tcltest::*
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable script    [file join $root tools sizing.tcl]
    variable units     [file join $root build sizing units.tcl]
    variable netlist   [file join $root build prims prims_nmirror_1_4.spice]
    variable work      [file join $root build tests mirror_mc]
    variable pdk_root  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable copies    200
    variable seed      7301
    variable iin       10e-9
    variable tolerance 0.25
    foreach name {deck deviation expected found measured names output sizes} {
        variable $name
    }
}
source $::mirror_mc_test::script

# A stand-in netlist can be given with -load {set ::mirror_mc_netlist PATH}
::tcltest::loadTestedCommands
if {[info exists ::mirror_mc_netlist]} {
    set ::mirror_mc_test::netlist $::mirror_mc_netlist
}

namespace eval ::mirror_mc_test {

# ------------------------------------------------------------------ helpers

proc read_units {} {
    variable units
    if {![file exists $units]} {
        error "$units not found (it is made by tclsh tools/sizing.tcl)"
    }
    set child [interp create -safe]
    set in [open $units]
    $child eval [read $in]
    close $in
    set values [$child eval {array get sizing}]
    interp delete $child
    foreach key {n,w n,l mirror14,sigma_ratio} {
        if {![dict exists $values $key]} {
            error "$units has no sizing($key)"
        }
    }
    return $values
}

# Checks the generated subcircuit: ports, one diode unit, four output units,
# shorted dummies, every unit of the given size. Returns the device counts.
proc check_netlist {path w l} {
    if {![file exists $path]} {
        error "mirror netlist $path not found (it is made by the prims generator)"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp -nocase -line {^\.subckt\s+prims_nmirror_1_4\s+IN\s+OUT1\s+VSS\s*$} $text]} {
        error "$path has no .subckt prims_nmirror_1_4 IN OUT1 VSS"
    }
    set counts [dict create diode 0 output 0 dummy 0]
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> d g s b model rest]} {
            continue
        }
        if {$model ne $::sizing::device(n)} {
            error "$path holds a device other than $::sizing::device(n): $line"
        }
        if {![regexp -nocase {\mw\s*=\s*([0-9.eE+-]+)} $rest -> dw] || ![regexp -nocase {\ml\s*=\s*([0-9.eE+-]+)} $rest -> dl]} {
            error "$path: no W or L in $line"
        }
        if {abs($dw - $w) > 1e-6 || abs($dl - $l) > 1e-6} {
            error "$path: unit W $dw L $dl, but the sizing chose W $w L $l"
        }
        if {[string toupper "$s $b"] ne "VSS VSS"} {
            error "$path: source or bulk not at VSS in $line"
        }
        set pins [string toupper "$d $g"]
        switch -- $pins {
            "IN IN"     {dict incr counts diode}
            "OUT1 IN"   {dict incr counts output}
            "VSS VSS"   {dict incr counts dummy}
            default     {error "$path: unexpected connection in $line"}
        }
    }
    if {[dict get $counts diode] != 1 || [dict get $counts output] != 4} {
        error "$path: [dict get $counts diode] diode and [dict get $counts output] output units, expected 1 and 4"
    }
    return $counts
}

# Copies of the mirror, each with 10 nA into IN and OUT1 held at IN's
# voltage through a 0 V ammeter
proc mirror_deck {path} {
    variable copies
    variable seed
    variable iin
    variable pdk_root
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    set deck "* sikmir prims_nmirror_1_4 Monte Carlo, $copies copies\n"
    append deck ".lib $library tt_mm\n.option seed=$seed\n.include $path\n"
    set names {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        append deck "Iin$copy 0 in$copy $iin\n"
        append deck "Xm$copy in$copy out$copy 0 prims_nmirror_1_4\n"
        append deck "Eh$copy hold$copy 0 in$copy 0 1\n"
        append deck "Vm$copy hold$copy out$copy 0\n"
        lappend names vm$copy#branch
    }
    append deck ".control\nset num_threads=1\nop\nprint [join $names]\n.endc\n.end\n"
    return [list $deck $names]
}

proc printed {pairs} {
    set text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    foreach {name value} $pairs {
        append text "$name = $value\n"
    }
    return $text
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# ------------------------------------------------------------------ measurement

test mirror_mc-1.1 {ratio sigma of known currents} -body {
    set output [printed {vm1#branch 4.04e-8 vm2#branch 3.96e-8 vm3#branch 4.08e-8 vm4#branch 3.92e-8}]
    set measured [sizing::measure_sigma $output {vm1#branch vm2#branch vm3#branch vm4#branch} 40e-9 4]
    list [dict get $measured count] [expr {abs([dict get $measured mean]) < 1e-12}] [format %.6f [dict get $measured sigma]]
} -result [list 4 1 [format %.6f [expr {sqrt(0.001 / 3)}]]]

test mirror_mc-1.2 {garbled value fails} -body {
    set output [printed {vm1#branch 4.04e-8 vm2#branch 3.96e-8x vm3#branch 4.08e-8}]
    failure {sizing::measure_sigma $output {vm1#branch vm2#branch vm3#branch} 40e-9 3}
} -result {ngspice output has a garbled value for vm2#branch: '3.96e-8x'}

test mirror_mc-1.3 {missing value fails} -body {
    set output [printed {vm1#branch 4.04e-8 vm3#branch 4.08e-8}]
    failure {sizing::measure_sigma $output {vm1#branch vm2#branch vm3#branch} 40e-9 3}
} -result {ngspice output has no value for vm2#branch}

test mirror_mc-1.4 {one sample fewer than needed fails} -body {
    set output [printed {vm1#branch 4.04e-8 vm2#branch 3.96e-8 vm3#branch 4.08e-8}]
    failure {sizing::measure_sigma $output {vm1#branch vm2#branch vm3#branch} 40e-9 4}
} -result {3 samples asked for, at least 4 needed}

test mirror_mc-1.5 {exactly the samples needed pass} -body {
    set output [printed {vm1#branch 4.04e-8 vm2#branch 3.96e-8 vm3#branch 4.08e-8}]
    dict get [sizing::measure_sigma $output {vm1#branch vm2#branch vm3#branch} 40e-9 3] count
} -result 3

test mirror_mc-1.6 {current of the wrong sign fails} -body {
    set output [printed {vm1#branch 4.04e-8 vm2#branch -3.96e-8}]
    failure {sizing::measure_sigma $output {vm1#branch vm2#branch} 40e-9 2}
} -result {output current -3.96e-8 has the wrong sign for reference 40e-9}

test mirror_mc-1.7 {empty ngspice output fails} -body {
    failure {sizing::measure_sigma "" {vm1#branch vm2#branch} 40e-9 2}
} -result {ngspice output has no value for vm1#branch}

test mirror_mc-1.8 {missing mirror netlist fails} -body {
    failure {check_netlist [file join $root tests cases no_such_mirror.spice] 5 20}
} -match glob -result {mirror netlist * not found (it is made by the prims generator)}

# ------------------------------------------------------------------ Monte Carlo

test mirror_mc-2.1 {units file holds the sizes and the prediction} -body {
    set sizes [read_units]
    expr {[dict get $sizes mirror14,sigma_ratio] > 0}
} -result 1

test mirror_mc-2.2 {built mirror netlist has the shape and the chosen unit} -body {
    set sizes [read_units]
    set found [check_netlist $netlist [dict get $sizes n,w] [dict get $sizes n,l]]
    list [dict get $found diode] [dict get $found output]
} -result {1 4}

test mirror_mc-2.3 {Monte Carlo ratio sigma within 25 % of the prediction} -body {
    set sizes [read_units]
    check_netlist $netlist [dict get $sizes n,w] [dict get $sizes n,l]
    lassign [mirror_deck $netlist] deck names
    set output [sizing::run_ngspice $work prims_nmirror_1_4_mc $deck]
    set measured [sizing::measure_sigma $output $names [expr {4 * $iin}] $copies]
    set expected [dict get $sizes mirror14,sigma_ratio]
    set deviation [expr {[dict get $measured sigma] / $expected - 1.0}]
    puts [format "mirror_mc: %d copies, ratio sigma %.3f %% measured, %.3f %% predicted, %+.1f %%" \
        [dict get $measured count] [expr {100 * [dict get $measured sigma]}] [expr {100 * $expected}] [expr {100 * $deviation}]]
    expr {abs($deviation) <= $tolerance}
} -result 1

cleanupTests
}
