#!/usr/bin/env tclsh
# ============================================================================
# flash3_step.tcl  Time to the correct code after input steps
# ============================================================================

source [file join [file dirname [file normalize [info script]]] post_log.tcl]

namespace eval ::flash3_step {
    variable tolerance 1e-9
}

proc ::flash3_step::fail {message} {
    return -code error -errorcode {FLASH3_STEP} $message
}

# ---------------------------------------------------------------- arguments

proc ::flash3_step::parse_arguments {arguments} {
    ::post_log::parse_arguments flash3_step.tcl $arguments FLASH3_STEP
}

# ---------------------------------------------------------------- log

proc ::flash3_step::read_log {path} {
    ::post_log::read_log $path FLASH3_STEP
}

proc ::flash3_step::real {word what line} {
    ::post_log::real $word $what $line FLASH3_STEP
}

proc ::flash3_step::whole {word what line {least 0}} {
    if {![regexp {^[0-9]{1,6}$} $word] || [scan $word %d] < $least} {
        fail "$what is not a whole number from $least up: '$word' in line $line"
    }
    return [scan $word %d]
}

proc ::flash3_step::level {word what line} {
    if {$word ni {0 1}} {
        fail "$what is not a logic level 0 or 1: '$word' in line $line"
    }
    return $word
}

# Output names in log order: D0 upwards, then T1 to TN
proc ::flash3_step::outputs {comparators} {
    set bits 1
    while {(1 << $bits) < $comparators + 1} {
        incr bits
    }
    set names {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend names d$bit
    }
    for {set k 1} {$k <= $comparators} {incr k} {
        lappend names t$k
    }
    return $names
}

# Code of an input level in IREF: the number of thresholds below it
proc ::flash3_step::code {level comparators} {
    set code 0
    for {set k 1} {$k <= $comparators} {incr k} {
        if {$level > $k} {
            incr code
        }
    }
    return $code
}

# ---------------------------------------------------------------- parse

proc ::flash3_step::parse_setup {words number} {
    set fields [dict create]
    foreach word [lrange $words 1 end] {
        if {![regexp {^(iref|comparators|steps|hold_us)=(.*)$} $word -> key value] || [dict exists $fields $key]} {
            fail "cannot read '$word' of the step_setup line in line $number: expected iref=A comparators=N steps=S hold_us=H"
        }
        dict set fields $key $value
    }
    foreach key {iref comparators steps hold_us} {
        if {![dict exists $fields $key]} {
            fail "the step_setup line in line $number has no $key="
        }
    }
    set setup [dict create \
        iref        [real [dict get $fields iref] iref $number] \
        comparators [whole [dict get $fields comparators] comparators $number 1] \
        steps       [whole [dict get $fields steps] steps $number 1] \
        hold_us     [real [dict get $fields hold_us] hold_us $number]]
    foreach key {iref hold_us} {
        if {[dict get $setup $key] <= 0} {
            fail "$key=[dict get $setup $key] in line $number is not above zero"
        }
    }
    return $setup
}

# A window: its number, start and end in seconds, levels in IREF and the
# outputs read below it, each a dict of first, final, edges, early and last
proc ::flash3_step::parse_window {words number count comparators} {
    if {[llength $words] != 6} {
        fail "step_window in line $number has [expr {[llength $words] - 1}] fields, not number, start, end, from and to"
    }
    set index [whole [lindex $words 1] "step number" $number 1]
    if {$index != $count + 1} {
        fail "step $index in line $number follows step $count"
    }
    set window [dict create index $index line $number outputs [dict create]]
    foreach key {start end from to} word [lrange $words 2 end] {
        dict set window $key [real $word "step $index $key" $number]
    }
    if {[dict get $window end] <= [dict get $window start]} {
        fail "step $index in line $number ends at or before its start"
    }
    foreach key {from to} {
        set value [dict get $window $key]
        if {$value < 0 || $value > $comparators + 1} {
            fail "step $index in line $number: its $key level $value IREF lies outside 0 to [expr {$comparators + 1}] IREF"
        }
    }
    return $window
}

proc ::flash3_step::parse_output {words number window names} {
    set index [dict get $window index]
    if {[llength $words] != 7} {
        fail "step_output in line $number has [expr {[llength $words] - 1}] fields, not name, first, final, edges, early and last"
    }
    set name [lindex $words 1]
    if {$name ni $names} {
        fail "step $index, line $number: '$name' is not one of [join $names {, }]"
    }
    if {[dict exists $window outputs $name]} {
        fail "step $index, line $number: $name is read twice"
    }
    lassign [lrange $words 2 end] first final edges early last
    set first [level $first "first level of $name" $number]
    set final [level $final "final level of $name" $number]
    set edges [whole $edges "edge count of $name" $number]
    set early [whole $early "early edge count of $name" $number]
    set last  [real $last "last edge of $name" $number]
    if {$early > $edges || ($edges % 2) != ($first != $final)} {
        fail "step $index, line $number: $name goes from $first to $final with $edges edge(s), $early of them before the step, which cannot be"
    }
    if {$edges > $early && ($last < [dict get $window start] || $last > [dict get $window end])} {
        fail "step $index, line $number: the last edge of $name at $last s lies outside the step's window"
    }
    return [dict create first $first final $final edges $edges early $early last $last]
}

# The setup and the windows in log order. ngspice writes much else, so a
# line is the bench's own only when it begins with one of its keywords.
proc ::flash3_step::parse {text} {
    set setup {}
    set names {}
    set windows {}
    set window {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [expr {[regexp {^\S} $line] ? [lindex $words 0] : ""}]

        switch -- $keyword {
            step_setup {
                if {[llength $setup]} {
                    fail "a second step_setup line in line $number"
                }
                set setup [parse_setup $words $number]
                set names [outputs [dict get $setup comparators]]
            }
            step_window {
                if {![llength $setup]} {
                    fail "step_window in line $number comes before the step_setup line"
                }
                if {[llength $window]} {
                    lappend windows $window
                }
                set window [parse_window $words $number [llength $windows] [dict get $setup comparators]]
            }
            step_output {
                if {![llength $window]} {
                    fail "step_output in line $number comes before any step_window line"
                }
                set name [lindex $words 1]
                dict set window outputs $name [parse_output $words $number $window $names]
            }
        }
    }
    if {[llength $window]} {
        lappend windows $window
    }

    if {![llength $setup]} {
        fail "the log has no step_setup line"
    }
    if {[llength $windows] != [dict get $setup steps]} {
        fail "the log holds [llength $windows] steps, but its step_setup line announces [dict get $setup steps]"
    }
    foreach window $windows {
        foreach name $names {
            if {![dict exists $window outputs $name]} {
                fail "step [dict get $window index] (line [dict get $window line]) does not read $name"
            }
        }
    }
    return [dict merge $setup [dict create names $names windows $windows]]
}

# ---------------------------------------------------------------- judgement

# Word of the D outputs and the count of high T outputs, at the first or
# final end of a window
proc ::flash3_step::word {outputs names end} {
    set word 0
    set count 0
    foreach name $names {
        set high [dict get $outputs $name $end]
        if {[string index $name 0] eq "d"} {
            set word [expr {$word | ($high << [string range $name 1 end])}]
        } else {
            incr count $high
        }
    }
    return [list $word $count]
}

proc ::flash3_step::step_label {window} {
    format "step %d (%g to %g IREF)" [dict get $window index] [dict get $window from] [dict get $window to]
}

# Seconds from the step to the last edge of the named outputs, held for
# the hold before the window ends
proc ::flash3_step::settle {window names kind hold} {
    variable tolerance
    dict with window {}
    set label [step_label $window]
    set latest -Inf
    foreach name $names {
        if {[dict get $outputs $name edges] > 0} {
            set latest [expr {max($latest, [dict get $outputs $name last])}]
        }
    }
    if {$latest == -Inf} {
        fail "$label: no $kind output changes"
    }
    set held [expr {$end - $latest}]
    if {$held < $hold * (1 - $tolerance)} {
        fail [format "%s: the %s outputs last change %.6g us after the step and stand only %.6g us before the window ends, less than the hold of %g us" \
            $label $kind [expr {($latest - $start) * 1e6}] [expr {$held * 1e6}] [expr {$hold * 1e6}]]
    }
    return [expr {$latest - $start}]
}

# Settling times of D and T for one window, or a failure naming the step
proc ::flash3_step::judge {window names comparators hold} {
    dict with window {}
    set label [step_label $window]
    set from_code [code $from $comparators]
    set to_code   [code $to $comparators]
    if {$from_code == $to_code} {
        fail "$label stays in code $to_code, so it shows no settling"
    }
    foreach name $names {
        if {[dict get $outputs $name early] > 0} {
            fail "$label: $name changes before the step, so its first level was not held"
        }
    }

    # both ends against the codes of the levels
    foreach end {first final} level [list $from $to] want [list $from_code $to_code] {
        lassign [word $outputs $names $end] got count
        if {$count != $got} {
            fail "$label: at the $end end the D outputs give code $got but $count T outputs are high"
        }
        if {$got != $want} {
            fail "$label: the $end code is $got, not $want"
        }
        for {set k 1} {$k <= $comparators} {incr k} {
            if {[dict get $outputs t$k $end] != ($level > $k)} {
                fail "$label: T$k is [dict get $outputs t$k $end] at the $end end, out of order with code $got"
            }
        }
    }

    set word_names  [lsearch -all -inline -glob $names d*]
    set count_names [lsearch -all -inline -glob $names t*]
    return [list [settle $window $word_names D $hold] [settle $window $count_names T $hold]]
}

# ---------------------------------------------------------------- figures

# Figure name and value pairs, in the order they are printed
proc ::flash3_step::figures {text} {
    set log [parse $text]
    set comparators [dict get $log comparators]
    set hold [expr {[dict get $log hold_us] * 1e-6}]

    set worst -Inf
    set worst_step 0
    set worst_count -Inf
    set per_step {}
    foreach window [dict get $log windows] {
        lassign [judge $window [dict get $log names] $comparators $hold] word count
        set index [dict get $window index]
        if {$word > $worst} {
            set worst $word
            set worst_step $index
        }
        set worst_count [expr {max($worst_count, $count)}]
        lappend per_step settle_s${index}_us [expr {$word * 1e6}]
    }

    return [list \
        settle_max_us   [expr {$worst * 1e6}] \
        t_settle_max_us [expr {$worst_count * 1e6}] \
        worst_step      $worst_step \
        steps           [llength [dict get $log windows]] \
        {*}$per_step]
}

proc ::flash3_step::main {arguments} {
    try {
        set figures [figures [read_log [parse_arguments $arguments]]]
    } on error {message} {
        puts stderr "flash3_step: $message"
        return 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.9g" $name $value]
    }
    return 0
}

# ---------------------------------------------------------------- script

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::flash3_step::main $::argv]
}
