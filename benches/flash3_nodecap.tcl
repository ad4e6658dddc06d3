#!/usr/bin/env tclsh
# ============================================================================
# flash3_nodecap.tcl  Capacitance of the flash3 comparison nodes
# ============================================================================

namespace eval ::flash3_nodecap {
    variable number             {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    variable scales             {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable pins               {iin iref vdd vss}
    variable instance           xdut
    variable pin_load           200e-15
    variable probe_frequency    1000.0
    variable hold_capacitance   1.0
    variable node_voltage_match 1e-3

    # The sum and the AC run differ only by what the sum leaves out: the
    # comparator's inner nets are not at AC ground, and N1's gate-drain
    # capacitance sees the gain of its stage. On v1 at tt they agreed within
    # 0.1 % at nodes 1, 4 and 7. A part counted twice or left out moves the
    # total by at least the smallest part, the input copy's 5.8 fF of 206 fF
    # at node 7 (2.8 %), so the tolerance is kept below that.
    variable tolerance          0.02
}

proc ::flash3_nodecap::fail {message} {
    return -code error -errorcode {FLASH3_NODECAP} $message
}

# ---------------------------------------------------------------- arguments

proc ::flash3_nodecap::environment {name} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return ""
}

proc ::flash3_nodecap::real {word what} {
    variable number
    if {![regexp "${number}\$" $word] || ![string is double -strict $word]} {
        fail "$what is not a number: '$word'"
    }
    return [expr {double($word)}]
}

proc ::flash3_nodecap::parse_arguments {arguments} {
    set options [dict create \
        --netlist        [environment SIGNOFF_NETLIST] \
        --header         [environment SIGNOFF_HEADER] \
        --dir            [environment SIGNOFF_DIR] \
        --vdd            [environment SIGNOFF_VDD] \
        --temp           [environment SIGNOFF_TEMP] \
        --iref           [environment SIGNOFF_IREF] \
        --cell           flash3 \
        --node           k \
        --comparator     "xc{k}_" \
        --input-gate     xinput_g \
        --reference-gate IREF \
        --below          0.25 \
        --ac             "" \
        --tolerance      ""]
    if {[llength $arguments] % 2} {
        fail "options come in pairs, such as --vdd 1.2: '[lindex $arguments end]' has no value"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            fail "unknown option '$option'"
        }
        dict set options $option $value
    }

    set settings [dict create]
    foreach {option variable} {--netlist netlist --header header --dir dir} {
        set value [dict get $options $option]
        if {$value eq ""} {
            set source [string toupper SIGNOFF_$variable]
            fail "no $option given and $source is not set"
        }
        dict set settings $variable $value
    }
    foreach {option variable} {--vdd vdd --temp temp --iref iref} {
        set value [dict get $options $option]
        if {$value eq ""} {
            set source [string toupper SIGNOFF_$variable]
            fail "no $option given and $source is not set"
        }
        dict set settings $variable [real $value $option]
    }
    if {[dict get $settings vdd] <= 0 || [dict get $settings iref] <= 0} {
        fail "--vdd and --iref must be positive"
    }

    foreach {option variable} {--cell cell --node node --input-gate input_gate --reference-gate reference_gate} {
        set value [dict get $options $option]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
            fail "$option must be a net or cell name: '$value'"
        }
        dict set settings $variable [string tolower $value]
    }
    set template [dict get $options --comparator]
    if {[string first "{k}" $template] < 0 || ![regexp {^[A-Za-z0-9_{}]+$} $template]} {
        fail "--comparator must be a net prefix holding {k}, such as xc{k}_: '$template'"
    }
    dict set settings comparator [string tolower $template]

    set below [real [dict get $options --below] --below]
    if {$below <= 0 || $below >= 1} {
        fail "--below must lie between 0 and 1 IREF, outside the next threshold: '$below'"
    }
    dict set settings below $below

    set ac [dict get $options --ac]
    if {$ac ne "" && ![regexp {^[1-9][0-9]*$} $ac]} {
        fail "--ac takes the number of a comparison node: '$ac'"
    }
    dict set settings ac $ac
    variable tolerance
    set limit [dict get $options --tolerance]
    dict set settings tolerance [expr {$limit eq "" ? $tolerance : [real $limit --tolerance]}]
    if {[dict get $settings tolerance] <= 0} {
        fail "--tolerance must be positive"
    }
    return $settings
}

# ---------------------------------------------------------------- files

proc ::flash3_nodecap::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $what '$path'"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $what '$path': $channel"
    }
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Logical lines, continuations joined
proc ::flash3_nodecap::logical_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# A number with an optional SPICE scale (1.2e-15, 1.2f, 1.2fF, 10n)
proc ::flash3_nodecap::spice_number {word} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $word -> mantissa suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {name factor} $scales {
        if {$suffix eq $name || $suffix eq "${name}f"} {
            return [expr {$mantissa * $factor}]
        }
    }
    return ""
}

# ---------------------------------------------------------------- netlist

# Ports, devices and capacitors of the cell, nets in lower case
proc ::flash3_nodecap::parse_cell {text cell} {
    set inside 0
    set found 0
    set ports {}
    set devices {}
    set capacitors {}
    set others {}
    foreach entry [logical_lines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[string tolower [lindex $words 1]] eq $cell} {
                if {$found} {
                    fail "cell $cell is defined twice (line $number)"
                }
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend ports [string tolower $word]
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] eq "."} {
            continue
        }

        set positional {}
        foreach word $words {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional [string tolower $word]
        }
        set name [lindex $positional 0]
        switch -- [string index $name 0] {
            x {
                set nets  [lrange $positional 1 end-1]
                set model [lindex $positional end]
                set type ""
                if {[llength $nets] == 4 && [regexp {^sky130_fd_pr__([np])fet_\w+$} $model -> letter]} {
                    set type ${letter}fet
                }
                lappend devices [dict create name $name nets $nets model $model type $type line $number]
            }
            c {
                if {[llength $words] != 4} {
                    fail "cannot parse capacitor line $number: '$line' (expected NAME NET NET VALUE)"
                }
                set value [spice_number [lindex $words 3]]
                if {$value eq "" || $value < 0} {
                    fail "cannot parse capacitor line $number: value '[lindex $words 3]' is not a capacitance"
                }
                lappend capacitors [dict create name $name nets [lrange $positional 1 2] value $value line $number]
            }
            default {
                lappend others [dict create name $name nets [lrange $positional 1 end] line $number]
            }
        }
    }
    if {!$found} {
        fail "the netlist holds no subcircuit $cell"
    }
    return [dict create ports $ports devices $devices capacitors $capacitors others $others]
}

# Comparison node numbers
proc ::flash3_nodecap::find_nodes {parsed prefix} {
    set numbers {}
    foreach group {devices capacitors others} {
        foreach element [dict get $parsed $group] {
            foreach net [dict get $element nets] {
                if {[regexp "^[string tolower $prefix](\[1-9\]\[0-9\]*)\$" $net -> k] && $k ni $numbers} {
                    lappend numbers $k
                }
            }
        }
    }
    if {![llength $numbers]} {
        fail "no comparison node ${prefix}1 to ${prefix}N found in the netlist"
    }
    set numbers [lsort -integer $numbers]
    set count [llength $numbers]
    if {[lindex $numbers end] != $count} {
        set missing {}
        for {set k 1} {$k <= [lindex $numbers end]} {incr k} {
            if {$k ni $numbers} {
                lappend missing $prefix$k
            }
        }
        fail "comparison nodes are not numbered 1 to N: [join $missing {, }] missing"
    }
    return $numbers
}

# ---------------------------------------------------------------- wiring

# Wiring of one node
proc ::flash3_nodecap::wiring {parsed node prefix reference} {
    set total 0.0
    set to_reference 0.0
    set couplings [dict create]
    foreach capacitor [dict get $parsed capacitors] {
        lassign [dict get $capacitor nets] first second
        if {$first eq $second || ($first ne $node && $second ne $node)} {
            continue
        }
        if {![string match -nocase cw* [dict get $capacitor name]]} {
            continue
        }
        set other [expr {$first eq $node ? $second : $first}]
        set value [dict get $capacitor value]
        set total [expr {$total + $value}]
        if {$other eq $reference} {
            set to_reference [expr {$to_reference + $value}]
        }
        if {[regexp "^[string tolower $prefix](\[1-9\]\[0-9\]*)\$" $other -> k]} {
            set before [expr {[dict exists $couplings $k] ? [dict get $couplings $k] : 0.0}]
            dict set couplings $k [expr {$before + $value}]
        }
    }
    set neighbour 0
    set largest 0.0
    foreach k [lsort -integer [dict keys $couplings]] {
        if {[dict get $couplings $k] > $largest} {
            set largest [dict get $couplings $k]
            set neighbour $k
        }
    }
    return [dict create wiring $total reference $to_reference neighbour $neighbour neighbour_value $largest]
}

# ---------------------------------------------------------------- classes

proc ::flash3_nodecap::describe {device} {
    set name [string toupper [dict get $device name] 0 0]
    set line [dict get $device line]
    if {[dict get $device type] eq ""} {
        return "$name ([dict get $device model] on [join [dict get $device nets]], line $line)"
    }
    set pins [lmap terminal {d g s b} net [dict get $device nets] {format %s=%s $terminal $net}]
    return "$name ([dict get $device type] [join $pins], line $line)"
}

# A device with a terminal on node k is comparator input when another of its
# terminals is on a net of comparator k, input copy when its gate is on the
# input gate line, and reference output when it is a pfet touching neither.
proc ::flash3_nodecap::classify {parsed node k settings} {
    set own    [string map [list "{k}" $k] [dict get $settings comparator]]
    set any    "^[string map [list "{k}" {[0-9]+}] [dict get $settings comparator]]"
    set gate   [dict get $settings input_gate]
    set result {}
    set refused {}

    foreach element [dict get $parsed others] {
        if {$node in [dict get $element nets]} {
            lappend refused "[string toupper [dict get $element name] 0 0] (line [dict get $element line]) is not a kit transistor"
        }
    }
    foreach capacitor [dict get $parsed capacitors] {
        if {$node in [dict get $capacitor nets] && ![string match -nocase cw* [dict get $capacitor name]]} {
            lappend refused "[string toupper [dict get $capacitor name] 0 0] (line [dict get $capacitor line]) is a capacitor but not extracted wiring (Cw)"
        }
    }

    foreach device [dict get $parsed devices] {
        set nets [dict get $device nets]
        if {$node ni $nets} {
            continue
        }
        if {[dict get $device type] eq ""} {
            lappend refused "[describe $device] is not a kit transistor"
            continue
        }
        set terminals {}
        set others {}
        foreach terminal {d g s b} net $nets {
            if {$net eq $node} {
                lappend terminals $terminal
            } else {
                lappend others $terminal $net
            }
        }
        set comparator 0
        set foreign 0
        dict for {terminal net} $others {
            if {[string match $own* $net]} {
                set comparator 1
            } elseif {[regexp $any $net]} {
                set foreign 1
            }
        }
        set input [expr {[dict exists $others g] && [dict get $others g] eq $gate}]

        if {$foreign} {
            lappend refused "[describe $device] joins node $node to another comparator's nets"
        } elseif {$comparator && $input} {
            lappend refused "[describe $device] is both comparator input and input copy"
        } elseif {$comparator} {
            lappend result [dict merge $device [dict create class comparator terminals $terminals]]
        } elseif {$input} {
            if {[dict get $device type] ne "nfet"} {
                lappend refused "[describe $device] has its gate on the input gate line but is not an nfet"
            } else {
                lappend result [dict merge $device [dict create class input terminals $terminals]]
            }
        } elseif {[dict get $device type] eq "pfet"} {
            lappend result [dict merge $device [dict create class reference terminals $terminals]]
        } else {
            lappend refused "[describe $device] matches no class (reference outputs are pfets)"
        }
    }
    if {[llength $refused]} {
        set found [lmap device $result {
            format "%s %s" [describe $device] [dict get $device class]
        }]
        fail "node $node: [join $refused {; }]. Classed on the node: [expr {[llength $found] ? [join $found {; }] : {nothing}}]"
    }
    return $result
}

# ---------------------------------------------------------------- device capacitance

# Each device adds the charge that its terminals on the node take per volt,
# with every terminal off the node held. Inside the channel that is the sum
# of the BSIM4 intrinsic capacitances c<i><j> = dQi/dVj over the terminals i
# and j on the node, which is cgg for a gate alone and cdd for a drain alone.
# BSIM4 reports them in its own frame, which swaps drain and source when it
# runs the device reversed (vds < 0), so they are swapped back here. The
# overlap capacitances cgdo, cgso and cgbo and the junctions capbd and capbs
# are not in the intrinsic ones and are added where they join a terminal on
# the node to one off it. An AC run of a single device agreed with these sums
# within 0.1 %.
namespace eval ::flash3_nodecap {
    variable edges {g d cgdo g s cgso g b cgbo d b capbd s b capbs}
}

# The kit wraps each transistor in a subcircuit whose BSIM4 instance is
# M<subcircuit name>. ngspice 45 names the one of device X266
# m.xdut.x266.msky130_fd_pr__nfet_01v8_lvt.
proc ::flash3_nodecap::inner_name {device} {
    variable instance
    return "m.$instance.[dict get $device name].m[dict get $device model]"
}

proc ::flash3_nodecap::swap {terminal reversed} {
    if {!$reversed} {
        return $terminal
    }
    return [string map {d s s d} $terminal]
}

proc ::flash3_nodecap::quantities {device} {
    variable edges
    set terminals [dict get $device terminals]
    set names {}
    foreach i $terminals {
        foreach j $terminals {
            foreach reversed {0 1} {
                set name c[swap $i $reversed][swap $j $reversed]
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
    }
    if {"d" in $terminals || "s" in $terminals} {
        lappend names vds
    }
    foreach {first second name} $edges {
        if {($first in $terminals) != ($second in $terminals)} {
            lappend names $name
        }
    }
    return $names
}

# Capacitance of one device
proc ::flash3_nodecap::device_capacitance {device values} {
    variable edges
    set terminals [dict get $device terminals]
    set reversed [expr {[dict exists $values vds] && [dict get $values vds] < 0}]
    set total 0.0
    foreach i $terminals {
        foreach j $terminals {
            set total [expr {$total + [dict get $values c[swap $i $reversed][swap $j $reversed]]}]
        }
    }
    foreach {first second name} $edges {
        if {($first in $terminals) != ($second in $terminals)} {
            set total [expr {$total + [dict get $values $name]}]
        }
    }
    return $total
}

# ---------------------------------------------------------------- header

# Header settings against the run's
proc ::flash3_nodecap::check_header {text settings} {
    set temp_set 0
    foreach entry [logical_lines $text] {
        set line [string tolower [lindex $entry 1]]
        if {[regexp {^\.temp\s+(\S+)} $line -> value]} {
            set temp_set 1
            set value [spice_number $value]
            if {$value eq "" || abs($value - [dict get $settings temp]) > 1e-6} {
                fail "the header sets .temp [lindex $entry 1] but the run is at [dict get $settings temp] C"
            }
        }
        if {[regexp {^\.param\s+(.*)$} $line -> assignments]} {
            foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*([^\s{}']+)} $assignments] {
                if {$name ni {vdd iref}} {
                    continue
                }
                set wanted [dict get $settings $name]
                set value [spice_number $value]
                if {$value eq "" || abs($value - $wanted) > 1e-6 * abs($wanted)} {
                    fail "the header sets $name = $value but the run has $name = $wanted"
                }
            }
        }
    }
    return $temp_set
}

# ---------------------------------------------------------------- decks

proc ::flash3_nodecap::terminal_list {parsed extra} {
    variable pins
    set ports [dict get $parsed ports]
    foreach pin $pins {
        if {$pin ni $ports} {
            fail "the cell has no port [string toupper $pin]; its ports are [string toupper [join $ports]]"
        }
    }
    set nets {}
    foreach port [concat $ports $extra] {
        if {$port eq "vss"} {
            lappend nets 0
        } else {
            lappend nets $port
        }
    }
    return $nets
}

proc ::flash3_nodecap::deck_head {title settings header netlist temp_set} {
    variable pin_load
    set text "* $title\n"
    append text ".include \"[file normalize $header]\"\n"
    append text ".include \"[file normalize $netlist]\"\n"
    if {!$temp_set} {
        append text ".temp [dict get $settings temp]\n"
    }
    append text "Vsupply vdd 0 [dict get $settings vdd]\n"
    append text "Ireference iref 0 [dict get $settings iref]\n"
    append text "Cpin iin 0 $pin_load\n"
    return $text
}

# IIN sits 0.25 IREF below threshold k by default, outside the 0.1 IREF of
# hysteresis, so comparator k has a single state (not switched) and its node
# rests above the trip point of N1 (0.77 V at node 7 of v1, tt).
proc ::flash3_nodecap::input_current {settings k} {
    return [expr {($k - [dict get $settings below]) * [dict get $settings iref]}]
}

# Operating point deck
proc ::flash3_nodecap::point_deck {parsed settings classes temp_set} {
    variable instance
    set text [deck_head "flash3 comparison node capacitance, operating points" $settings \
        [dict get $settings header] [dict get $settings netlist] $temp_set]
    append text "Iinput 0 iin 0\n"
    append text "$instance [join [terminal_list $parsed {}]] [dict get $settings cell]\n"
    append text ".control\nset num_threads=1\n"
    set prefix [dict get $settings node]
    dict for {k devices} $classes {
        append text "echo nodecap_point $k\n"
        append text "alter iinput dc = [format %.6e [input_current $settings $k]]\n"
        append text "op\n"
        append text "print v($instance.$prefix$k)\n"
        foreach device $devices {
            set name [inner_name $device]
            append text "print [join [lmap quantity [quantities $device] {format @%s\[%s\] $name $quantity}]]\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Netlist copy with added ports
proc ::flash3_nodecap::port_netlist {text cell extra} {
    set out ""
    foreach entry [logical_lines $text] {
        set line [lindex $entry 1]
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string tolower [lindex $words 1]] eq $cell} {
            set ports {}
            set parameters {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [llength $parameters]} {
                    lappend parameters $word
                } else {
                    lappend ports $word
                }
            }
            set line [join [concat [lrange $words 0 1] $ports $extra $parameters]]
        }
        append out $line\n
    }
    return $out
}

# Gates driving the node
proc ::flash3_nodecap::driving_gates {devices node} {
    set gates {}
    foreach device $devices {
        set gate [lindex [dict get $device nets] 1]
        if {$gate ni [list $node vdd vss 0] && $gate ni $gates} {
            lappend gates $gate
        }
    }
    return [lsort $gates]
}

# Ports added for the AC copy
proc ::flash3_nodecap::added_ports {parsed node gates} {
    set ports [dict get $parsed ports]
    set added [list $node]
    foreach gate $gates {
        if {$gate ni $ports} {
            lappend added $gate
        }
    }
    return $added
}

# AC run of node k with an AC current into it: once with the gate of every
# device on the node held, which gives the node's own capacitance, and once
# with them free, which adds the current that a kick of those gate lines
# brings (the reference gate line's kick is multiplied by the k units that
# it drives).
proc ::flash3_nodecap::ac_deck {parsed settings k port_path gates temp_set} {
    variable instance
    variable probe_frequency
    variable hold_capacitance
    set text [deck_head "flash3 comparison node $k, AC check" $settings \
        [dict get $settings header] $port_path $temp_set]
    append text "Iinput 0 iin [format %.6e [input_current $settings $k]]\n"
    append text "Iprobe 0 probe dc 0 ac 1\n"
    set node [dict get $settings node]$k
    set nets [list probe]
    foreach net [lrange [added_ports $parsed $node $gates] 1 end] {
        lappend nets hold_$net
    }
    append text "$instance [join [terminal_list $parsed $nets]] [dict get $settings cell]\n"
    set index 0
    foreach gate $gates {
        set net [expr {$gate in [dict get $parsed ports] ? $gate : "hold_$gate"}]
        append text "Chold[incr index] $net 0 $hold_capacitance\n"
    }
    set omega [format %.9e [expr {2 * acos(-1) * $probe_frequency}]]
    append text ".control\nset num_threads=1\nop\nprint v(probe)\n"
    append text "ac lin 1 $probe_frequency $probe_frequency\n"
    append text "let nodecap_held = imag(1 / v(probe)) / $omega\nprint nodecap_held\n"
    for {set hold 1} {$hold <= $index} {incr hold} {
        append text "alter chold$hold = 1e-30\n"
    }
    append text "ac lin 1 $probe_frequency $probe_frequency\n"
    append text "let nodecap_free = imag(1 / v(probe)) / $omega\nprint nodecap_free\n"
    append text ".endc\n.end\n"
    return $text
}

# ---------------------------------------------------------------- ngspice

proc ::flash3_nodecap::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One ngspice run
proc ::flash3_nodecap::run_ngspice {folder name text} {
    file mkdir $folder
    write_file [file join $folder $name.sp] $text
    # Outside signoff no start-up file is given, so the run gets the
    # settings that signoff gives the sky130 kit.
    if {[environment SPICE_USERINIT_DIR] eq ""} {
        write_file [file join $folder .spiceinit] \
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    }
    # ngspice writes its notes to stderr unbuffered, which would split the
    # printed lines of stdout, so the two are kept apart.
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>$name.err} output]
    cd $here
    write_file [file join $folder $name.log] $output
    set notes [read_file [file join $folder $name.err] "ngspice's messages"]
    set pattern {^\s*(error|fatal)\M|simulation\(s\) aborted|no such (device|vector|variable)|timestep too small|unable to open|singular matrix}
    set errors [lsearch -all -inline -regexp -nocase [split "$output\n$notes" \n] $pattern]
    if {$status || [llength $errors]} {
        set first [expr {[llength $errors] ? [lindex $errors 0] : [lindex [split [string trim "$output\n$notes"] \n] end]}]
        fail "ngspice failed on $name.sp in $folder: [string trim $first]"
    }
    return $output
}

# Printed values, grouped by marker
proc ::flash3_nodecap::printed {output marker} {
    set groups [dict create]
    set group ""
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp "^$marker (\\S+)\$" $line -> group]} {
            continue
        }
        if {[regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value]} {
            dict set groups $group [string tolower $name] $value
        }
    }
    return $groups
}

proc ::flash3_nodecap::value {groups group name} {
    if {![dict exists $groups $group] || ![dict exists $groups $group $name]} {
        fail "ngspice printed no value for $name[expr {$group eq "" ? "" : " at the point of node $group"}]"
    }
    set value [dict get $groups $group $name]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "ngspice printed '$value' for $name[expr {$group eq "" ? "" : " at the point of node $group"}]"
    }
    return [expr {double($value)}]
}

# ---------------------------------------------------------------- figures

# Parts of each node, in farads
proc ::flash3_nodecap::node_parts {classes groups prefix} {
    variable instance
    set parts [dict create]
    dict for {k devices} $classes {
        set sums [dict create reference 0.0 input 0.0 comparator 0.0]
        foreach device $devices {
            set name [inner_name $device]
            set values [dict create]
            foreach quantity [quantities $device] {
                dict set values $quantity [value $groups $k [string tolower "@$name\[$quantity\]"]]
            }
            dict set sums [dict get $device class] \
                [expr {[dict get $sums [dict get $device class]] + [device_capacitance $device $values]}]
        }
        dict set sums node_v [value $groups $k "v($instance.$prefix$k)"]
        dict set parts $k $sums
    }
    return $parts
}

# Worst node, the lower on a tie
proc ::flash3_nodecap::worst {totals} {
    set best ""
    dict for {k total} $totals {
        if {$best eq "" || $total > [dict get $totals $best]} {
            set best $k
        }
    }
    if {$best eq ""} {
        fail "no node to judge"
    }
    return $best
}

# Figures in print order
proc ::flash3_nodecap::figures {wiring parts} {
    set femto 1e15
    set totals [dict create]
    set rows {}
    foreach k [lsort -integer [dict keys $parts]] {
        set wire [dict get $wiring $k]
        set part [dict get $parts $k]
        set total [expr {[dict get $wire wiring] + [dict get $part reference] + [dict get $part input] + [dict get $part comparator]}]
        if {$total <= 0} {
            fail "node $k has no capacitance"
        }
        dict set totals $k $total
        lappend rows \
            k${k}_total_ff          [expr {$total * $femto}] \
            k${k}_wiring_ff         [expr {[dict get $wire wiring] * $femto}] \
            k${k}_reference_ff      [expr {[dict get $part reference] * $femto}] \
            k${k}_input_ff          [expr {[dict get $part input] * $femto}] \
            k${k}_comparator_ff     [expr {[dict get $part comparator] * $femto}] \
            k${k}_iref_coupling_ff  [expr {[dict get $wire reference] * $femto}] \
            k${k}_neighbour_ff      [expr {[dict get $wire neighbour_value] * $femto}] \
            k${k}_neighbour         [dict get $wire neighbour] \
            k${k}_node_v            [dict get $part node_v]
    }
    set best [worst $totals]
    return [concat [list max_ff [expr {[dict get $totals $best] * $femto}] max_node $best nodes [dict size $parts]] $rows]
}

# Total against the AC figure
proc ::flash3_nodecap::cross_check {k total ac tolerance} {
    if {$ac <= 0} {
        fail "node $k: the AC run gave no positive capacitance ([format %.4g [expr {$ac * 1e15}]] fF)"
    }
    set difference [expr {$total / $ac - 1.0}]
    if {abs($difference) > $tolerance} {
        fail [format "node %s: the total %.2f fF is %+.2f %% from the AC figure %.2f fF, beyond %.2f %%" \
            $k [expr {$total * 1e15}] [expr {$difference * 100}] [expr {$ac * 1e15}] [expr {$tolerance * 100}]]
    }
    return $difference
}

# ---------------------------------------------------------------- main

proc ::flash3_nodecap::measure {settings} {
    set text   [read_file [dict get $settings netlist] netlist]
    set header [read_file [dict get $settings header] header]
    set temp_set [check_header $header $settings]
    set parsed [parse_cell $text [dict get $settings cell]]
    set prefix [dict get $settings node]
    set numbers [find_nodes $parsed $prefix]

    set classes [dict create]
    set wiring [dict create]
    foreach k $numbers {
        dict set classes $k [classify $parsed $prefix$k $k $settings]
        dict set wiring $k [wiring $parsed $prefix$k $prefix [dict get $settings reference_gate]]
    }

    set folder [dict get $settings dir]
    set output [run_ngspice $folder nodecap [point_deck $parsed $settings $classes $temp_set]]
    set parts [node_parts $classes [printed $output nodecap_point] $prefix]
    set figures [figures $wiring $parts]

    set k [dict get $settings ac]
    if {$k ne ""} {
        if {$k ni $numbers} {
            fail "--ac $k: there is no node $prefix$k"
        }
        set gates [driving_gates [dict get $classes $k] $prefix$k]
        set port_path [file join $folder nodecap_port.spice]
        write_file $port_path [port_netlist $text [dict get $settings cell] [added_ports $parsed $prefix$k $gates]]
        set deck [ac_deck $parsed $settings $k $port_path $gates $temp_set]
        set groups [printed [run_ngspice $folder nodecap_ac $deck] nodecap_point]
        set node_v [dict get $parts $k node_v]
        set probe_v [value $groups "" v(probe)]
        variable node_voltage_match
        if {abs($probe_v - $node_v) > $node_voltage_match} {
            fail [format "node %s: the AC run rests at %.4f V, not at the %.4f V of the operating points" $k $probe_v $node_v]
        }
        set held [value $groups "" nodecap_held]
        set free [value $groups "" nodecap_free]
        set total [expr {[dict get $figures k${k}_total_ff] * 1e-15}]
        set difference [cross_check $k $total $held [dict get $settings tolerance]]
        lappend figures k${k}_ac_ff [expr {$held * 1e15}] k${k}_ac_free_ff [expr {$free * 1e15}] \
            k${k}_ac_difference_pct [expr {$difference * 100}]
    }
    return $figures
}

proc ::flash3_nodecap::main {arguments} {
    try {
        set figures [measure [parse_arguments $arguments]]
    } on error {message} {
        puts stderr "flash3_nodecap: $message"
        return 1
    }
    foreach {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
    return 0
}

# ---------------------------------------------------------------- script

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::flash3_nodecap::main $::argv]
}
