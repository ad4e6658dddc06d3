# ============================================================================
# slice_hand.test  Slice 7 thresholds by hand against the search
# ============================================================================

package require tcltest 2.5

# tests/all.tcl sources every suite in one interpreter, and not at global
# level, so this suite keeps its names in a namespace of its own.
namespace eval ::slice_hand_test {
    namespace import ::tcltest::*
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable bench     [file join $root build benches slice.spice]
    variable standin   [file join $root tests cases slice_hand standin.spice]
    variable generated [list [file join $root build flash3 flash3_slice_1.spice] \
                            [file join $root build flash3 flash3_slice_7.spice]]
    variable work      [file join $root build tests slice_hand]
    variable tolerance 0.02
    foreach name {hand found result message} {
        variable $name
    }
}
source [file join $::slice_hand_test::root benches slice_dc.tcl]
source [file join $::slice_hand_test::root tests spice_support.tcl]

namespace eval ::slice_hand_test {

# ---------------------------------------------------------------- helpers

namespace import ::spice_support::read_text ::spice_support::header \
    ::spice_support::includes ::spice_support::values

proc run_deck {name text} {
    variable work
    return [::spice_support::run_deck [file join $work $name] $text]
}

# ---------------------------------------------------------------- hand calculation

# The comparison node sits at the comparator's trip point at either
# threshold, so every part is held there, the reference output behind its
# cascode. The hysteresis current is one
# tenth of the bias unit's current, which the ten-unit hysteresis diode
# carries and the comparator's one unit copies. The trip point is where T crosses
# VDD/2 as X falls with the comparator's own PB bias, and is measured here
# rather than taken as 0.4 V, because the input copy's ratio moves by about
# 0.04 LSB at k = 7 between 0.40 V and 0.44 V. The input copy is measured at
# 7 IREF, the threshold that it serves.
proc parts_deck {netlists} {
    set text "* slice 7 parts at the comparator's trip point\n[header][includes $netlists]"
    append text {
Vdd       vdd       0        1.2
Iref      pb        0        {iref}
Xref      pb        d        ok       ref_out2 vdd flash3_slice_7_ref
Xcas      pb        d        ok       ref_out1 hyst_in vdd 0 flash3_slice_7_cascode
Vref_out1 ref_out1  0        0.4
Vref_out2 ref_out2  hyst_in  0
Xhyst     hyst_in   0        flash3_slice_7_hyst
Iin       0         in_in    {7*iref}
Xin       in_in     in_out   0 flash3_slice_7_in
Vin_out   in_out    0        0.4
Vx        x         0        0.6
Xc        x pb hyst_in t vdd 0 flash3_comparator
.control
set numdgt=9
let trip_voltage = 0

dc Vx 0.8 0.1 -1m
meas dc trip when v(t)=0.6 rise=1
let trip_voltage[0] = trip
alter Vref_out1 dc = $&trip_voltage
alter Vin_out dc = $&trip_voltage

op
let ref7_na = i(Vref_out1) * 1e9
let hyst_na = i(Vref_out2) * 1e9 / 10
let ratio   = -i(Vin_out) / (7 * 10n)
let hand_up_lsb   = ref7_na / ratio / 10
let hand_down_lsb = (ref7_na - hyst_na) / ratio / 10
print trip_voltage ref7_na hyst_na ratio hand_up_lsb hand_down_lsb
.endc
.end
}
    return $text
}

proc search_deck {netlists} {
    variable bench
    set lines [lrange [split [read_text $bench] \n] 1 end]
    set body [lsearch -all -inline -not -regexp $lines {(?i)^\s*(\.end\s*$|\.lib\s|\.include\s)}]
    return "* slice search at the hand point\n[header][includes $netlists][join $body \n]\n.param vdd=1.2 iref=10n\n.end"
}

# Hand and search figures of slice 7, in LSB, on one source of netlists
proc hand_and_search {name netlists} {
    set hand [values [run_deck ${name}_parts [parts_deck $netlists]] \
        {trip_voltage ref7_na hyst_na ratio hand_up_lsb hand_down_lsb}]
    set search [values [run_deck ${name}_search [search_deck $netlists]] {slice7_up_lsb slice7_down_lsb}]
    set result [dict merge $hand $search]
    puts [format "slice_hand %s: trip %.4f V, I_ref7 %.3f nA, I_hyst %.4f nA, ratio %.5f,\
        up %.4f / %.4f LSB, down %.4f / %.4f LSB (hand / search)" $name \
        [dict get $result trip_voltage] [dict get $result ref7_na] [dict get $result hyst_na] \
        [dict get $result ratio] [dict get $result hand_up_lsb] [dict get $result slice7_up_lsb] \
        [dict get $result hand_down_lsb] [dict get $result slice7_down_lsb]]
    return $result
}

# The gaps between hand and search, as "ok" or what is off
proc agree {result} {
    variable tolerance
    set off {}
    foreach direction {up down} {
        set gap [expr {[dict get $result slice7_${direction}_lsb] - [dict get $result hand_${direction}_lsb]}]
        if {abs($gap) > $tolerance} {
            lappend off [format "%s differs by %.4f LSB" $direction $gap]
        }
    }
    return [expr {[llength $off] ? [join $off ", "] : "ok"}]
}

# ---------------------------------------------------------------- the comparison

test slice_hand-1.1 {agreement within 0.02 LSB} -body {
    agree {hand_up_lsb 7.05 hand_down_lsb 6.95 slice7_up_lsb 7.0501 slice7_down_lsb 6.9401}
} -result ok

test slice_hand-1.2 {a gap just past 0.02 LSB is caught} -body {
    agree {hand_up_lsb 7.05 hand_down_lsb 6.95 slice7_up_lsb 7.0702 slice7_down_lsb 6.95}
} -result {up differs by 0.0202 LSB}

test slice_hand-1.3 {twice the hysteresis is caught} -body {
    agree {hand_up_lsb 7.05 hand_down_lsb 6.95 slice7_up_lsb 7.05 slice7_down_lsb 6.85}
} -result {down differs by -0.1000 LSB}

test slice_hand-1.4 {up and down swapped are caught} -body {
    agree {hand_up_lsb 7.05 hand_down_lsb 6.95 slice7_up_lsb 6.95 slice7_down_lsb 7.05}
} -result {up differs by -0.1000 LSB, down differs by 0.1000 LSB}

test slice_hand-1.5 {a missing figure fails} -body {
    list [catch {values "slice7_up_lsb = 7.0\n" {slice7_up_lsb slice7_down_lsb}} message] $message
} -result {1 {ngspice printed no number for slice7_down_lsb}}

# ---------------------------------------------------------------- simulations

test slice_hand-2.1 {stand-in slice 7: search agrees with the hand calculation} -body {
    agree [hand_and_search standin [list $standin]]
} -result ok

test slice_hand-2.2 {generated slice 7: search agrees with the hand calculation} -body {
    agree [hand_and_search generated $generated]
} -result ok

cleanupTests
}
