#!/usr/bin/env tclsh
# ============================================================================
# flash3_dc.tcl  DC figures of the whole flash3 from its threshold search
# ============================================================================

source [file join [file dirname [file normalize [info script]]] post_log.tcl]

namespace eval ::flash3_dc {
    variable resolution  0.002
    variable tolerance   1e-6
}

proc ::flash3_dc::fail {message} {
    return -code error -errorcode {FLASH3_DC} $message
}

# ---------------------------------------------------------------- arguments

proc ::flash3_dc::parse_arguments {arguments} {
    ::post_log::parse_arguments flash3_dc.tcl $arguments FLASH3_DC
}

# ---------------------------------------------------------------- log

proc ::flash3_dc::read_log {path} {
    ::post_log::read_log $path FLASH3_DC
}

proc ::flash3_dc::real {word what line} {
    ::post_log::real $word $what $line FLASH3_DC
}

proc ::flash3_dc::count {word what line} {
    if {![regexp {^[1-9][0-9]{0,6}$} $word]} {
        fail "$what is not a whole number: '$word' in line $line"
    }
    return $word
}

# The bench's own lines, as a dict of setup (iref vdd second), sweeps (each
# a dict) and thresholds (key "k direction supply", value in IREF). ngspice
# writes much else, so a line is the bench's own only when it starts with
# one of its keywords.
proc ::flash3_dc::parse {text} {
    set setup {}
    set sweeps {}
    set thresholds [dict create]
    set refusals {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]

        if {$keyword eq "dc_setup"} {
            if {[llength $setup]} {
                fail "a second dc_setup line in line $number"
            }
            if {[llength $words] != 4} {
                fail "cannot read line $number: expected 'dc_setup IREF VDD SECOND', got '$line'"
            }
            lassign [lrange $words 1 end] iref vdd second
            set setup [dict create \
                iref   [real $iref iref $number] \
                vdd    [real $vdd vdd $number] \
                second [real $second "second supply" $number]]

        } elseif {$keyword eq "dc_sweep"} {
            if {[llength $words] != 8} {
                fail "cannot read line $number: expected 'dc_sweep VDD NAME POINTS LOW HIGH IDD PIN', got '$line'"
            }
            lassign [lrange $words 1 end] supply name points low high idd pin
            lappend sweeps [dict create \
                line   $number \
                supply [real $supply "supply of sweep $name" $number] \
                name   $name \
                points [count $points "point count of sweep $name" $number] \
                low    [real $low "lowest input of sweep $name" $number] \
                high   [real $high "highest input of sweep $name" $number] \
                idd    [real $idd "supply current of sweep $name" $number] \
                pin    [real $pin "pin voltage of sweep $name" $number]]

        } elseif {$keyword eq "dc_threshold"} {
            if {![regexp {^dc_threshold\s+([1-9][0-9]*)\s+(up|down)\s+(\S+)\s+(.*)$} $line -> k direction supply rest]} {
                fail "cannot read line $number: expected 'dc_threshold K up|down VDD VALUE', got '$line'"
            }
            set supply [real $supply "supply of T$k $direction" $number]
            if {[regexp {^(no crossing|not found):\s*(.*)$} $rest -> kind why]} {
                lappend refusals "T$k $direction threshold at [format %g $supply] V: $kind: $why"
                continue
            }
            if {[llength $rest] != 1} {
                fail "cannot read line $number: expected one threshold after the supply, got '$rest'"
            }
            set key [list $k $direction [format %.6g $supply]]
            if {[dict exists $thresholds $key]} {
                fail "T$k $direction threshold at [format %g $supply] V is printed twice (line $number)"
            }
            dict set thresholds $key [real $rest "T$k $direction threshold" $number]
        }
    }

    if {[llength $refusals]} {
        fail [join $refusals "; "]
    }
    if {![llength $setup]} {
        fail "the log has no dc_setup line"
    }
    return [dict create setup $setup sweeps $sweeps thresholds $thresholds]
}

# ---------------------------------------------------------------- checks

proc ::flash3_dc::check_setup {setup} {
    variable tolerance
    dict with setup {}
    if {$iref <= 0} {
        fail "iref is $iref A, so it is zero or flows the wrong way"
    }
    if {$vdd <= 0 || $second <= 0} {
        fail "supplies $vdd V and $second V are not both positive"
    }
    if {abs($second - $vdd) < $tolerance} {
        fail "the second supply equals the first ($vdd V), so no shift can be read"
    }
}

# Comparators named in the log. A log that lacks every line of its top
# comparator would read as a smaller converter, so the count must be one
# less than a power of two.
proc ::flash3_dc::comparators {thresholds} {
    set count 0
    foreach key [dict keys $thresholds] {
        set count [expr {max($count, [lindex $key 0])}]
    }
    if {$count == 0} {
        fail "the log has no threshold"
    }
    if {$count < 3} {
        fail "the log names only comparators 1 to $count, too few for an endpoint line"
    }
    if {(($count + 1) & $count) != 0} {
        fail "the log names comparators 1 to $count, not 2^b - 1 of them, so a comparator is missing"
    }
    return $count
}

# One threshold by comparator, direction and supply, inside the swept range
# of 0 to N + 1 IREF
proc ::flash3_dc::threshold {thresholds k direction supply top} {
    set key [list $k $direction [format %.6g $supply]]
    if {![dict exists $thresholds $key]} {
        fail "T$k $direction threshold at [format %g $supply] V is missing from the log"
    }
    set value [dict get $thresholds $key]
    if {$value < 0 || $value > $top} {
        fail "T$k $direction threshold at [format %g $supply] V is $value IREF, outside the swept range 0 to [format %g $top] IREF"
    }
    return $value
}

# Sweeps at the run's own supply. The second supply's sweeps only place its
# down thresholds, so its currents and pin voltages belong to no figure.
proc ::flash3_dc::own_sweeps {sweeps vdd top} {
    variable tolerance
    set own {}
    foreach sweep $sweeps {
        if {[dict get $sweep idd] <= 0} {
            fail "supply current of sweep [dict get $sweep name] in line [dict get $sweep line] is [dict get $sweep idd] A, so it is zero or flows the wrong way"
        }
        if {abs([dict get $sweep supply] - $vdd) < $tolerance} {
            lappend own $sweep
        }
    }
    if {![llength $own]} {
        fail "the log has no sweep at the run's supply of $vdd V"
    }
    set low  [tcl::mathfunc::min {*}[lmap sweep $own {dict get $sweep low}]]
    set high [tcl::mathfunc::max {*}[lmap sweep $own {dict get $sweep high}]]
    if {$low > $tolerance || $high < $top - $tolerance} {
        fail "the sweeps at $vdd V cover [format %g $low] to [format %g $high] IREF, not 0 to [format %g $top] IREF"
    }
    return $own
}

# ---------------------------------------------------------------- figures

# Figure name and value pairs, in the order they are printed
proc ::flash3_dc::figures {text} {
    variable resolution
    set log [parse $text]
    set setup [dict get $log setup]
    check_setup $setup
    dict with setup {}
    set thresholds [dict get $log thresholds]
    set comparators [comparators $thresholds]
    set top [expr {$comparators + 1.0}]

    # mean thresholds, gaps and overdrives at the run's supply
    set means {}
    set gaps {}
    set shifts {}
    set overdrives_up {}
    set overdrives_down {}
    for {set k 1} {$k <= $comparators} {incr k} {
        set up   [threshold $thresholds $k up $vdd $top]
        set down [threshold $thresholds $k down $vdd $top]
        if {$down > $up + $resolution} {
            fail "T$k: down threshold $down IREF is above up threshold $up IREF by more than the search's resolution, so its sense is swapped"
        }
        lappend means [expr {($up + $down) / 2.0}]
        lappend gaps  [expr {$up - $down}]
        set moved [threshold $thresholds $k down $second $top]
        lappend shifts [expr {abs($moved - $down) / abs($second - $vdd)}]
        lappend overdrives_up   [expr {$k + 0.5 - $up}]
        lappend overdrives_down [expr {$down - ($k - 0.5)}]
    }

    # endpoint line through thresholds 1 and N
    set first [lindex $means 0]
    set span  [expr {[lindex $means end] - $first}]
    if {$span <= 0} {
        fail "threshold $comparators ([format %g [lindex $means end]] IREF) is not above threshold 1 ([format %g $first] IREF)"
    }
    set step [expr {$span / ($comparators - 1)}]
    set inl 0.0
    set k 0
    foreach mean $means {
        set inl [expr {max($inl, abs(($mean - $first) / $step - $k))}]
        incr k
    }
    set gain   [expr {($step - 1.0) * 100.0}]
    set offset [expr {$first / $step - 1.0}]

    set own [own_sweeps [dict get $log sweeps] $vdd $top]
    set idd [tcl::mathfunc::max {*}[lmap sweep $own {dict get $sweep idd}]]
    set pin [tcl::mathfunc::max {*}[lmap sweep $own {dict get $sweep pin}]]
    set points 0
    foreach sweep [dict get $log sweeps] {
        incr points [dict get $sweep points]
    }

    set figures [list \
        inl_max_lsb            $inl \
        idd_max_ua             [expr {$idd * 1e6}] \
        gain_error_max_pct     [expr {abs($gain)}] \
        gain_error_pct         $gain \
        hysteresis_max_lsb     [tcl::mathfunc::max {*}$gaps] \
        hysteresis_min_lsb     [tcl::mathfunc::min {*}$gaps] \
        offset_max_lsb         [expr {abs($offset)}] \
        offset_lsb             $offset \
        pin_headroom_min_v     [expr {$vdd - $pin}] \
        shift_max_lsb_per_v    [tcl::mathfunc::max {*}$shifts] \
        overdrive_up_min_lsb   [tcl::mathfunc::min {*}$overdrives_up] \
        overdrive_down_min_lsb [tcl::mathfunc::min {*}$overdrives_down]]
    set k 0
    foreach mean $means {
        lappend figures threshold_k[incr k]_lsb $mean
    }
    set k 0
    foreach mean $means {
        lappend figures inl_k[expr {$k + 1}]_lsb [expr {($mean - $first) / $step - $k}]
        incr k
    }

    # overdrives and hysteresis halves by threshold
    foreach {name values} [list overdrive_up $overdrives_up overdrive_down $overdrives_down] {
        set k 0
        foreach value $values {
            lappend figures ${name}_k[incr k]_lsb $value
        }
    }
    set k 0
    foreach gap $gaps {
        lappend figures hysteresis_half_k[incr k]_lsb [expr {$gap / 2.0}]
    }
    lappend figures dc_points $points
    return $figures
}

proc ::flash3_dc::main {arguments} {
    try {
        set figures [figures [read_log [parse_arguments $arguments]]]
    } on error {message} {
        puts stderr "flash3_dc: $message"
        return 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.9g" $name $value]
    }
    return 0
}

# ---------------------------------------------------------------- script

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::flash3_dc::main $::argv]
}
