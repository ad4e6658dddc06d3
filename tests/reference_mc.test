# ==============================================================================
# reference_mc.test  Reference array Monte Carlo against the prediction
# ==============================================================================

package require tcltest 2.5

namespace eval ::reference_mc_test {
    namespace import ::tcltest::*
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable script    [file join $root tools sizing.tcl]
    variable units     [file join $root build sizing units.tcl]
    variable netlist   [file join $root build flash3 flash3_reference.spice]
    variable cases     [file join $root tests cases reference_mc]
    variable work      [file join $root build tests reference_mc]
    variable pdk_root  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable runs      10
    variable per_run   20
    variable copies    200
    variable seed      7311
    variable iref      10e-9
    variable tolerance 0.25
    # units of each output; OUT8 feeds the hysteresis diode
    variable outputs   {OUT1 1 OUT2 2 OUT3 3 OUT4 4 OUT5 5 OUT6 6 OUT7 7 OUT8 1}
}
source $::reference_mc_test::script

namespace eval ::reference_mc_test {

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
    foreach key {p,w p,l pref11,sigma_ratio pref17,sigma_ratio} {
        if {![dict exists $values $key]} {
            error "$units has no sizing($key)"
        }
    }
    return $values
}

# Checks the generated subcircuit: ports, one diode unit, the units of each
# output, every active unit of the given size, dummies shorted to VDD. Returns the
# unit count of each drain net.
proc check_netlist {path w l} {
    if {![file exists $path]} {
        error "reference netlist $path not found (it is made by the flash3 layout script)"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set ports "IN D OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VDD"
    if {![regexp -nocase -line "^\\.subckt\\s+flash3_reference\\s+[join $ports {\s+}]\\s*\$" $text]} {
        error "$path has no .subckt flash3_reference $ports"
    }
    set counts [dict create D 0 OUT1 0 OUT2 0 OUT3 0 OUT4 0 OUT5 0 OUT6 0 OUT7 0 OUT8 0 dummy 0]
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> d g s b model rest]} {
            continue
        }
        if {$model ne $::sizing::device(p)} {
            error "$path holds a device other than $::sizing::device(p): $line"
        }
        if {[string toupper "$s $b"] ne "VDD VDD"} {
            error "$path: source or bulk not at VDD in $line"
        }
        if {[string toupper "$d $g"] eq "VDD VDD"} {
            dict incr counts dummy
            continue
        }
        if {![regexp -nocase {\mw\s*=\s*([0-9.eE+-]+)} $rest -> dw] || ![regexp -nocase {\ml\s*=\s*([0-9.eE+-]+)} $rest -> dl]} {
            error "$path: no W or L in $line"
        }
        if {abs($dw - $w) > 1e-6 || abs($dl - $l) > 1e-6} {
            error "$path: unit W $dw L $dl, but the sizing chose W $w L $l"
        }
        set net [string toupper $d]
        if {[string toupper $g] ne "IN" || ![dict exists $counts $net]} {
            error "$path: unexpected connection in $line"
        }
        dict incr counts $net
    }
    variable outputs
    set expected [dict create D 1 {*}$outputs]
    dict for {net count} $expected {
        if {[dict get $counts $net] != $count} {
            error "$path: [dict get $counts $net] units drain into $net, expected $count"
        }
    }
    return $counts
}

# Copies of the array, each with IREF drawn out of IN and every output held
# at IN's voltage through a 0 V ammeter. The run time of one operating point
# grows faster than the device count, so the copies are split over runs of
# their own seed, and the dummies, which carry no current, are left out.
proc reference_deck {path run} {
    variable per_run
    variable seed
    variable iref
    variable pdk_root
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    set deck "* sikmir flash3_reference Monte Carlo, run $run of $per_run copies\n"
    append deck ".lib $library tt_mm\n.option seed=[expr {$seed + $run}]\n.include $path\n"
    append deck "Vdd vdd 0 1.2\n"
    set names {}
    variable outputs
    set first [expr {$run * $per_run + 1}]
    for {set copy $first} {$copy < $first + $per_run} {incr copy} {
        append deck "Iin$copy in$copy 0 $iref\n"
        # the diode's drain D on its gate line, as its cascode holds it in flash3
        append deck "Xr$copy in$copy in$copy"
        foreach {port count} $outputs {
            append deck " out${copy}_[string range $port 3 end]"
        }
        append deck " vdd flash3_reference\n"
        append deck "Eh$copy hold$copy 0 in$copy 0 1\n"
        foreach {port count} $outputs {
            set k [string range $port 3 end]
            append deck "Vm${copy}_$k out${copy}_$k hold$copy 0\n"
            dict lappend names $k vm${copy}_$k#branch
        }
    }
    append deck ".control\nset num_threads=1\nop\nprint [join [concat {*}[dict values $names]]]\n.endc\n.end\n"
    return [list $deck $names]
}

# The subcircuit without its dummies
proc active_only {path folder} {
    set in [open $path]
    set text [read $in]
    close $in
    file mkdir $folder
    set stripped [file join $folder flash3_reference_active.spice]
    set out [open $stripped w]
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S+\s+VDD\s+VDD\s+VDD\s+VDD\s} $line]} {
            puts $out $line
        }
    }
    close $out
    return $stripped
}

# Sigma of each output's ratio error, and the widest relative deviation from
# the prediction; the output that sets it is named
proc compare {output names sizes} {
    variable copies
    variable iref
    variable outputs
    set rows {}
    set worst ""
    dict for {k list} $names {
        set count [dict get $outputs OUT$k]
        set measured [sizing::measure_sigma $output $list [expr {$count * $iref}] $copies]
        set expected [dict get $sizes pref1$count,sigma_ratio]
        set deviation [expr {[dict get $measured sigma] / $expected - 1.0}]
        lappend rows $k [dict get $measured sigma] $expected $deviation
        if {$worst eq "" || abs($deviation) > abs([lindex $worst 1])} {
            set worst [list $k $deviation]
        }
    }
    return [list $rows $worst]
}

# 1 when a relative deviation lies within the tolerance
proc within {deviation} {
    variable tolerance
    expr {abs($deviation) <= $tolerance}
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

# ------------------------------------------------------------------ netlist check

test reference_mc-1.1 {a written array of the right shape passes} -body {
    dict get [check_netlist [file join $cases good.spice] 2.5 19.5] OUT7
} -result 7

test reference_mc-1.2 {an output one unit short fails} -body {
    failure {check_netlist [file join $cases bit4_three.spice] 2.5 19.5}
} -match glob -result {*3 units drain into OUT4, expected 4}

test reference_mc-1.3 {a unit of another size fails} -body {
    failure {check_netlist [file join $cases good.spice] 2.5 20}
} -match glob -result {*unit W 2.5 L 19.5, but the sizing chose W 2.5 L 20}

test reference_mc-1.4 {a missing netlist fails} -body {
    failure {check_netlist [file join $cases no_such_array.spice] 2.5 19.5}
} -match glob -result {reference netlist * not found *}

test reference_mc-1.5 {a subcircuit with the ports out of order fails} -body {
    failure {check_netlist [file join $cases swapped_ports.spice] 2.5 19.5}
} -match glob -result {*has no .subckt flash3_reference IN D OUT1*}

# ------------------------------------------------------------------ comparison

# two outputs of known sigma, with the predictions set so that either is
# the worst
proc known {first second} {
    set pairs {}
    foreach {copy a b} {1 1.02 2.04 2 0.98 1.96 3 1.0 2.0} {
        lappend pairs vm${copy}_1#branch [expr {$a * 10e-9}] vm${copy}_2#branch [expr {$b * 10e-9}]
    }
    set names [dict create 1 {vm1_1#branch vm2_1#branch vm3_1#branch} 2 {vm1_2#branch vm2_2#branch vm3_2#branch}]
    set sizes [dict create pref11,sigma_ratio $first pref12,sigma_ratio $second]
    lindex [compare [printed $pairs] $names $sizes] 1
}

test reference_mc-2.1 {the output furthest from its prediction is named, first} -setup {
    set saved $copies
    set copies 3
} -body {
    lassign [known 0.01 0.02] k deviation
    list $k [format %.3f $deviation]
} -cleanup {
    set copies $saved
} -result {1 1.000}

test reference_mc-2.2 {the output furthest from its prediction is named, second} -setup {
    set saved $copies
    set copies 3
} -body {
    lassign [known 0.02 0.01] k deviation
    list $k [format %.3f $deviation]
} -cleanup {
    set copies $saved
} -result {2 1.000}

test reference_mc-2.3 {a missing output current fails} -setup {
    set saved $copies
    set copies 2
} -body {
    set output [printed {vm1_1#branch 1e-8}]
    failure {compare $output [dict create 1 {vm1_1#branch vm2_1#branch}] [dict create pref11,sigma_ratio 0.01]}
} -cleanup {
    set copies $saved
} -result {ngspice output has no value for vm2_1#branch}

test reference_mc-2.4 {a garbled output current fails} -setup {
    set saved $copies
    set copies 2
} -body {
    set output [printed {vm1_1#branch 1e-8 vm2_1#branch 1e-8q}]
    failure {compare $output [dict create 1 {vm1_1#branch vm2_1#branch}] [dict create pref11,sigma_ratio 0.01]}
} -cleanup {
    set copies $saved
} -result {ngspice output has a garbled value for vm2_1#branch: '1e-8q'}

test reference_mc-2.5 {tolerance: just inside and just past 25 %} -body {
    list [within 0.2499] [within -0.2499] [within 0.2501] [within -0.2501]
} -result {1 1 0 0}

# ------------------------------------------------------------------ Monte Carlo

test reference_mc-3.1 {Monte Carlo sigma of each output ratio within 25 % of the prediction} -body {
    set sizes [read_units]
    check_netlist $netlist [dict get $sizes p,w] [dict get $sizes p,l]
    set active [active_only $netlist $work]
    set output ""
    set names {}
    for {set run 0} {$run < $runs} {incr run} {
        lassign [reference_deck $active $run] deck run_names
        append output [sizing::run_ngspice $work flash3_reference_mc_$run $deck]
        dict for {k list} $run_names {
            dict lappend names $k {*}$list
        }
    }
    lassign [compare $output $names $sizes] rows worst
    foreach {k sigma expected deviation} $rows {
        puts [format "reference_mc: output %d, %d copies, ratio sigma %.3f %% measured, %.3f %% predicted, %+.1f %%" \
            $k $copies [expr {100 * $sigma}] [expr {100 * $expected}] [expr {100 * $deviation}]]
    }
    within [lindex $worst 1]
} -result 1

cleanupTests
}
