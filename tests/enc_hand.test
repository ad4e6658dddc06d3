# ============================================================================
# enc_hand.test  Encoder leakage and settling by hand
# ============================================================================

package require tcltest 2.5

namespace eval ::enc_hand_test {
    namespace import ::tcltest::*
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable generated [file join $root build flash3 flash3_encoder.spice]
    variable work      [file join $root build tests enc_hand]
    variable low       0.5
    variable high      2.0
}
source [file join $::enc_hand_test::root tests spice_support.tcl]

namespace eval ::enc_hand_test {

namespace import ::spice_support::read_text ::spice_support::header \
    ::spice_support::includes ::spice_support::values

proc run_deck {name text} {
    variable work
    return [::spice_support::run_deck [file join $work $name] $text]
}

# ---------------------------------------------------------------- netlist

# Subcircuits of a netlist as name -> {ports lines}
proc subcircuits {text} {
    set found [dict create]
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set found $name [list [lrange $words 2 end] {}]
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            dict with found $name {}
            set entry [dict get $found $name]
            dict set found $name [list [lindex $entry 0] [concat [lindex $entry 1] [list $words]]]
        }
    }
    return $found
}

# Devices of cell as {type drain gate source}, nets renamed to the top's
proc flatten {cells cell {map {}} {prefix ""}} {
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell in the netlist"
    }
    lassign [dict get $cells $cell] ports lines
    set devices {}
    foreach words $lines {
        set model [lindex $words end]
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                break
            }
            lappend nets $word
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set renamed [lmap net $nets {
            if {[dict exists $map $net]} {
                dict get $map $net
            } else {
                string cat $prefix $net
            }
        }]
        if {[string match *nfet_01v8_lvt $model]} {
            lappend devices [list n {*}[lrange $renamed 0 2]]
        } elseif {[string match *pfet_01v8_lvt $model]} {
            lappend devices [list p {*}[lrange $renamed 0 2]]
        } elseif {[dict exists $cells $model]} {
            set inner [lindex [dict get $cells $model] 0]
            if {[llength $inner] != [llength $renamed]} {
                error "instance [lindex $words 0] of $model has [llength $renamed] nets for [llength $inner] ports"
            }
            set submap [dict create]
            foreach port $inner net $renamed {
                dict set submap $port $net
            }
            lappend devices {*}[flatten $cells $model $submap "$prefix[lindex $words 0]."]
        } else {
            error "unknown model $model in [lindex $words 0]"
        }
    }
    return $devices
}

# ---------------------------------------------------------------- logic

# Logic value of every net for one input word: a net is 1 where on devices
# join it to VDD, 0 where they join it to VSS, and X where they join it to
# neither (an inner node of an off stack)
proc levels {devices inputs} {
    set value [dict merge [dict create VDD 1 VSS 0] $inputs]
    for {set pass 0} {$pass < 50} {incr pass} {
        set links [dict create]
        foreach device $devices {
            lassign $device type drain gate source
            if {![dict exists $value $gate] || [dict get $value $gate] eq "X"} {
                continue
            }
            set on [expr {($type eq "n") == ([dict get $value $gate] == 1)}]
            if {$on} {
                dict lappend links $drain $source
                dict lappend links $source $drain
            }
        }
        set next [dict merge [dict create VDD 1 VSS 0] $inputs]
        foreach {rail level} {VDD 1 VSS 0} {
            set seen [list $rail]
            set queue [list $rail]
            while {[llength $queue]} {
                set net [lindex $queue 0]
                set queue [lrange $queue 1 end]
                if {[dict exists $links $net]} {
                    foreach other [dict get $links $net] {
                        if {$other ni $seen && ![dict exists $inputs $other]} {
                            lappend seen $other
                            lappend queue $other
                        }
                    }
                }
            }
            foreach net $seen {
                if {$net in {VDD VSS} || [dict exists $inputs $net]} {
                    continue
                }
                if {[dict exists $next $net] && [dict get $next $net] != $level} {
                    error "net $net is driven to both rails"
                }
                dict set next $net $level
            }
        }
        foreach device $devices {
            foreach net [lrange $device 1 3] {
                if {![dict exists $next $net]} {
                    dict set next $net X
                }
            }
        }
        if {$next eq $value} {
            return $value
        }
        set value $next
    }
    error "the logic levels did not settle in 50 passes"
}

# Off devices with one side at VDD and the other at VSS, as {n count p count}
proc off_count {devices value} {
    set count [dict create n 0 p 0]
    foreach device $devices {
        lassign $device type drain gate source
        set g [dict get $value $gate]
        set d [dict get $value $drain]
        set s [dict get $value $source]
        set off [expr {$g ne "X" && ($type eq "n") == ($g == 0)}]
        if {$off && $d ne "X" && $s ne "X" && $d != $s} {
            dict incr count $type
        }
    }
    return $count
}

proc words {} {
    set list {}
    for {set k 0} {$k <= 7} {incr k} {
        lappend list [string repeat 1 $k][string repeat 0 [expr {7 - $k}]]
    }
    lappend list 0100000 1010000 1101000 1110100 1111010 1111101
    return $list
}

proc inputs {word} {
    set result [dict create]
    foreach bit [split $word ""] k {1 2 3 4 5 6 7} {
        dict set result T$k $bit
    }
    return $result
}

# ---------------------------------------------------------------- simulations

# Off current of one unit of each type, gate at its source, VDD across it
proc unit_leakage {} {
    set text "* encoder units off at ff, 85 C, 1.5 V\n[header ff 85 1.5]"
    append text {
Vn  dn 0 1.5
XMn dn 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Vp  sp 0 1.5
XMp 0 sp sp sp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
.control
op
let n_off = -i(Vn)
let p_off = -i(Vp)
print n_off p_off
.endc
.end
}
    return [values [run_deck units $text] {n_off p_off}]
}

proc encoder_supply {netlist} {
    set text "* encoder supply in each word at ff, 85 C, 1.5 V\n[header ff 85 1.5][includes [list $netlist]]"
    append text "Vdd vdd 0 1.5\n"
    for {set k 1} {$k <= 7} {incr k} {
        append text "Vt$k t$k 0 0\n"
    }
    append text "x1 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 vdd 0 flash3_encoder\n.control\n"
    set names {}
    foreach word [words] {
        foreach bit [split $word ""] k {1 2 3 4 5 6 7} {
            append text "alter Vt$k dc = [expr {$bit ? 1.5 : 0}]\n"
        }
        append text "op\nlet idd_$word = -i(Vdd)\nprint idd_$word\ndestroy all\n"
        lappend names idd_$word
    }
    append text ".endc\n.end\n"
    return [values [run_deck supply $text] $names]
}

# The word of the largest supply current, from idd_WORD values
proc worst {supply} {
    set word ""
    set largest -Inf
    dict for {name current} $supply {
        if {$current > $largest} {
            set largest $current
            set word [string range $name 4 end]
        }
    }
    if {$word eq ""} {
        error "no supply current was read"
    }
    return [list $word $largest]
}

# Hand estimate and simulation of the worst word
proc hand_and_supply {netlist} {
    set devices [flatten [subcircuits [read_text $netlist]] flash3_encoder]
    set units [unit_leakage]
    set supply [encoder_supply $netlist]
    lassign [worst $supply] worst_word worst
    set count [off_count $devices [levels $devices [inputs $worst_word]]]
    set hand [expr {[dict get $count n] * [dict get $units n_off] + [dict get $count p] * [dict get $units p_off]}]
    puts [format "enc_hand: worst word %s, %d off nfets x %.3f nA + %d off pfets x %.3f nA = %.2f nA by hand, %.2f nA simulated (ff, 85 C, 1.5 V)" \
        $worst_word [dict get $count n] [expr {[dict get $units n_off] * 1e9}] [dict get $count p] \
        [expr {[dict get $units p_off] * 1e9}] [expr {$hand * 1e9}] [expr {$worst * 1e9}]]
    return [dict create hand $hand simulated $worst]
}

proc agree {result} {
    variable low
    variable high
    set ratio [expr {double([dict get $result simulated]) / [dict get $result hand]}]
    if {$ratio < $low || $ratio > $high} {
        return [format "simulated over hand %.3f" $ratio]
    }
    return ok
}

# ---------------------------------------------------------------- the logic

set inverter {{n Y A VSS} {p Y A VDD}}
set nand2 {{n Y A M} {n M B VSS} {p Y A VDD} {p Y B VDD}}

test enc_hand-1.1 {an inverter with a low input: the output is high, the nfet off across VDD} -body {
    set value [levels $inverter {A 0}]
    list [dict get $value Y] [off_count $inverter $value]
} -result {1 {n 1 p 0}}

test enc_hand-1.2 {an inverter with a high input: the pfet off across VDD} -body {
    off_count $inverter [levels $inverter {A 1}]
} -result {n 0 p 1}

test enc_hand-1.3 {a NAND2 with its lower input low: the lower nfet sees VDD through the upper one} -body {
    set value [levels $nand2 {A 1 B 0}]
    list [dict get $value Y] [dict get $value M] [off_count $nand2 $value]
} -result {1 1 {n 1 p 0}}

test enc_hand-1.4 {a NAND2 with both inputs low: the inner node is not joined to a rail} -body {
    set value [levels $nand2 {A 0 B 0}]
    list [dict get $value M] [off_count $nand2 $value]
} -result {X {n 0 p 0}}

test enc_hand-1.5 {a short between the rails is refused} -body {
    list [catch {levels {{p Y A VDD} {n Y B VSS}} {A 0 B 1}} message] $message
} -result {1 {net Y is driven to both rails}}

test enc_hand-1.6 {a hierarchy flattens with nets of the top} -body {
    set cells [subcircuits ".subckt inv A Y VDD VSS\nXN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends\n.subckt top I O VDD VSS\nXa I M VDD VSS inv\nXb M O VDD VSS inv\n.ends\n"]
    flatten $cells top
} -result {{n M I VSS} {n O M VSS}}

test enc_hand-1.7 {hand and simulation within a factor of two} -body {
    list [agree {hand 10e-9 simulated 19.9e-9}] [agree {hand 10e-9 simulated 5.1e-9}]
} -result {ok ok}

test enc_hand-1.8 {a factor just past two either way is caught} -body {
    list [agree {hand 10e-9 simulated 20.1e-9}] [agree {hand 10e-9 simulated 4.9e-9}]
} -result {{simulated over hand 2.010} {simulated over hand 0.490}}

test enc_hand-1.10 {the worst word is found first and last} -body {
    list [worst {idd_1000000 3e-9 idd_0000000 1e-9 idd_1100000 2e-9}] \
        [worst {idd_0000000 1e-9 idd_1100000 2e-9 idd_1000000 3e-9}]
} -result {{1000000 3e-9} {1000000 3e-9}}

test enc_hand-1.11 {no supply current read fails} -body {
    list [catch {worst {}} message] $message
} -result {1 {no supply current was read}}

test enc_hand-1.9 {a missing netlist fails} -body {
    list [catch {hand_and_supply [file join $work missing.spice]} message] [string match *not\ found $message]
} -result {1 1}

# ---------------------------------------------------------------- the encoder

test enc_hand-2.1 {generated encoder: worst-word leakage within a factor of two of the off-device count} -body {
    agree [hand_and_supply $generated]
} -result ok

# ---------------------------------------------------------------- settling by hand

# The step from code 4 to code 3 at ss, -40 C, 1.0 V: T4 falls over 250 ns
# from 100 ns. Vote 4 turns NC4 high through two pfets in series, X2 falls
# through two nfets in series, and D0 rises through one pfet. The hand figure
# is the ramp's time to the DC trip point of D0, plus C VDD/2 / I for the
# first two stages, with the gate capacitance Cox W L of their fan-out. The
# kit's model cards give the 1.8 V devices an oxide of 4.148 nm (n) and
# 4.23 nm (p), so Cox is taken as 8.2 fF/um2. Wiring, junctions and the
# slope of the input are left out.

variable cox      8.2e-3
variable settle_low  0.67
variable settle_high 1.5

# Gates on net, as {n count p count}
proc fanout {devices net} {
    set count [dict create n 0 p 0]
    foreach device $devices {
        if {[lindex $device 2] eq $net} {
            dict incr count [lindex $device 0]
        }
    }
    return $count
}

# Every device of the netlist has the encoder's sizes
proc check_sizes {text} {
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S+.*\s(sky130_fd_pr__([np])fet_01v8_lvt)\s+w=(\S+)\s+l=(\S+)} $line -> model type w l]} {
            continue
        }
        set want [expr {$type eq "n" ? {0.42 0.35} : {0.42 2}}]
        if {abs($w - [lindex $want 0]) > 1e-6 || abs($l - [lindex $want 1]) > 1e-6} {
            error "device of W $w L $l in: $line"
        }
    }
}

proc chain_point {netlist} {
    set text "* encoder step 4 to 3 at ss, -40 C, 1.0 V\n[header ss -40 1.0][includes [list $netlist]]"
    append text {
Vdd vdd 0 1.0
Vt1 t1 0 1.0
Vt2 t2 0 1.0
Vt3 t3 0 1.0
Vt4 t4 0 PWL(0 1.0 100n 1.0 350n 0)
Vt5 t5 0 0
Vt6 t6 0 0
Vt7 t7 0 0
x1 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 vdd 0 flash3_encoder
Vn dn 0 0.5
Vgn gn 0 1.0
XMn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Vp dp 0 0.5
XMp dp 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
.control
op
let i_n = -i(Vn)
let i_p = i(Vp)
print i_n i_p
dc Vt4 1.0 0 -0.001
meas dc v_trip when v(d0)=0.5
tran 0.5n 1u
meas tran t_d0 when v(d0)=0.5 cross=1
.endc
.end
}
    return [values [run_deck chain $text] {i_n i_p v_trip t_d0}]
}

# Hand delay in s from the edge's start to D0 at VDD/2
proc chain_hand {point nc4 x2} {
    variable cox
    set vdd 1.0
    set area_n [expr {0.42 * 0.35e-12}]
    set area_p [expr {0.42 * 2e-12}]
    set ramp [expr {($vdd - [dict get $point v_trip]) / $vdd * 250e-9}]
    set c_nc4 [expr {$cox * ([dict get $nc4 n] * $area_n + [dict get $nc4 p] * $area_p)}]
    set c_x2 [expr {$cox * ([dict get $x2 n] * $area_n + [dict get $x2 p] * $area_p)}]
    set rise [expr {$c_nc4 * $vdd / 2 / ([dict get $point i_p] / 2)}]
    set fall [expr {$c_x2 * $vdd / 2 / ([dict get $point i_n] / 2)}]
    return [dict create ramp $ramp rise $rise fall $fall total [expr {$ramp + $rise + $fall}]]
}

proc settle_agree {hand simulated} {
    variable settle_low
    variable settle_high
    set ratio [expr {double($simulated) / $hand}]
    if {$ratio < $settle_low || $ratio > $settle_high} {
        return [format "simulated over hand %.3f" $ratio]
    }
    return ok
}

test enc_hand-3.1 {the hand delay of known currents and loads} -body {
    set hand [chain_hand {i_n 20e-6 i_p 0.8e-6 v_trip 0.5} {n 1 p 1} {n 1 p 1}]
    lmap key {ramp rise fall} {format %.2f [expr {[dict get $hand $key] * 1e9}]}
} -result {125.00 10.12 0.40}

test enc_hand-3.2 {fan-out counts each gate on the net by type} -body {
    fanout {{n A X VSS} {p A X VDD} {n B A VSS} {p B A VDD} {p C A VDD}} A
} -result {n 1 p 2}

test enc_hand-3.3 {hand and simulation just inside 0.67 and 1.5} -body {
    list [settle_agree 100e-9 67.1e-9] [settle_agree 100e-9 149.9e-9]
} -result {ok ok}

test enc_hand-3.4 {just past 0.67 and 1.5 is caught} -body {
    list [settle_agree 100e-9 66.9e-9] [settle_agree 100e-9 150.1e-9]
} -result {{simulated over hand 0.669} {simulated over hand 1.501}}

test enc_hand-3.5 {a device of another size is refused} -body {
    list [catch {check_sizes "XM1 a b c d sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35"} message] $message
} -result {1 {device of W 0.42 L 0.35 in: XM1 a b c d sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35}}

test enc_hand-3.6 {a measurement missing from the log fails} -body {
    list [catch {values "i_n = 1e-5\ni_p = 8e-7\nv_trip = 0.43\n" {i_n i_p v_trip t_d0}} message] $message
} -result {1 {ngspice printed no number for t_d0}}

test enc_hand-3.7 {generated encoder: step 4 to 3 at ss within 0.67 to 1.5 of the hand delay} -body {
    set text [read_text $generated]
    check_sizes $text
    set devices [flatten [subcircuits $text] flash3_encoder]
    set nc4 [fanout $devices NC4]
    set x2 [fanout $devices X2]
    set point [chain_point $generated]
    set hand [chain_hand $point $nc4 $x2]
    set simulated [expr {[dict get $point t_d0] - 100e-9}]
    puts [format "enc_hand: step 4 to 3 at ss, -40 C, 1.0 V: ramp to %.3f V %.1f ns + NC4 rise %.1f ns (%d n, %d p gates, two pfets of %.3f uA) + X2 fall %.2f ns = %.1f ns by hand, D0 at %.1f ns simulated" \
        [dict get $point v_trip] [expr {[dict get $hand ramp] * 1e9}] [expr {[dict get $hand rise] * 1e9}] \
        [dict get $nc4 n] [dict get $nc4 p] [expr {[dict get $point i_p] * 1e6}] [expr {[dict get $hand fall] * 1e9}] \
        [expr {[dict get $hand total] * 1e9}] [expr {$simulated * 1e9}]]
    settle_agree [dict get $hand total] $simulated
} -result ok

cleanupTests
}
