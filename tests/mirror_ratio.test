# ============================================================================
# mirror_ratio.test  Tests of the mirror ratio measurement
# ============================================================================

package require tcltest 2.5

# tests/all.tcl sources every suite in one interpreter, and not at global
# level, so this suite keeps its names in a namespace of its own.
namespace eval ::mirror_ratio_test {
    namespace import ::tcltest::*
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root benches mirror_ratio.tcl]
    variable cases  [file join $root tests cases mirror_ratio]
    variable nmir   nmir:1,4
    variable pmir3  pmir:1,1,2,3
    variable pmir2  pmir:1,1,2
    variable figure
    variable figures
    variable run
    variable found
    variable options
    variable message
    variable folder
    variable value
}
source $::mirror_ratio_test::script

namespace eval ::mirror_ratio_test {

# ---------------------------------------------------------------- helpers

# Runs the script as signoff would; returns a dict of code, out and err.
# A SIGNOFF_DIR of "" is removed from the environment for the run.
proc run_script {signoff_dir input args} {
    variable script
    close [file tempfile out mirror_ratio.out]
    close [file tempfile err mirror_ratio.err]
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

# Figures of a passing run as a dict, or the failure as text
proc figures_of {args} {
    set run [run_script "" "" {*}$args]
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

proc near {value expected {tolerance 1e-6}} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# A failing run: exit 1, nothing on stdout, a message that names the fault
proc fails_with {pattern run} {
    set code [dict get $run code]
    set out  [dict get $run out]
    set err  [dict get $run err]
    if {$code != 1 || $out ne "" || ![string match "mirror_ratio: *" $err] || ![string match $pattern $err]} {
        return "code $code, out '$out', err '[string trim $err]'"
    }
    return ok
}

# ---------------------------------------------------------------- limit

test mirror_ratio-1.1 {output 0.99 % high reads under the 1 % limit} -body {
    set figure [dict get [figures_of --log [case_file under_limit.txt] $nmir] ratio_error_max_pct]
    expr {[near $figure 0.99] && $figure < 1.0}
} -result 1

test mirror_ratio-1.2 {output 1.01 % high reads over the 1 % limit} -body {
    set figure [dict get [figures_of --log [case_file over_limit.txt] $nmir] ratio_error_max_pct]
    expr {[near $figure 1.01] && $figure > 1.0}
} -result 1

test mirror_ratio-1.3 {output 0.99 % low reads under the 1 % limit} -body {
    set figure [dict get [figures_of --log [case_file under_limit_low.txt] $nmir] ratio_error_max_pct]
    expr {[near $figure 0.99] && $figure < 1.0}
} -result 1

test mirror_ratio-1.4 {output 1.01 % low reads over the 1 % limit} -body {
    set figure [dict get [figures_of --log [case_file over_limit_low.txt] $nmir] ratio_error_max_pct]
    expr {[near $figure 1.01] && $figure > 1.0}
} -result 1

# Iunit = 10 nA / 1, error = 40.4 nA / (4 x 10 nA) - 1 = 0.01, so 1.0 %
test mirror_ratio-1.5 {hand calculation, 10 nA in and 40.4 nA out at 1:4} -body {
    set figures [figures_of --log [case_file hand.txt] $nmir]
    list [dict keys $figures] \
        [near [dict get $figures nmir_ratio_error_max_pct] 1.0 1e-9] \
        [near [dict get $figures ratio_error_max_pct] 1.0 1e-9]
} -result {{nmir_ratio_error_max_pct ratio_error_max_pct} 1 1}

# ---------------------------------------------------------------- worst pick

test mirror_ratio-2.1 {larger error on the first output} -body {
    near [dict get [figures_of --log [case_file worst_first.txt] $pmir3] ratio_error_max_pct] 0.5
} -result 1

test mirror_ratio-2.2 {larger error on the last output} -body {
    near [dict get [figures_of --log [case_file worst_last.txt] $pmir3] ratio_error_max_pct] 0.5
} -result 1

test mirror_ratio-2.3 {negative error larger in magnitude than the positive ones} -body {
    near [dict get [figures_of --log [case_file negative_larger.txt] $pmir3] ratio_error_max_pct] 0.7
} -result 1

test mirror_ratio-2.4 {worse mirror given first} -body {
    set figures [figures_of --log [case_file nmir_worse.txt] $nmir $pmir2]
    list [near [dict get $figures nmir_ratio_error_max_pct] 0.8] \
        [near [dict get $figures pmir_ratio_error_max_pct] 0.3] \
        [near [dict get $figures ratio_error_max_pct] 0.8]
} -result {1 1 1}

test mirror_ratio-2.5 {worse mirror given last} -body {
    set figures [figures_of --log [case_file nmir_worse.txt] $pmir2 $nmir]
    list [dict keys $figures] [near [dict get $figures ratio_error_max_pct] 0.8]
} -result {{pmir_ratio_error_max_pct nmir_ratio_error_max_pct ratio_error_max_pct} 1}

test mirror_ratio-2.6 {worse mirror second in the log, given last} -body {
    set figures [figures_of --log [case_file pmir_worse.txt] $nmir $pmir2]
    list [near [dict get $figures nmir_ratio_error_max_pct] 0.3] \
        [near [dict get $figures pmir_ratio_error_max_pct] 0.8] \
        [near [dict get $figures ratio_error_max_pct] 0.8]
} -result {1 1 1}

test mirror_ratio-2.7 {worse mirror second in the log, given first} -body {
    near [dict get [figures_of --log [case_file pmir_worse.txt] $pmir2 $nmir] ratio_error_max_pct] 0.8
} -result 1

test mirror_ratio-2.8 {unit current taken from two diode units} -body {
    near [dict get [figures_of --log [case_file two_diode_units.txt] dmir:2,1,4] ratio_error_max_pct] 0.5
} -result 1

# The run folder is made at test time, because the repository ignores *.log
test mirror_ratio-2.9 {log read from SIGNOFF_DIR by default} -setup {
    close [file tempfile folder mirror_ratio_run]
    file delete $folder
    file mkdir $folder
    file copy [case_file via_signoff_dir.txt] [file join $folder run.log]
} -body {
    set run [run_script $folder "" $nmir]
    list [dict get $run code] [dict get $run out]
} -cleanup {
    file delete -force $folder
} -result {0 {nmir_ratio_error_max_pct = 0.5
ratio_error_max_pct = 0.5}}

test mirror_ratio-2.10 {log read from standard input} -body {
    set run [run_script "" [viewFile [case_file hand.txt]] --log - $nmir]
    list [dict get $run code] [regexp -line {^ratio_error_max_pct = 1(\.0*[0-9]?)?$} [dict get $run out]]
} -result {0 1}

# ---------------------------------------------------------------- bad logs

test mirror_ratio-3.1 {missing log} -body {
    fails_with "*cannot read log*" [run_script "" "" --log [case_file no_such.txt] $nmir]
} -result ok

test mirror_ratio-3.2 {log that is a folder} -body {
    fails_with "*cannot read log*" [run_script "" "" --log [case_file ""] $nmir]
} -result ok

test mirror_ratio-3.3 {empty log} -body {
    fails_with "*missing*" [run_script "" "" --log [case_file empty.txt] $nmir]
} -result ok

test mirror_ratio-3.4 {garbled number} -body {
    fails_with "*nmir_iout1*not a number*" [run_script "" "" --log [case_file garbled.txt] $nmir]
} -result ok

test mirror_ratio-3.5 {nan in place of a current} -body {
    fails_with "*nmir_iout1*not a number*" [run_script "" "" --log [case_file not_a_number.txt] $nmir]
} -result ok

test mirror_ratio-3.6 {missing output current} -body {
    fails_with "*pmir_iout2*missing*" [run_script "" "" --log [case_file missing_output.txt] $pmir3]
} -result ok

test mirror_ratio-3.7 {missing input current} -body {
    fails_with "*nmir_iin*missing*" [run_script "" "" --log [case_file missing_input.txt] $nmir]
} -result ok

test mirror_ratio-3.8 {current printed twice} -body {
    fails_with "*nmir_iout1*2 times*" [run_script "" "" --log [case_file duplicated.txt] $nmir]
} -result ok

test mirror_ratio-3.9 {zero output current} -body {
    fails_with "*nmir_iout1*wrong way*" [run_script "" "" --log [case_file zero_output.txt] $nmir]
} -result ok

test mirror_ratio-3.10 {reversed output current} -body {
    fails_with "*nmir_iout1*wrong way*" [run_script "" "" --log [case_file reversed_output.txt] $nmir]
} -result ok

test mirror_ratio-3.11 {reversed input current} -body {
    fails_with "*nmir_iin*wrong way*" [run_script "" "" --log [case_file reversed_input.txt] $nmir]
} -result ok

test mirror_ratio-3.12 {output current beyond the ratio list} -body {
    fails_with "*pmir_iout4*ratio list*" [run_script "" "" --log [case_file extra_output.txt] $pmir3]
} -result ok

test mirror_ratio-3.13 {ratio list longer than the printed outputs} -body {
    fails_with "*nmir_iout2*missing*" [run_script "" "" --log [case_file hand.txt] nmir:1,4,4]
} -result ok

# ---------------------------------------------------------------- bad arguments

test mirror_ratio-4.1 {no mirror given} -body {
    fails_with "*no mirror*" [run_script "" "" --log [case_file hand.txt]]
} -result ok

test mirror_ratio-4.2 {mirror without a ratio list} -body {
    fails_with "*bad mirror*" [run_script "" "" --log [case_file hand.txt] nmir]
} -result ok

test mirror_ratio-4.3 {mirror with no output} -body {
    fails_with "*bad mirror*" [run_script "" "" --log [case_file hand.txt] nmir:1]
} -result ok

test mirror_ratio-4.4 {zero units} -body {
    fails_with "*bad mirror*" [run_script "" "" --log [case_file hand.txt] nmir:0,4]
} -result ok

test mirror_ratio-4.5 {fractional units} -body {
    fails_with "*bad mirror*" [run_script "" "" --log [case_file hand.txt] nmir:1,4.5]
} -result ok

test mirror_ratio-4.6 {same prefix twice} -body {
    fails_with "*twice*" [run_script "" "" --log [case_file hand.txt] $nmir $nmir]
} -result ok

test mirror_ratio-4.7 {unknown option} -body {
    fails_with "*unknown option*" [run_script "" "" --logfile [case_file hand.txt] $nmir]
} -result ok

test mirror_ratio-4.8 {--log without a path} -body {
    fails_with "*--log needs*" [run_script "" "" $nmir --log]
} -result ok

test mirror_ratio-4.9 {no --log and no SIGNOFF_DIR} -body {
    fails_with "*SIGNOFF_DIR*" [run_script "" "" $nmir]
} -result ok

# ---------------------------------------------------------------- procedures

test mirror_ratio-5.1 {worst of unequal errors, larger first} -body {
    ::mirror_ratio::worst {0.007 -0.002 0.003}
} -result 0.007

test mirror_ratio-5.2 {worst of unequal errors, larger last} -body {
    ::mirror_ratio::worst {0.002 -0.003 0.007}
} -result 0.007

test mirror_ratio-5.3 {worst of unequal errors, negative larger} -body {
    ::mirror_ratio::worst {0.003 -0.007 0.002}
} -result 0.007

test mirror_ratio-5.4 {errors of each output, in output order} -body {
    set found [::mirror_ratio::printed [viewFile [case_file two_diode_units.txt]]]
    lmap value [::mirror_ratio::output_errors $found [::mirror_ratio::parse_mirror dmir:2,1,4]] {
        format %.6f $value
    }
} -result {0.002000 -0.005000}

test mirror_ratio-5.5 {procedure failures carry their own error code} -body {
    catch {::mirror_ratio::parse_mirror nmir:1,x} message options
    list [dict get $options -errorcode] $message
} -result {MIRROR_RATIO {bad mirror 'nmir:1,x': 'x' is not a positive whole number of units}}

test mirror_ratio-5.6 {names match whatever their case} -body {
    set found [::mirror_ratio::printed "NMIR_IIN = 1e-8\nNmir_Iout1 = 4e-8\n"]
    ::mirror_ratio::output_errors $found [::mirror_ratio::parse_mirror NMIR:1,4]
} -result 0.0

cleanupTests
}
