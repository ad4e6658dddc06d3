# ============================================================================
# flash3_step.test  Tests of the flash3 step post-script
# ============================================================================

package require tcltest 2.5

# tests/all.tcl sources every suite in one interpreter, so this suite keeps
# its names in a namespace of its own.
namespace eval ::flash3_step_test {
    namespace import ::tcltest::*
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable script   [file join $root benches flash3_step.tcl]
    variable cases    [file join $root tests cases flash3_step]
    variable fixtures [file join $root tests fixtures flash3_step]
}
source $::flash3_step_test::script

namespace eval ::flash3_step_test {

# ---------------------------------------------------------------- helpers

# Runs the script as signoff would; returns a dict of code, out and err.
# A SIGNOFF_DIR of "" is removed from the environment for the run.
proc run_script {signoff_dir input args} {
    variable script
    close [file tempfile out flash3_step.out]
    close [file tempfile err flash3_step.err]
    set had [info exists ::env(SIGNOFF_DIR)]
    if {$had} {
        set saved $::env(SIGNOFF_DIR)
    }
    if {$signoff_dir eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $signoff_dir
    }
    set command [list [info nameofexecutable] $script {*}$args >$out 2>$err]
    if {$input ne ""} {
        lappend command << $input
    }
    set code 0
    if {[catch {exec {*}$command} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : $message}]
    }
    if {$had} {
        set ::env(SIGNOFF_DIR) $saved
    } else {
        unset -nocomplain ::env(SIGNOFF_DIR)
    }
    set result [dict create code $code out [viewFile $out] err [viewFile $err]]
    file delete $out $err
    return $result
}

proc case_file {name} {
    variable cases
    return [file join $cases $name]
}

# Figures of a passing run on one log as a dict, or the failure as text
proc figures_of {path} {
    set run [run_script "" "" --log $path]
    if {[dict get $run code] != 0 || [dict get $run err] ne ""} {
        return "exit [dict get $run code]: [dict get $run err]"
    }
    set figures [dict create]
    foreach line [split [string trim [dict get $run out]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            return "bad line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Each named figure against its expected value, as a list of 1 and 0
proc near_all {figures expected {tolerance 1e-9}} {
    lmap {name value} $expected {
        expr {[dict exists $figures $name] && abs([dict get $figures $name] - $value) <= $tolerance}
    }
}

# A failing run: exit 1, nothing on stdout, a message that names the fault
proc fails_with {pattern name} {
    set run [run_script "" "" --log [case_file $name]]
    set code [dict get $run code]
    set out  [dict get $run out]
    set err  [dict get $run err]
    if {$code != 1 || $out ne "" || ![string match "flash3_step: *" $err] || ![string match $pattern $err]} {
        return "code $code, out '$out', err '[string trim $err]'"
    }
    return ok
}

# ---------------------------------------------------------------- figures

# D settles 36 34 51 67 83 96 110 48 49 55 48 44 28 28 33 23 us after steps
# 1 to 16, T 0.2 us earlier except on step 16 (23.5 us).
test flash3_step-1.1 {hand-worked figures of the nominal log} -body {
    set figures [figures_of [case_file nominal.txt]]
    set expected {settle_max_us 110  t_settle_max_us 109.8  worst_step 7  steps 16}
    foreach index {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} settle {36 34 51 67 83 96 110 48 49 55 48 44 28 28 33 23} {
        lappend expected settle_s${index}_us $settle
    }
    list [lrange [dict keys $figures] 0 4] [llength [dict keys $figures]] [lsort -unique [near_all $figures $expected]]
} -result {{settle_max_us t_settle_max_us worst_step steps settle_s1_us} 20 1}

test flash3_step-1.2 {slowest D on the first step, slowest T on the last} -body {
    near_all [figures_of [case_file worst_first.txt]] {
        settle_max_us 90  t_settle_max_us 85  worst_step 1  settle_s1_us 90  settle_s16_us 80
    }
} -result {1 1 1 1 1}

test flash3_step-1.3 {slowest D on the last step, slowest T on the first} -body {
    near_all [figures_of [case_file worst_last.txt]] {
        settle_max_us 90  t_settle_max_us 85  worst_step 16  settle_s1_us 80  settle_s16_us 90
    }
} -result {1 1 1 1 1}

test flash3_step-1.4 {comparator count taken from the log: 3 comparators, 8 steps} -body {
    set figures [figures_of [case_file three_comparators.txt]]
    list [llength [dict keys $figures]] [near_all $figures {
        settle_max_us 40  t_settle_max_us 39.8  worst_step 3  steps 8  settle_s8_us 10
    }]
} -result {12 {1 1 1 1 1}}

# The run folder is made at test time, because the repository ignores *.log
test flash3_step-1.5 {log read from SIGNOFF_DIR by default} -setup {
    close [file tempfile folder flash3_step_run]
    file delete $folder
    file mkdir $folder
    file copy [case_file nominal.txt] [file join $folder run.log]
} -body {
    set run [run_script $folder ""]
    list [dict get $run code] [lindex [split [dict get $run out] \n] 0]
} -cleanup {
    file delete -force $folder
} -result {0 {settle_max_us = 110}}

test flash3_step-1.6 {log read from standard input} -body {
    set run [run_script "" [viewFile [case_file nominal.txt]] --log -]
    list [dict get $run code] [regexp -line {^worst_step = 7$} [dict get $run out]]
} -result {0 1}

test flash3_step-1.7 {real log of the extracted flash3 at tt} -body {
    variable fixtures
    near_all [figures_of [file join $fixtures tt_run.txt]] {
        settle_max_us 110.57  t_settle_max_us 110.551  worst_step 7  steps 16  settle_s10_us 55.286
    } 0.001
} -result {1 1 1 1 1}

# ---------------------------------------------------------------- hold

# The window ends 301 us after a step at 1 us, and the hold is 20 us.
test flash3_step-2.1 {D last changes 19.9 us before the window ends} -body {
    fails_with "*step 7 (0 to 7.5 IREF): the D outputs last change 280.1 us*19.9 us before the window ends*hold of 20 us" hold_short.txt
} -result ok

test flash3_step-2.2 {D last changes exactly 20 us before the window ends} -body {
    near_all [figures_of [case_file hold_exact.txt]] {settle_max_us 280  worst_step 7}
} -result {1 1}

test flash3_step-2.3 {D last changes 20.1 us before the window ends} -body {
    near_all [figures_of [case_file hold_long.txt]] {settle_max_us 279.9  worst_step 7}
} -result {1 1}

test flash3_step-2.4 {T last changes 19.9 us before the window ends} -body {
    fails_with "*step 16 (7.5 to 6.5 IREF): the T outputs last change 280.1 us*" t_hold_short.txt
} -result ok

test flash3_step-2.5 {T last changes 20.1 us before the window ends} -body {
    near_all [figures_of [case_file t_hold_long.txt]] {settle_max_us 110  t_settle_max_us 279.9}
} -result {1 1}

# ---------------------------------------------------------------- codes

test flash3_step-3.1 {step that stays in its code} -body {
    fails_with "*step 15 (6.2 to 6.5 IREF) stays in code 6*" same_code.txt
} -result ok

test flash3_step-3.2 {final code one short} -body {
    fails_with "*step 7 (0 to 7.5 IREF): the final code is 6, not 7" final_wrong.txt
} -result ok

test flash3_step-3.3 {D word against the count of high T outputs} -body {
    fails_with "*step 7*D outputs give code 7 but 6 T outputs are high" count_disagrees.txt
} -result ok

test flash3_step-3.4 {first code wrong} -body {
    fails_with "*step 9 (8 to 1.5 IREF): the first code is 6, not 7" first_wrong.txt
} -result ok

test flash3_step-3.5 {final T outputs out of order with the right count} -body {
    fails_with "*step 3 (0 to 3.5 IREF): T3 is 0 at the final end*" bubble.txt
} -result ok

test flash3_step-3.6 {edges before the step} -body {
    fails_with "*step 8 (8 to 0.5 IREF): t7 changes before the step*" early_edge.txt
} -result ok

# ---------------------------------------------------------------- bad logs

test flash3_step-4.1 {missing log} -body {
    fails_with "*cannot read log*" no_such.txt
} -result ok

test flash3_step-4.2 {empty log} -body {
    fails_with "*no step_setup line*" empty.txt
} -result ok

test flash3_step-4.3 {garbled last edge} -body {
    fails_with "*last edge of d1 is not a number: '3.5x0e-05'*" garbled_number.txt
} -result ok

test flash3_step-4.4 {garbled level} -body {
    fails_with "*final level of d2 is not a logic level 0 or 1: '2'*" level_garbled.txt
} -result ok

test flash3_step-4.5 {output line one field short} -body {
    fails_with "*step_output in line * has 5 fields*" short_line.txt
} -result ok

test flash3_step-4.6 {edge count that cannot join the two levels} -body {
    fails_with "*step 4, line *: d1 goes from 0 to 0 with 1 edge(s)*" edge_count.txt
} -result ok

test flash3_step-4.7 {missing step_setup line} -body {
    fails_with "*step_window in line * comes before the step_setup line" no_setup.txt
} -result ok

test flash3_step-4.8 {step_setup line twice} -body {
    fails_with "*a second step_setup line*" two_setups.txt
} -result ok

test flash3_step-4.9 {hold of zero} -body {
    fails_with "*hold_us=0.0 * is not above zero" hold_zero.txt
} -result ok

test flash3_step-4.10 {garbled iref} -body {
    fails_with "*iref is not a number: '7E-0x9'*" setup_garbled.txt
} -result ok

test flash3_step-4.11 {one step fewer than announced} -body {
    fails_with "*holds 15 steps, but its step_setup line announces 16" too_few_steps.txt
} -result ok

test flash3_step-4.12 {step numbered out of order} -body {
    fails_with "*step 4 in line * follows step 2" out_of_order.txt
} -result ok

test flash3_step-4.13 {output missing from a step} -body {
    fails_with "*step 4 (line *) does not read t5" missing_output.txt
} -result ok

test flash3_step-4.14 {output that the comparator count does not have} -body {
    fails_with "*'t8' is not one of d0, d1, d2, t1, *, t7" unknown_output.txt
} -result ok

test flash3_step-4.15 {output read twice in a step} -body {
    fails_with "*step 2, line *: t6 is read twice" repeated_output.txt
} -result ok

test flash3_step-4.16 {log that is a folder} -body {
    fails_with "*cannot read log*" ""
} -result ok

# ---------------------------------------------------------------- arguments

test flash3_step-5.1 {no --log and no SIGNOFF_DIR} -body {
    set run [run_script "" ""]
    list [dict get $run code] [dict get $run out] [string match "*SIGNOFF_DIR*" [dict get $run err]]
} -result {1 {} 1}

test flash3_step-5.2 {unknown argument} -body {
    set run [run_script "" "" --logfile [case_file nominal.txt]]
    list [dict get $run code] [string match "*unknown argument*" [dict get $run err]]
} -result {1 1}

# ---------------------------------------------------------------- procedures

test flash3_step-6.1 {outputs and codes for 7 and 3 comparators} -body {
    list [::flash3_step::outputs 7] [::flash3_step::outputs 3] \
        [lmap level {0 0.5 1 1.5 6.5 7.5 8} {::flash3_step::code $level 7}]
} -result {{d0 d1 d2 t1 t2 t3 t4 t5 t6 t7} {d0 d1 t1 t2 t3} {0 0 0 1 6 7 7}}

test flash3_step-6.2 {lines that only begin like a keyword are ngspice's} -body {
    set log [::flash3_step::parse "step_setup iref=1e-8 comparators=1 steps=1 hold_us=5\nstep_window 1 1e-6 1e-4 0 1.5\n step_window 2 0 1 0 1\nstep_windows 3\nstep_output d0 0 1 1 0 2e-5\nstep_output t1 0 1 1 0 2e-5\n"]
    llength [dict get $log windows]
} -result 1

test flash3_step-6.3 {committed cases are those the generator writes} -setup {
    close [file tempfile folder flash3_step_cases]
    file delete $folder
} -body {
    exec [info nameofexecutable] [case_file make_cases.tcl] $folder
    set stale {}
    foreach path [lsort [glob -directory $folder *.txt]] {
        set name [file tail $path]
        if {![file exists [case_file $name]] || [viewFile $path] ne [viewFile [case_file $name]]} {
            lappend stale $name
        }
    }
    list [llength [glob -directory $folder *.txt]] $stale
} -cleanup {
    file delete -force $folder
} -result {28 {}}

cleanupTests
}
