# ============================================================================
# input_hand.test  Input stage loop and slew by hand against the benches
# ============================================================================

package require tcltest 2.5

# tests/all.tcl sources every suite in one interpreter, and not at global
# level, so this suite keeps its names in a namespace of its own.
namespace eval ::input_hand_test {
    namespace import ::tcltest::*
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable loop      [file join $root build benches input_loop.spice]
    variable generated [lmap cell {flash3_input_diode flash3_input_copies flash3_input_driver flash3_input} {
        file join $root build flash3 $cell.spice
    }]
    variable work      [file join $root build tests input_hand]
    variable margin_tolerance    4.0
    variable crossover_tolerance 0.15
    variable slew_tolerance      0.25
    variable pi [expr {acos(-1)}]
}
source [file join $::input_hand_test::root benches input_loop.tcl]
source [file join $::input_hand_test::root tests spice_support.tcl]

namespace eval ::input_hand_test {

namespace import ::spice_support::read_text ::spice_support::header \
    ::spice_support::includes ::spice_support::values

proc run_deck {name text} {
    variable work
    return [::spice_support::run_deck [file join $work $name] $text]
}

# ---------------------------------------------------------------- loop by hand

# The surroundings of the loop bench: PB from a reference p unit, the copies
# held at the trip voltage of the comparator's first stage, 200 fF on the pin
proc surroundings {} {
    return {
Vvdd   vdd   0 1.2
Vbias  vbias 0 1.2
Iref   pb    0 {iref}
XMref  pb pb vbias vbias sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XMtp   trip pb vbias vbias sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
XMtn   trip trip 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Ehold  hold 0 trip 0 1
Cin    iin 0 200f
}
}

# Small-signal parameters of the driver and the copies at IIN = 0.5 IREF.
# The copies are XM2 to XM8 of their mirror, between its two dummies.
proc parameters_deck {netlists} {
    set text "* input stage parameters at 0.5 IREF\n[header][includes $netlists][surroundings]"
    append text {
Iin     0 iin {0.5*iref}
xdiode  iin 0 flash3_input_diode
xdriver iin pb g g vdd 0 flash3_input_driver
xcopies g hold hold hold hold hold hold hold 0 flash3_input_copies
.control
set numdgt=9
op
}
    set n sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8_lvt
    foreach {device model} [list p1 $n p2 $n p3 $n p4 $n l1 $p l2 $p o1 $p o2 $n o3 $n o4 $n o5 $p o6 $p] {
        foreach quantity {gm gds cgg cdd cgd} {
            append text "let ${quantity}_$device = @m.xdriver.x$device.m$model\[$quantity\]\n"
            append text "print ${quantity}_$device\n"
        }
    }
    for {set k 1} {$k <= 6} {incr k} {
        append text "let gds_t$k = @m.xdriver.xt$k.m$n\[gds\]\nprint gds_t$k\n"
    }
    for {set k 1} {$k <= 7} {incr k} {
        append text "let cgg_c$k = @m.xcopies.xm[expr {$k + 1}].m$n\[cgg\]\nprint cgg_c$k\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc parameter_names {} {
    set names {}
    foreach device {p1 p2 p3 p4 l1 l2 o1 o2 o3 o4 o5 o6} {
        foreach quantity {gm gds cgg cdd cgd} {
            lappend names ${quantity}_$device
        }
    }
    for {set k 1} {$k <= 6} {incr k} {
        lappend names gds_t$k
    }
    for {set k 1} {$k <= 7} {incr k} {
        lappend names cgg_c$k
    }
    return $names
}

# Node values of the hand model from the device parameters: each side of the
# pair drives its p diode; side 1 is mirrored twice onto G, side 2 is turned
# round through the n diode N1 and sunk from G twice. The loop drives the
# pair from GF alone, and the tail is not an AC ground (it sits at a few tens
# of mV), so the common source moves by a share of GF set by the tail's
# conductance, and side 2 carries more than half of the signal.
proc nodes {p} {
    dict with p {}
    set tail 0.0
    for {set k 1} {$k <= 6} {incr k} {
        set tail [expr {$tail + [set gds_t$k]}]
    }
    set copies 0.0
    for {set k 1} {$k <= 7} {incr k} {
        set copies [expr {$copies + [set cgg_c$k]}]
    }
    return [dict create \
        gm_side [expr {$gm_p1 + $gm_p2}] \
        share   [expr {($gm_p1 + $gm_p2) / (($gm_p1 + $gm_p2) + ($gm_p3 + $gm_p4) + $tail)}] \
        gm_a1   [expr {$gm_l1 + $gds_l1}] \
        gm_a2   [expr {$gm_l2 + $gds_l2}] \
        gm_n1   [expr {$gm_o2 + $gds_o2}] \
        c_a1    [expr {$cgg_l1 + $cdd_l1 + $cgg_o5 + $cgg_o6 + $cdd_p1 + $cdd_p2 - $cgd_p1 - $cgd_p2}] \
        c_a2    [expr {$cgg_l2 + $cdd_l2 + $cgg_o1 + $cdd_p3 + $cdd_p4 - $cgd_p3 - $cgd_p4}] \
        c_n1    [expr {$cgg_o2 + $cdd_o2 + $cgg_o3 + $cgg_o4 + $cdd_o1 - $cgd_o1}] \
        c_g     [expr {$copies + $cgg_p3 + $cgg_p4 + $cdd_o3 + $cdd_o4 + $cdd_o5 + $cdd_o6
                       - $cgd_o3 - $cgd_o4 - $cgd_o5 - $cgd_o6}] \
        g_g     [expr {$gds_o3 + $gds_o4 + $gds_o5 + $gds_o6}]]
}

# Complex helpers on {real imaginary} pairs
proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# T(f) = 2 gm_side (share H_a1 + (1 - share) H_a2 H_n1) / (g_g + s c_g), each
# H a one-pole node and share the common source's part of GF
proc loop_gain {node frequency} {
    variable pi
    dict with node {}
    set w [expr {2 * $pi * $frequency}]
    set h_a1 [divide {1 0} [list 1 [expr {$w * $c_a1 / $gm_a1}]]]
    set h_a2 [divide {1 0} [list 1 [expr {$w * $c_a2 / $gm_a2}]]]
    set h_n1 [divide {1 0} [list 1 [expr {$w * $c_n1 / $gm_n1}]]]
    lassign [multiply $h_a2 $h_n1] re im
    set sum [list [expr {$share * [lindex $h_a1 0] + (1 - $share) * $re}] \
                  [expr {$share * [lindex $h_a1 1] + (1 - $share) * $im}]]
    set gm [list [expr {2 * $gm_side * [lindex $sum 0]}] [expr {2 * $gm_side * [lindex $sum 1]}]]
    return [divide $gm [list $g_g [expr {$w * $c_g}]]]
}

# Crossover and phase margin of the hand model, by bisection in log frequency
proc hand_margin {node} {
    variable pi
    set low 1.0
    set high 1e9
    lassign [loop_gain $node $low] re im
    if {hypot($re, $im) <= 1} {
        error "the hand loop starts at or below 0 dB"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [loop_gain $node $middle] re im
        if {hypot($re, $im) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [loop_gain $node $low] re im
    # the hand loop's phase runs from 0 to below -90 degrees without wrapping
    set phase [expr {atan2($im, $re) * 180 / $pi}]
    if {$phase > 0} {
        set phase [expr {$phase - 360}]
    }
    return [dict create crossover_hz $low phase_margin_deg [expr {180 + $phase}]]
}

proc loop_deck {netlists} {
    variable loop
    set lines [lrange [split [read_text $loop] \n] 1 end]
    set body [lsearch -all -inline -not -regexp $lines {(?i)^\s*(\.end\s*$|\.lib\s|\.include\s)}]
    return "* loop bench at the hand point\n[header][includes $netlists][join $body \n]\n.param vdd=1.2 iref=10n\n.end"
}

proc hand_and_bench {name netlists} {
    set parameters [values [run_deck ${name}_parameters [parameters_deck $netlists]] [parameter_names]]
    set hand [hand_margin [nodes $parameters]]
    set bench [::input_loop::figures [run_deck ${name}_loop [loop_deck $netlists]]]
    set result [dict create \
        hand_crossover_hz [dict get $hand crossover_hz] \
        hand_margin_deg   [dict get $hand phase_margin_deg] \
        bench_crossover_hz [dict get $bench crossover_iin0p5_hz] \
        bench_margin_deg   [dict get $bench phase_margin_iin0p5_deg]]
    puts [format "input_hand %s: crossover %.0f / %.0f Hz, phase margin %.2f / %.2f degrees (hand / bench)" \
        $name [dict get $result hand_crossover_hz] [dict get $result bench_crossover_hz] \
        [dict get $result hand_margin_deg] [dict get $result bench_margin_deg]]
    return $result
}

proc loop_agree {result} {
    variable margin_tolerance
    variable crossover_tolerance
    set off {}
    set ratio [expr {double([dict get $result bench_crossover_hz]) / [dict get $result hand_crossover_hz]}]
    if {abs($ratio - 1) > $crossover_tolerance} {
        lappend off [format "crossover ratio %.3f" $ratio]
    }
    set gap [expr {[dict get $result bench_margin_deg] - [dict get $result hand_margin_deg]}]
    if {abs($gap) > $margin_tolerance} {
        lappend off [format "margin differs by %.2f degrees" $gap]
    }
    return [expr {[llength $off] ? [join $off ", "] : "ok"}]
}

# ---------------------------------------------------------------- slew by hand

# A step from 0 to 7.5 IREF switches the input pair fully, so the gate line
# rises at twice the tail current over its capacitance. The tail is read at
# its peak in the transient, because it grows with the pair's common mode,
# and the gate line's capacitance is the mean of its values at the first and
# the last level.
proc slew_deck {netlists} {
    set text "* input stage slew from 0 to 7.5 IREF\n[header][includes $netlists][surroundings]"
    set n sky130_fd_pr__nfet_01v8_lvt
    set tail [lmap k {1 2 3 4 5 6} {string cat "@m.x1.xdriver.xt$k.m$n\[id\]"}]
    set gate [lmap k {2 3 4 5 6 7 8} {string cat "@m.x1.xcopies.xm$k.m$n\[cgg\]"}]
    lappend gate "@m.x1.xdriver.xp3.m$n\[cgg\]" "@m.x1.xdriver.xp4.m$n\[cgg\]"
    append text "Iin 0 iin PULSE(0 {7.5*iref} 1u 0.1u 0.1u 1 2)\n"
    append text "x1  iin pb hold hold hold hold hold hold hold vdd 0 flash3_input\n"
    append text ".csparam iref={iref}\n.control\nset numdgt=9\nsave all [join $tail]\n"
    append text "op\nlet c_first = [join $gate { + }]\n"
    append text "tran 0.02u 20u\n"
    append text "let slope = deriv(v(x1.g))\nlet slew_v_per_s = vecmax(slope)\n"
    append text "let tail_t = [join $tail { + }]\nlet tail_a = vecmax(tail_t)\n"
    append text "let level = 7.5 * iref\nalter Iin dc = \$&level\n"
    append text "op\nlet c_last = [join $gate { + }]\n"
    append text "let c_g_f = (op1.c_first + c_last) / 2\n"
    append text "let hand_v_per_s = 2 * tran1.tail_a / c_g_f\n"
    append text "let slew_v_per_s = tran1.slew_v_per_s\nlet tail_a = tran1.tail_a\n"
    append text "print slew_v_per_s tail_a c_g_f hand_v_per_s\n.endc\n.end\n"
    return $text
}

proc slew_by_hand {name netlists} {
    set result [values [run_deck ${name}_slew [slew_deck $netlists]] {slew_v_per_s tail_a c_g_f hand_v_per_s}]
    puts [format "input_hand %s: tail %.2f nA, gate line %.3f pF, slew %.4f / %.4f V/us (hand / transient)" \
        $name [expr {[dict get $result tail_a] * 1e9}] [expr {[dict get $result c_g_f] * 1e12}] \
        [expr {[dict get $result hand_v_per_s] * 1e-6}] [expr {[dict get $result slew_v_per_s] * 1e-6}]]
    return $result
}

proc slew_agree {result} {
    variable slew_tolerance
    set ratio [expr {double([dict get $result slew_v_per_s]) / [dict get $result hand_v_per_s]}]
    if {abs($ratio - 1) > $slew_tolerance} {
        return [format "slew ratio %.3f" $ratio]
    }
    return ok
}

# ---------------------------------------------------------------- the comparisons

test input_hand-1.1 {agreement within the tolerances} -body {
    loop_agree {hand_crossover_hz 45000 bench_crossover_hz 50000 hand_margin_deg 62 bench_margin_deg 65.9}
} -result ok

test input_hand-1.2 {a margin just past 4 degrees is caught} -body {
    loop_agree {hand_crossover_hz 45000 bench_crossover_hz 45000 hand_margin_deg 62 bench_margin_deg 57.9}
} -result {margin differs by -4.10 degrees}

test input_hand-1.3 {a crossover twice the hand one is caught} -body {
    loop_agree {hand_crossover_hz 45000 bench_crossover_hz 90000 hand_margin_deg 62 bench_margin_deg 62}
} -result {crossover ratio 2.000}

test input_hand-1.4 {a loop of the wrong sense, 180 degrees off, is caught} -body {
    loop_agree {hand_crossover_hz 45000 bench_crossover_hz 45000 hand_margin_deg 62 bench_margin_deg -118}
} -result {margin differs by -180.00 degrees}

test input_hand-1.5 {the hand model of one pole gives 90 degrees at gm over 2 pi C} -body {
    set node {gm_side 1e-6 share 0.5 gm_a1 1 gm_a2 1 gm_n1 1 c_a1 0 c_a2 0 c_n1 0 c_g 1e-12 g_g 0}
    set hand [hand_margin $node]
    list [expr {abs([dict get $hand crossover_hz] - 2e-6 / (2 * $::input_hand_test::pi * 1e-12)) < 1}] \
        [format %.2f [dict get $hand phase_margin_deg]]
} -result {1 90.00}

test input_hand-1.6 {the hand model with its mirror poles at the crossover gives less than 90 degrees} -body {
    set fc [expr {2e-6 / (2 * $::input_hand_test::pi * 1e-12)}]
    set c [expr {1e-6 / (2 * $::input_hand_test::pi * $fc)}]
    set node [list gm_side 1e-6 share 0.5 gm_a1 1e-6 gm_a2 1e-6 gm_n1 1e-6 c_a1 $c c_a2 $c c_n1 $c c_g 1e-12 g_g 0]
    expr {[dict get [hand_margin $node] phase_margin_deg] < 60}
} -result 1

test input_hand-1.7 {a hand loop that never reaches 0 dB from above fails} -body {
    set node {gm_side 1e-15 share 0.5 gm_a1 1 gm_a2 1 gm_n1 1 c_a1 0 c_a2 0 c_n1 0 c_g 1e-12 g_g 1e-6}
    list [catch {hand_margin $node} message] $message
} -result {1 {the hand loop starts at or below 0 dB}}

test input_hand-1.8 {slew within 25 %} -body {
    slew_agree {slew_v_per_s 0.0124e6 hand_v_per_s 0.01e6}
} -result ok

test input_hand-1.9 {slew twice the hand figure is caught} -body {
    slew_agree {slew_v_per_s 0.02e6 hand_v_per_s 0.01e6}
} -result {slew ratio 2.000}

test input_hand-1.11 {a crossover just past 15 % either way is caught} -body {
    list [loop_agree {hand_crossover_hz 40000 bench_crossover_hz 46040 hand_margin_deg 62 bench_margin_deg 62}] \
        [loop_agree {hand_crossover_hz 40000 bench_crossover_hz 33960 hand_margin_deg 62 bench_margin_deg 62}] \
        [loop_agree {hand_crossover_hz 40000 bench_crossover_hz 45960 hand_margin_deg 62 bench_margin_deg 65.9}]
} -result {{crossover ratio 1.151} {crossover ratio 0.849} ok}

test input_hand-1.12 {a slew just past 25 % either way is caught} -body {
    list [slew_agree {slew_v_per_s 0.01251e6 hand_v_per_s 0.01e6}] \
        [slew_agree {slew_v_per_s 0.00749e6 hand_v_per_s 0.01e6}] \
        [slew_agree {slew_v_per_s 0.00751e6 hand_v_per_s 0.01e6}]
} -result {{slew ratio 1.251} {slew ratio 0.749} ok}

test input_hand-1.10 {a missing figure fails} -body {
    list [catch {values "slew_v_per_s = 1.0\n" {slew_v_per_s hand_v_per_s}} message] $message
} -result {1 {ngspice printed no number for hand_v_per_s}}

# ---------------------------------------------------------------- simulations

test input_hand-2.1 {generated stage: loop bench agrees with the hand model at 0.5 IREF} -body {
    loop_agree [hand_and_bench generated [lrange $generated 0 2]]
} -result ok

test input_hand-2.2 {generated stage: gate-line slew agrees with twice the tail over the line} -body {
    slew_agree [slew_by_hand generated $generated]
} -result ok

cleanupTests
}
