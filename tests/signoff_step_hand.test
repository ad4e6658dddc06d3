# ============================================================================
# signoff_step_hand.test  flash3 step 0 to 7.5 IREF by hand against the bench
# ============================================================================

package require tcltest 2.5

# Runs after `signoff run signoff/flash3.toml` and reads the step bench at
# tt, 27 C, 1.2 V. By hand, the step from 0 to 7.5 IREF has three parts.
#
# The driver's pair is switched fully, so the gate line slews at twice the
# driver's peak tail current over its capacitance Cg, until it lies within
# the pair's linear range, 2 n UT of one side, below its final level:
#
#   tA = (VG(7.5 IREF) - 2 n UT - VG(0)) Cg / (2 Itail)
#
# The loop then closes with its time constant tau = Cg / Gm, Gm twice the
# transconductance of one side of the pair, so the gate line lies
# vd = 2 n UT exp(-s / tau) below its final level and copy 7 sinks
# 7.5 IREF exp(-vd / nc UT), nc UT the copy's Id / gm. Node 7 falls from
# where the clamp holds it at IIN = 0 to the trip point of the first stage
# on what copy 7 sinks beyond T7up, the up threshold from the dc bench, and
# the step is done at the s where that charge reaches Cx (VX(0) - Vtrip).
# Cx is the node's capacitance with its devices, from the nodecap bench.
# The clamp's release and the encoder are left out, so 30 % is allowed.
namespace eval ::signoff_step_hand_test {
    namespace import ::tcltest::*
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable cases     [file join $root tests cases signoff_step_hand]
    variable spec      [file join $root build signoff flash3 spec]
    variable netlist   [file join $root build flash3 flash3.spice]
    variable work      [file join $root build tests signoff_step_hand]
    variable tolerance 0.3
    variable step      7
}
source [file join $::signoff_step_hand_test::root tests spice_support.tcl]

namespace eval ::signoff_step_hand_test {

namespace import ::spice_support::read_text ::spice_support::header \
    ::spice_support::includes ::spice_support::values

# ---------------------------------------------------------------- by hand

proc parts_deck {netlist} {
    set n sky130_fd_pr__nfet_01v8_lvt
    set tail [lmap k {1 2 3 4 5 6} {string cat "@m.x1.xinput.xdriver.xt$k.m$n\[id\]"}]
    set gate [lmap k {2 3 4 5 6 7 8} {string cat "@m.x1.xinput.xcopies.xm$k.m$n\[cgg\]"}]
    lappend gate "@m.x1.xinput.xdriver.xp3.m$n\[cgg\]" "@m.x1.xinput.xdriver.xp4.m$n\[cgg\]"
    set pair_gm [lmap k {1 2} {string cat "@m.x1.xinput.xdriver.xp$k.m$n\[gm\]"}]
    set pair_id [lmap k {1 2} {string cat "@m.x1.xinput.xdriver.xp$k.m$n\[id\]"}]
    set copy "@m.x1.xinput.xcopies.xm8.m$n"
    set text "* flash3 step parts at tt, 27 C, 1.2 V\n[header][includes [list $netlist]]"
    append text {
Vdd  vdd 0 1.2
Iref iref 0 10n
Iin  0 iin PWL(0 0 1u 0 1.1u 75n)
Cin  iin 0 200f
X1   iin iref t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 vdd 0 flash3
* first stage alone: N1 sinks the current of its load P1
Ep   ep 0 iref 0 1
XPl  yl ep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
Vl   yl 0 0.6
Bn   0 xn I=i(Vl)
XN1  xn xn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.control
set numdgt=9
}
    append text "save all [join $tail]\n"
    append text "op\nlet rest_v = v(x1.k7)\nlet trip_v = v(xn)\nlet gate_0_v = v(x1.xinput.g)\n"
    append text "let cg_0 = [join $gate { + }]\n"
    append text "tran 0.05u 12u\nlet tail_t = [join $tail { + }]\nlet tail_a = vecmax(tail_t)\n"
    append text "alter @Iin\[pwl\] = \[ 0 75n 1 75n \]\nop\n"
    append text "let gate_f_v = v(x1.xinput.g)\nlet cg_f = [join $gate { + }]\n"
    append text "let gm_s = 2 * ([join $pair_gm { + }])\n"
    append text "let pair_nut_v = ([join $pair_id { + }]) / ([join $pair_gm { + }])\n"
    append text "let copy_nut_v = ${copy}\[id\] / ${copy}\[gm\]\n"
    append text "let cg_f = (op1.cg_0 + cg_f) / 2\n"
    append text "let rest_v = op1.rest_v\nlet trip_v = op1.trip_v\nlet gate_0_v = op1.gate_0_v\n"
    append text "let tail_a = tran1.tail_a\n"
    append text "print rest_v trip_v gate_0_v gate_f_v tail_a cg_f gm_s pair_nut_v copy_nut_v\n.endc\n.end\n"
    return $text
}

proc parts {} {
    variable work
    variable netlist
    values [::spice_support::run_deck $work [parts_deck $netlist]] \
        {rest_v trip_v gate_0_v gate_f_v tail_a cg_f gm_s pair_nut_v copy_nut_v}
}

# Hand time in us from the parts (V, A, F, S), the node's capacitance in fF,
# the up threshold T7up and the final level in IREF: the slew, the loop's
# part up to the node's trip, and their sum. The loop's part is stepped in
# a thousandth of tau or of the node's fall at the full overdrive, and
# in no less than a 200000th of that fall.
proc hand_us {parts node_ff threshold level iref} {
    if {$threshold >= $level} {
        error "threshold $threshold IREF at or above the final level $level IREF leaves the node no current"
    }
    dict with parts {
        set linear [expr {2 * $pair_nut_v}]
        set slew [expr {max(0.0, $gate_f_v - $linear - $gate_0_v) * $cg_f / (2 * $tail_a)}]
        set tau [expr {$cg_f / $gm_s}]
        set charge [expr {$node_ff * 1e-15 * ($rest_v - $trip_v)}]
    }
    set full [expr {$charge / (($level - $threshold) * $iref)}]
    set step [expr {max(min($tau, $full) / 1000, $full / 200000)}]
    set delivered 0.0
    set s 0.0
    for {set round 0} {$delivered < $charge} {incr round} {
        if {$round > 1000000} {
            error "the node never reaches its trip point"
        }
        set vd [expr {$linear * exp(-($s + $step / 2) / $tau)}]
        set sunk [expr {$level * exp(-$vd / [dict get $parts copy_nut_v])}]
        set delivered [expr {$delivered + max(0.0, $sunk - $threshold) * $iref * $step}]
        set s [expr {$s + $step}]
    }
    return [list [expr {$slew * 1e6}] [expr {$s * 1e6}] [expr {($slew + $s) * 1e6}]]
}

# ---------------------------------------------------------------- figures of the run

# One figure of a log of `name = number` lines
proc figure {path name} {
    set found ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\S+) = (.*)$} $line -> key value] && $key eq $name} {
            if {![string is double -strict $value]} {
                error "$path: $name has no number in '$line'"
            }
            if {$found ne ""} {
                error "$path: $name is printed twice"
            }
            set found $value
        }
    }
    if {$found eq ""} {
        error "$path has no $name"
    }
    return $found
}

# "ok" when the bench lies within the tolerance of the hand figure, in
# either direction, otherwise what is off
proc agree {hand bench tolerance} {
    set ratio [expr {double($bench) / $hand}]
    if {abs($ratio - 1) > $tolerance} {
        return [format "bench %.2f us against %.2f us by hand, ratio %.3f" $bench $hand $ratio]
    }
    return ok
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# ---------------------------------------------------------------- the checks

set known {rest_v 0.60 trip_v 0.33 gate_0_v 0.26 gate_f_v 0.40 tail_a 60e-9 cg_f 4e-12 gm_s 1e-3
           pair_nut_v 0.036 copy_nut_v 0.036}

test step_hand-1.1 {with a fast loop the parts are the slew and Cx dV / (level - threshold) IREF} -body {
    lassign [hand_us $known 150 7.14 7.5 10e-9] slew node total
    list [format %.2f $slew] [expr {abs($node - 11.25) < 0.05}] [expr {abs($total - $slew - $node) < 1e-9}]
} -result {2.27 1 1}

test step_hand-1.1a {a slower loop adds to the node's part and leaves the slew} -body {
    set slow [dict replace $known gm_s 1e-6]
    lassign [hand_us $slow 150 7.14 7.5 10e-9] slew node total
    list [format %.2f $slew] [expr {$node > 12.25}]
} -result {2.27 1}

test step_hand-1.2 {a bench just inside 30 % above and below passes} -body {
    list [agree 20.0 25.99 0.3] [agree 20.0 14.01 0.3]
} -result {ok ok}

test step_hand-1.3 {just past 30 % above fails} -body {
    agree 20.0 26.01 0.3
} -result {bench 26.01 us against 20.00 us by hand, ratio 1.300}

test step_hand-1.4 {just past 30 % below fails} -body {
    agree 20.0 13.99 0.3
} -result {bench 13.99 us against 20.00 us by hand, ratio 0.700}

test step_hand-1.5 {a bench at twice the hand time fails} -body {
    agree 15.917 31.834 0.3
} -result {bench 31.83 us against 15.92 us by hand, ratio 2.000}

test step_hand-1.6 {a threshold above the final level fails} -body {
    failure {hand_us $known 150 7.6 7.5 10e-9}
} -result {threshold 7.6 IREF at or above the final level 7.5 IREF leaves the node no current}

test step_hand-1.7 {a figure is read from its log} -body {
    figure [file join $cases figures.txt] settle_s7_us
} -result 28.4631

test step_hand-1.8 {a missing figure fails} -body {
    failure {figure [file join $cases figures.txt] settle_s9_us}
} -match glob -result {*has no settle_s9_us}

test step_hand-1.9 {a garbled figure fails} -body {
    failure {figure [file join $cases garbled.txt] k7_total_ff}
} -match glob -result {*k7_total_ff has no number*}

test step_hand-1.10 {a figure printed twice fails} -body {
    failure {figure [file join $cases twice.txt] overdrive_up_k7_lsb}
} -match glob -result {*overdrive_up_k7_lsb is printed twice}

test step_hand-1.11 {a missing log fails} -body {
    failure {figure [file join $cases no_such.txt] settle_s7_us}
} -match glob -result {*no_such.txt not found}

# ---------------------------------------------------------------- the run

test step_hand-2.1 {the sign-off's step 0 to 7.5 IREF at tt within 30 % of the hand figure} -body {
    set bench [figure [file join $spec step tt post.log] settle_s${step}_us]
    set node_ff [figure [file join $spec nodecap tt command.log] k7_total_ff]
    set overdrive [figure [file join $spec dc tt post.log] overdrive_up_k7_lsb]
    set found [parts]
    lassign [hand_us $found $node_ff [expr {7.5 - $overdrive}] 7.5 10e-9] gate node total
    puts [format "step_hand: slew %.2f us (%.3f V to %.3f V, %.2f pF, tail %.1f nA), node 7 %.2f us\
        (%.3f V to trip %.3f V, %.1f fF, overdrive %.3f IREF, tau %.2f us); %.2f us by hand, %.2f us on the bench" \
        $gate [dict get $found gate_0_v] [dict get $found gate_f_v] [expr {[dict get $found cg_f] * 1e12}] \
        [expr {[dict get $found tail_a] * 1e9}] $node [dict get $found rest_v] [dict get $found trip_v] \
        $node_ff $overdrive [expr {[dict get $found cg_f] / [dict get $found gm_s] * 1e6}] $total $bench]
    agree $total $bench $tolerance
} -result ok

}

namespace eval ::signoff_step_hand_test {
    cleanupTests
}
