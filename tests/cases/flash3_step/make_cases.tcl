#!/usr/bin/env tclsh
# ============================================================================
# make_cases.tcl  Writes the made-up logs of the flash3 step tests
# ============================================================================

namespace eval ::flash3_step_cases {
    variable folder [file dirname [file normalize [info script]]]
    variable start  1
    variable end    301
    variable gap    2

    # D and T settle times in us after the step, steps 1 to 16 of 7 comparators
    variable nominal_word  {36 34 51 67 83 96 110 48 49 55 48 44 28 28 33 23}
    variable nominal_count {35.8 33.8 50.8 66.8 82.8 95.8 109.8 47.8 48.8 54.8 47.8 43.8 27.8 27.8 32.8 23.5}
    variable quick_word    {36 34 51 57 58 59 60 48 49 55 48 44 28 28 33 23}
    variable quick_count   {35.8 33.8 50.8 56.8 57.8 58.8 59.8 47.8 48.8 54.8 47.8 43.8 27.8 27.8 32.8 22.8}
}

# ---------------------------------------------------------------- steps

# From and to levels in IREF of the bench's steps for N comparators
proc ::flash3_step_cases::levels {comparators} {
    set levels {}
    for {set k 1} {$k <= $comparators} {incr k} {
        lappend levels [list 0 [expr {$k + 0.5}]]
    }
    for {set k 0} {$k < $comparators} {incr k} {
        lappend levels [list [expr {$comparators + 1}] [expr {$k + 0.5}]]
    }
    lappend levels [list [expr {$comparators - 1.5}] [expr {$comparators - 0.5}]]
    lappend levels [list [expr {$comparators + 0.5}] [expr {$comparators - 0.5}]]
    return $levels
}

proc ::flash3_step_cases::code {level comparators} {
    set code 0
    for {set k 1} {$k <= $comparators} {incr k} {
        if {$level > $k} {
            incr code
        }
    }
    return $code
}

# Steps of a case as dicts of from, to, word and count (settle times in us)
proc ::flash3_step_cases::steps {comparators word count} {
    lmap pair [levels $comparators] word_settle $word count_settle $count {
        lassign $pair from to
        dict create from $from to $to word $word_settle count $count_settle
    }
}

# ---------------------------------------------------------------- outputs

# Output lines of one step. The outputs start at the code of the first level
# (or begin) and walk one code at a time to the code of the second (or
# reach, and t_reach for the T outputs), a code every gap us, the last
# change of D at word and of T at count us after the step. early names an
# output that gets two more edges before the step.
proc ::flash3_step_cases::output_lines {step comparators} {
    variable start
    variable gap
    set bits 1
    while {(1 << $bits) < $comparators + 1} {
        incr bits
    }
    set from [dict get $step from]
    set to   [dict get $step to]
    set first [expr {[dict exists $step begin] ? [dict get $step begin] : [code $from $comparators]}]
    set final [expr {[dict exists $step reach] ? [dict get $step reach] : [code $to $comparators]}]
    set final_count [expr {[dict exists $step t_reach] ? [dict get $step t_reach] : $final}]

    # codes of D and counts of T along the walk, with the time of each change
    set words [list $first]
    set word_times {}
    set changes [expr {abs($final - $first)}]
    set direction [expr {$final >= $first ? 1 : -1}]
    for {set index 1} {$index <= $changes} {incr index} {
        lappend words [expr {$first + $index * $direction}]
        lappend word_times [expr {$start + [dict get $step word] - ($changes - $index) * $gap}]
    }
    set counts [list $first]
    set count_times {}
    set changes [expr {abs($final_count - $first)}]
    set direction [expr {$final_count >= $first ? 1 : -1}]
    for {set index 1} {$index <= $changes} {incr index} {
        lappend counts [expr {$first + $index * $direction}]
        lappend count_times [expr {$start + [dict get $step count] - ($changes - $index) * $gap}]
    }

    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set levels [lmap word $words {expr {($word >> $bit) & 1}}]
        lappend lines [output_line d$bit $levels $word_times $step]
    }
    for {set k 1} {$k <= $comparators} {incr k} {
        set levels [lmap count $counts {expr {$count >= $k}}]
        lappend lines [output_line t$k $levels $count_times $step]
    }
    return $lines
}

# One output from its levels along the walk and the times of the changes
proc ::flash3_step_cases::output_line {name levels times step} {
    set edges 0
    set last 0
    foreach before [lrange $levels 0 end-1] after [lrange $levels 1 end] time $times {
        if {$before != $after} {
            incr edges
            set last [expr {1e-6 * $time}]
        }
    }
    set early 0
    if {[dict exists $step early] && [dict get $step early] eq $name} {
        set early 2
        incr edges 2
    }
    format "step_output %s %d %d %d %d %.9g" $name [lindex $levels 0] [lindex $levels end] $edges $early $last
}

# ---------------------------------------------------------------- log text

proc ::flash3_step_cases::log_text {title case} {
    variable start
    variable end
    set comparators [dict get $case comparators]
    set steps [dict get $case steps]
    set lines [list \
        "* made-up ngspice log of the flash3 step testbench, written by tests/cases/flash3_step/make_cases.tcl: $title" \
        "Note: Compatibility modes selected: hs a" \
        "" \
        "Circuit: flash3 step testbench" \
        "" \
        [format "step_setup iref=7E-09 comparators=%d steps=%d hold_us=20" $comparators [llength $steps]]]

    set index 0
    foreach step $steps {
        incr index
        lappend lines "" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "" \
            "Initial Transient Solution" "--------------------------" "" \
            "Node                                   Voltage" \
            "----                                   -------" \
            "vdd                                        1.2" \
            "t1                                 3.90642e-06" \
            "" "No. of Data Rows : 331"
        lappend lines [format "step_window %d %.9g %.9g %g %g" $index \
            [expr {1e-6 * $start}] [expr {1e-6 * $end}] [dict get $step from] [dict get $step to]]
        lappend lines {*}[output_lines $step $comparators]
    }
    lappend lines "Note: Simulation executed from .control section" ""
    set text [join $lines \n]

    if {[dict exists $case edit]} {
        foreach {pattern replacement} [dict get $case edit] {
            if {![regsub -line -- $pattern $text $replacement text]} {
                error "case '$title': edit '$pattern' matched nothing"
            }
        }
    }
    return $text
}

# ---------------------------------------------------------------- cases

# A case of 7 comparators from the settle tables, with changes to some steps
# given as pairs of step number and a dict of keys to replace
proc ::flash3_step_cases::seven {word count args} {
    set steps [steps 7 $word $count]
    foreach {index changes} $args {
        lset steps [expr {$index - 1}] [dict merge [lindex $steps [expr {$index - 1}]] $changes]
    }
    dict create comparators 7 steps $steps
}

proc ::flash3_step_cases::cases {} {
    variable nominal_word
    variable nominal_count
    variable quick_word
    variable quick_count
    set nominal [seven $nominal_word $nominal_count]
    set three [dict create comparators 3 steps [steps 3 {20 30 40 35 25 15 12 10} {19.8 29.8 39.8 34.8 24.8 14.8 11.8 9.8}]]

    return [list \
        nominal.txt [list {D slowest on step 7 (110 us), T on step 7 (109.8 us)} $nominal] \
        worst_first.txt [list {D slowest on step 1 (90 us, step 16 80 us), T slowest on step 16 (85 us, step 1 70 us)} \
            [seven $quick_word $quick_count 1 {word 90 count 70} 16 {word 80 count 85}]] \
        worst_last.txt [list {D slowest on step 16 (90 us, step 1 80 us), T slowest on step 1 (85 us, step 16 70 us)} \
            [seven $quick_word $quick_count 1 {word 80 count 85} 16 {word 90 count 70}]] \
        hold_short.txt [list {D of step 7 last changes 280.1 us after the step, 19.9 us before the end} \
            [seven $nominal_word $nominal_count 7 {word 280.1}]] \
        hold_exact.txt [list {D of step 7 last changes 280 us after the step, 20 us before the end} \
            [seven $nominal_word $nominal_count 7 {word 280}]] \
        hold_long.txt [list {D of step 7 last changes 279.9 us after the step, 20.1 us before the end} \
            [seven $nominal_word $nominal_count 7 {word 279.9}]] \
        t_hold_short.txt [list {T of step 16 last changes 280.1 us after the step, D at 23 us} \
            [seven $nominal_word $nominal_count 16 {count 280.1}]] \
        t_hold_long.txt [list {T of step 16 last changes 279.9 us after the step, D at 23 us} \
            [seven $nominal_word $nominal_count 16 {count 279.9}]] \
        same_code.txt [list {step 15 from 6.2 to 6.5 IREF, both in code 6} \
            [seven $nominal_word $nominal_count 15 {from 6.2}]] \
        final_wrong.txt [list {step 7 ends at code 6, T and D alike} \
            [seven $nominal_word $nominal_count 7 {reach 6}]] \
        count_disagrees.txt [list {step 7 ends at code 7 on D with only 6 T outputs high} \
            [seven $nominal_word $nominal_count 7 {t_reach 6}]] \
        first_wrong.txt [list {step 9 starts at code 6, not 7} \
            [seven $nominal_word $nominal_count 9 {begin 6}]] \
        early_edge.txt [list {T7 of step 8 has two edges before the step} \
            [seven $nominal_word $nominal_count 8 {early t7}]] \
        bubble.txt [list {step 3 ends with T3 low and T4 high} \
            [dict merge $nominal {edit {
                {^(step_output t3) 0 1 1 0 (\S+)\n(step_output t4) 0 0 0 0 0$} "\\1 0 0 0 0 0\n\\3 0 1 1 0 \\2"
            }}]] \
        garbled_number.txt [list {last edge of D1 in step 2 garbled} \
            [dict merge $nominal {edit {{^(step_output d1 0 1 1 0) 3\.5e-05$} {\1 3.5x0e-05}}}]] \
        short_line.txt [list {D0 of step 5 without its last edge} \
            [dict merge $nominal {edit {{^(step_output d0 0 1 5 0) 8\.4e-05$} {\1}}}]] \
        edge_count.txt [list {D1 of step 4 goes from 0 to 0 in 1 edge} \
            [dict merge $nominal {edit {{^step_output d1 0 0 2 0 } {step_output d1 0 0 1 0 }}}]] \
        level_garbled.txt [list {D2 of step 4 ends at 2} \
            [dict merge $nominal {edit {{^step_output d2 0 1 1 0 } {step_output d2 0 2 1 0 }}}]] \
        missing_output.txt [list {step 4 does not read T5} \
            [dict merge $nominal {edit {{^(step_window 4 .*\n(step_output .*\n){7})step_output t5 .*\n} {\1}}}]] \
        unknown_output.txt [list {step 2 reads T8 in place of T7} \
            [dict merge $nominal {edit {{^(step_window 2 .*\n(step_output .*\n){9})step_output t7 } {\1step_output t8 }}}]] \
        repeated_output.txt [list {step 2 reads T6 twice} \
            [dict merge $nominal {edit {{^(step_window 2 .*\n(step_output .*\n){9})step_output t7 } {\1step_output t6 }}}]] \
        out_of_order.txt [list {step 3 numbered 4} \
            [dict merge $nominal {edit {{^step_window 3 } {step_window 4 }}}]] \
        too_few_steps.txt [list {the log ends after step 15, the setup announces 16} \
            [dict merge $nominal {edit {{^(step_window 16 .*\n(step_output .*\n)+)} {}}}]] \
        no_setup.txt [list {step_setup line missing} [dict merge $nominal {edit {{^step_setup .*\n} {}}}]] \
        two_setups.txt [list {step_setup line twice} [dict merge $nominal {edit {{^(step_setup .*)$} "\\1\n\\1"}}]] \
        hold_zero.txt [list {hold_us=0} [dict merge $nominal {edit {{ hold_us=20$} { hold_us=0}}}]] \
        setup_garbled.txt [list {iref of the setup line garbled} [dict merge $nominal {edit {{ iref=7E-09 } { iref=7E-0x9 }}}]] \
        three_comparators.txt [list {3 comparators, 8 steps, D slowest on step 3 (40 us), T on step 3 (39.8 us)} $three] \
    ]
}

# empty.txt is kept by hand, because a generated log names its generator in
# its first line.
proc ::flash3_step_cases::main {arguments} {
    variable folder
    set target [expr {[llength $arguments] ? [lindex $arguments 0] : $folder}]
    file mkdir $target
    foreach {name case} [cases] {
        lassign $case title options
        set out [open [file join $target $name] w]
        puts -nonewline $out [log_text $title $options]
        close $out
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::flash3_step_cases::main $::argv
}
