#!/usr/bin/env tclsh
# ==============================================================================
# mismatch_mc.tcl  Monte Carlo fixture of lvt unit pair mismatch
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval ::mismatch {
    variable root      $::sizing::root
    variable output    [file join $root tools mismatch_constants.tcl]
    variable work      [file join $root build mismatch_mc]
    variable sizes     {{2 8} {4 16} {2 10} {1 20} {3 20} {5 20} {8 20}}
    variable currents  {10e-9 60e-9 80e-9}
    variable sweep     {10e-9 20e-9 30e-9 40e-9 50e-9 60e-9 70e-9 80e-9}
    variable pairs     200
    variable seed_base 1001
    variable vdd       1.2
}

proc ::mismatch::library {section} {
    if {![info exists ::env(PDK_ROOT)]} {
        ::sizing::fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        ::sizing::fail "model library $path not found"
    }
    return ".lib $path $section"
}

# ------------------------------------------------------------------ pair deck

# One diode unit fed by the bench current and one output unit whose drain an
# ideal source holds at the diode voltage, through a 0 V ammeter
proc ::mismatch::pair {type w l current tag} {
    set fet $::sizing::device($type)
    if {$type eq "n"} {
        return [join [list \
            "Ia$tag 0 d$tag $current" \
            "Xa$tag d$tag d$tag 0 0 $fet w=$w l=$l" \
            "Ea$tag o$tag 0 d$tag 0 1" \
            "Vm$tag o$tag s$tag 0" \
            "Xb$tag s$tag d$tag 0 0 $fet w=$w l=$l"] \n]
    }
    return [join [list \
        "Ia$tag d$tag 0 $current" \
        "Xa$tag d$tag d$tag vdd vdd $fet w=$w l=$l" \
        "Ea$tag o$tag 0 d$tag 0 1" \
        "Vm$tag s$tag o$tag 0" \
        "Xb$tag s$tag d$tag vdd vdd $fet w=$w l=$l"] \n]
}

proc ::mismatch::run_size {type size seed} {
    variable currents
    variable pairs
    variable vdd
    variable work
    lassign $size w l
    set fet $::sizing::device($type)

    set deck "* sikmir unit pair mismatch, $type $w x $l um\n"
    append deck "[library tt_mm]\n.option seed=$seed\nVdd vdd 0 $vdd\n"
    set names [dict create]
    set index 0
    foreach current $currents {
        incr index
        for {set pair 1} {$pair <= $pairs} {incr pair} {
            set tag _${index}_$pair
            append deck [pair $type $w $l $current $tag] \n
            dict lappend names $current [list vm$tag#branch \
                @m.xa$tag.m$fet\[delvto\] @m.xb$tag.m$fet\[delvto\]]
        }
    }
    append deck ".control\nset num_threads=1\nop\n"
    dict for {current list} $names {
        append deck "print [join $list]\n"
    }
    append deck ".endc\n.end\n"

    set output [::sizing::run_ngspice $work mc_${type}_${w}x$l $deck]
    set result [dict create]
    dict for {current list} $names {
        set stats [::sizing::measure_sigma $output [lmap row $list {lindex $row 0}] $current $pairs]
        set shifts {}
        set logs {}
        foreach {out diode output_unit} [::sizing::printed_values $output [join $list]] {
            lappend shifts [expr {$diode - $output_unit}]
            lappend logs [expr {log($out / $current)}]
        }
        dict set stats vt_sigma [dict get [::sizing::statistics $shifts $pairs] sigma]
        dict set stats vt_gain [vt_gain $shifts $logs]
        dict set result $current $stats
    }
    return $result
}

# Slope of ln(Iout/Iin) against the VT shift of the diode less that of the
# output, through the origin; its size is the current's VT sensitivity
proc ::mismatch::vt_gain {shifts logs} {
    set cross 0.0
    set squares 0.0
    foreach x $shifts y $logs {
        set cross [expr {$cross + $x * $y}]
        set squares [expr {$squares + $x * $x}]
    }
    if {$squares == 0} {
        ::sizing::fail "no VT spread in the Monte Carlo run"
    }
    return [expr {abs($cross / $squares)}]
}

# ------------------------------------------------------------------ nominal deck

# gm/Id and gate voltage of one diode unit at each size and current, tt
proc ::mismatch::run_nominal {} {
    variable sizes
    variable sweep
    variable vdd
    variable work
    set deck "* sikmir unit gm/Id, tt without mismatch\n[library tt]\nVdd vdd 0 $vdd\n"
    set rows {}
    set index 0
    foreach type {n p} {
        set fet $::sizing::device($type)
        foreach size $sizes {
            lassign $size w l
            foreach current $sweep {
                incr index
                if {$type eq "n"} {
                    append deck "I$index 0 d$index $current\nX$index d$index d$index 0 0 $fet w=$w l=$l\n"
                    set voltage v(d$index)
                } else {
                    append deck "I$index d$index 0 $current\nX$index d$index d$index vdd vdd $fet w=$w l=$l\n"
                    set voltage v(vdd)-v(d$index)
                }
                set inner @m.x$index.m$fet
                lappend rows [list $type $w $l $current $inner\[gm\] $inner\[id\] $voltage]
            }
        }
    }
    append deck ".control\nset num_threads=1\nop\n"
    foreach row $rows {
        append deck "print [lrange $row 4 end]\n"
    }
    append deck ".endc\n.end\n"

    set output [::sizing::run_ngspice $work nominal $deck]
    set result {}
    foreach row $rows {
        lassign $row type w l current gm id voltage
        lassign [::sizing::printed_values $output [list $gm $id $voltage]] gm_value id_value vgs
        if {$id_value == 0} {
            ::sizing::fail "no drain current in the nominal run for $type $w x $l at $current A"
        }
        lappend result [dict create type $type w $w l $l current $current \
            gmid [expr {abs($gm_value / $id_value)}] vgs $vgs]
    }
    return $result
}

# ------------------------------------------------------------------ main

proc ::mismatch::main {} {
    variable sizes
    variable currents
    variable pairs
    variable seed_base
    variable output
    set started [clock milliseconds]

    set nominal [run_nominal]
    set lookup [dict create]
    foreach row $nominal {
        dict with row {
            dict set lookup [list $type $w $l $current] [list $gmid $vgs]
        }
    }

    set points {}
    set seed $seed_base
    puts [format "%-4s %6s %6s %7s %7s %8s %8s %8s %7s %7s %7s" type W L I/nA seed mean% sigma% sVT/mV gain gm/Id VGS]
    foreach type {n p} {
        foreach size $sizes {
            lassign $size w l
            set result [run_size $type $size $seed]
            foreach current $currents {
                set stats [dict get $result $current]
                lassign [dict get $lookup [list $type $w $l $current]] gmid vgs
                lappend points [dict create type $type w $w l $l current $current \
                    samples [dict get $stats count] seed $seed \
                    mean [format %.6g [dict get $stats mean]] sigma [format %.6g [dict get $stats sigma]] \
                    vt_sigma [format %.6g [dict get $stats vt_sigma]] vt_gain [format %.6g [dict get $stats vt_gain]] \
                    gmid [format %.6g $gmid] vgs [format %.6g $vgs]]
                puts [format "%-4s %6g %6g %7g %7d %8.3f %8.3f %8.3f %7.2f %7.2f %7.4f" $type $w $l \
                    [expr {$current * 1e9}] $seed [expr {100 * [dict get $stats mean]}] \
                    [expr {100 * [dict get $stats sigma]}] [expr {1e3 * [dict get $stats vt_sigma]}] \
                    [dict get $stats vt_gain] $gmid $vgs]
            }
            incr seed
        }
    }

    if {![regexp {ngspice-\S+} [exec ngspice -v] version]} {
        set version ngspice
    }
    set out [open $output w]
    puts $out "# Generated by `tclsh tools/mismatch_mc.tcl`; do not edit, run it again instead."
    puts $out "# $version, sky130A tt_mm, $pairs independent 1:1 pairs for each point,"
    puts $out "# sigma and mean of Iout/Iin - 1, sigma of the pair's drawn VT difference (delvto, V)"
    puts $out "# and the slope of ln(Iout/Iin) against it (vt_gain, 1/V); gm/Id and VGS (VSG for p)"
    puts $out "# from the same units at tt without mismatch, VDD 1.2 V, 27 C."
    puts $out ""
    puts $out "set mismatch(format) 1"
    puts $out ""
    puts $out "set mismatch(points) {"
    foreach point $points {
        puts $out "    {$point}"
    }
    puts $out "}"
    puts $out ""
    puts $out "set mismatch(gmid) {"
    foreach row $nominal {
        dict set row gmid [format %.6g [dict get $row gmid]]
        dict set row vgs [format %.6g [dict get $row vgs]]
        puts $out "    {$row}"
    }
    puts $out "}"
    close $out
    puts "wrote $output in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[catch ::mismatch::main message]} {
    puts stderr "mismatch_mc: $message"
    exit 1
}
