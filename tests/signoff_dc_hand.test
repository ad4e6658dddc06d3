# ============================================================================
# signoff_dc_hand.test  flash3 DC thresholds against a hand calculation
# ============================================================================

package require tcltest 2.5

# Runs after `signoff run signoff/flash3.toml` and reads the thresholds that
# the dc bench printed at tt, 27 C, 1.2 V. By hand, threshold k is where
# input copy k sinks what reference output k sources:
#
#   T(k) = k rp / rn(k) - h / 2
#
# rp is the current of a p unit over that of the diode unit; the cascodes
# hold both at one drain voltage, so the deck puts the unit's drain on the
# diode's. rn(k) is the current of an n copy with its drain at the
# comparison node against the input diode at k IREF, and h = 0.1 IREF the
# hysteresis current, one unit of the ten-unit hysteresis diode, which the
# mean of the up and down thresholds halves. The node sits at the first
# stage's trip point, the gate voltage at which N1 sinks the current of its
# starved load P1. Three operating points
# give these currents. The pin floor and the driver's offset are left out,
# so 0.15 LSB is allowed at each threshold.
namespace eval ::signoff_dc_hand_test {
    namespace import ::tcltest::*
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable cases     [file join $root tests cases signoff_dc_hand]
    variable fixtures  [file join $root tests fixtures signoff_dc_hand]
    variable post      [file join $root build signoff flash3 spec dc tt_temp_27_vdd_1.2 post.log]
    variable work      [file join $root build tests signoff_dc_hand]
    variable tolerance 0.15
    variable hysteresis 0.1
}
source [file join $::signoff_dc_hand_test::root tests spice_support.tcl]

namespace eval ::signoff_dc_hand_test {

namespace import ::spice_support::read_text ::spice_support::header ::spice_support::values

# ---------------------------------------------------------------- by hand

proc unit_currents {} {
    variable work
    set text "* flash3 thresholds by hand at tt, 27 C, 1.2 V\n[header tt 27 1.2]"
    append text {
Vdd vdd 0 1.2
Ipd gp 0 10n
XPd gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
Ep ep 0 gp 0 1
XPl yl ep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
Vl yl 0 0.6
Bn 0 xn I=i(Vl)
XN1 xn xn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Eo eo 0 gp 0 1
XPo od eo pos pos sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
Eod od 0 gp 0 1
Vpo vdd pos 0
Ind vdd gn 10n
XNd gn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8.5 l=20
Eg eg 0 gn 0 1
XNc nd eg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8.5 l=20
Vnc nd2 nd 0
Enc nd2 0 xn 0 1
.control
op
let node = v(xn)
let ip = i(Vpo)
print node ip
foreach k 1 2 3 4 5 6 7
  alter Ind dc = $k*10n
  op
  let in_$k = i(Vnc)
  print in_$k
  destroy all
end
.endc
.end
}
    set names {node ip in_1 in_2 in_3 in_4 in_5 in_6 in_7}
    return [values [::spice_support::run_deck $work $text] $names]
}

# Thresholds k = 1 to 7 in IREF from the unit currents (in A, 10 nA units)
proc hand_thresholds {currents} {
    variable hysteresis
    set rp [expr {abs([dict get $currents ip]) / 10e-9}]
    set found {}
    for {set k 1} {$k <= 7} {incr k} {
        set rn [expr {abs([dict get $currents in_$k]) / ($k * 10e-9)}]
        lappend found [expr {$k * $rp / $rn - $hysteresis / 2.0}]
    }
    return $found
}

# ---------------------------------------------------------------- the bench

proc bench_thresholds {path} {
    set found [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^threshold_k([0-9])_lsb = (.*)$} $line -> k value]} {
            if {![string is double -strict $value]} {
                error "$path: threshold_k${k}_lsb has no number in '$line'"
            }
            dict set found $k $value
        }
    }
    set list {}
    for {set k 1} {$k <= 7} {incr k} {
        if {![dict exists $found $k]} {
            error "$path has no threshold_k${k}_lsb"
        }
        lappend list [dict get $found $k]
    }
    return $list
}

# Empty when every threshold is within the tolerance, otherwise the one
# furthest from its hand figure
proc compare {hand bench tolerance} {
    set worst ""
    foreach h $hand b $bench k {1 2 3 4 5 6 7} {
        if {$worst eq "" || abs($b - $h) > abs([lindex $worst 1] - [lindex $worst 2])} {
            set worst [list $k $b $h]
        }
    }
    lassign $worst k b h
    if {abs($b - $h) > $tolerance} {
        return [format "threshold %d: %.3f IREF on the bench, %.3f IREF by hand" $k $b $h]
    }
    return ""
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

set ideal {0.95 1.95 2.95 3.95 4.95 5.95 6.95}

test dc_hand-1.1 {thresholds by hand from known unit ratios} -body {
    set currents {node 0.43 ip 10.2e-9 in_1 10.2e-9 in_2 20e-9 in_3 30e-9 in_4 40e-9 in_5 50e-9 in_6 60e-9 in_7 70e-9}
    lmap t [hand_thresholds $currents] {format %.3f $t}
} -result {0.950 1.990 3.010 4.030 5.050 6.070 7.090}

test dc_hand-1.2 {just inside the tolerance at both ends passes} -body {
    compare $ideal {0.80 1.95 2.95 3.95 4.95 5.95 7.0999} 0.15
} -result {}

test dc_hand-1.3 {just past it fails, the worst named first} -body {
    compare $ideal {0.7999 1.95 2.95 3.95 4.95 5.95 7.05} 0.15
} -result {threshold 1: 0.800 IREF on the bench, 0.950 IREF by hand}

test dc_hand-1.4 {and last} -body {
    compare $ideal {0.90 1.95 2.95 3.95 4.95 5.95 7.1001} 0.15
} -result {threshold 7: 7.100 IREF on the bench, 6.950 IREF by hand}

test dc_hand-1.5 {a bench at twice the hand thresholds fails} -body {
    compare $ideal [lmap t $ideal {expr {2 * $t}}] 0.15
} -result {threshold 7: 13.900 IREF on the bench, 6.950 IREF by hand}

test dc_hand-1.6 {the bench's thresholds are read from its figures} -body {
    bench_thresholds [file join $fixtures post.txt]
} -result {0.928711 1.95117 2.975585 4.001955 5.03125 6.062505 7.0957}

test dc_hand-1.7 {a missing threshold fails} -body {
    failure {bench_thresholds [file join $cases missing.txt]}
} -match glob -result {*has no threshold_k5_lsb}

test dc_hand-1.8 {a garbled threshold fails} -body {
    failure {bench_thresholds [file join $cases garbled.txt]}
} -match glob -result {*threshold_k3_lsb has no number*}

test dc_hand-1.9 {a missing figures file fails} -body {
    failure {bench_thresholds [file join $cases no_such.txt]}
} -match glob -result {*no_such.txt not found}

# ---------------------------------------------------------------- the run

test dc_hand-2.1 {the sign-off's thresholds at tt within 0.15 IREF of the hand figures} -body {
    set hand [hand_thresholds [unit_currents]]
    set bench [bench_thresholds $post]
    puts "dc_hand: thresholds by hand [lmap t $hand {format %.3f $t}], on the bench [lmap t $bench {format %.3f $t}] (IREF, tt, 27 C, 1.2 V)"
    compare $hand $bench $tolerance
} -result {}

}

namespace eval ::signoff_dc_hand_test {
    cleanupTests
}
