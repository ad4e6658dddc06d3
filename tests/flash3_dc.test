# ============================================================================
# flash3_dc.test  Tests of the whole-ADC DC post-script
# ============================================================================

package require tcltest 2.5

# tests/all.tcl sources every suite in one interpreter, and not at global
# level, so this suite keeps its names in a namespace of its own.
namespace eval ::flash3_dc_test {
    namespace import ::tcltest::*
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root benches flash3_dc.tcl]
    variable cases  [file join $root tests cases flash3_dc]
}
source $::flash3_dc_test::script

namespace eval ::flash3_dc_test {

# ---------------------------------------------------------------- helpers

# Runs the script as signoff would; returns a dict of code, out and err.
# A SIGNOFF_DIR of "" is removed from the environment for the run.
proc run_script {signoff_dir input args} {
    variable script
    close [file tempfile out flash3_dc.out]
    close [file tempfile err flash3_dc.err]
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

# Figures of a passing run on one case log as a dict, or the failure as text
proc figures_of {name} {
    set run [run_script "" "" --log [case_file $name]]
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

# Largest gap, over every threshold and both directions, between the
# overdrive and its parts: 0.5 LSB less half the hysteresis, less or plus
# the threshold's mean offset from k, k g + (1 + g)(offset + INL(k))
proc parts_error {figures} {
    set gain   [expr {[dict get $figures gain_error_pct] / 100.0}]
    set offset [dict get $figures offset_lsb]
    set error 0.0
    for {set k 1} {[dict exists $figures threshold_k${k}_lsb]} {incr k} {
        set half  [dict get $figures hysteresis_half_k${k}_lsb]
        set shift [expr {$k * $gain + (1.0 + $gain) * ($offset + [dict get $figures inl_k${k}_lsb])}]
        set up    [expr {0.5 - $half - $shift}]
        set down  [expr {0.5 - $half + $shift}]
        set error [expr {max($error, abs([dict get $figures overdrive_up_k${k}_lsb] - $up),
                                     abs([dict get $figures overdrive_down_k${k}_lsb] - $down))}]
    }
    return $error
}

# A failing run: exit 1, nothing on stdout, a message that names the fault
proc fails_with {pattern name} {
    set run [run_script "" "" --log [case_file $name]]
    set code [dict get $run code]
    set out  [dict get $run out]
    set err  [dict get $run err]
    if {$code != 1 || $out ne "" || ![string match "flash3_dc: *" $err] || ![string match $pattern $err]} {
        return "code $code, out '$out', err '[string trim $err]'"
    }
    return ok
}

# ---------------------------------------------------------------- figures

# Means 1.00 2.01 3.02 4.08 5.04 6.05 7.06 IREF: step 1.01, so gain +1 %,
# offset 1.00 / 1.01 - 1, INL (4.08 - 4.03) / 1.01 at k = 4. Gaps 0.10 and
# 0.12. Down thresholds at 1.1 V lower by 0.01, at k = 7 by 0.03. Largest
# current 0.53 uA and pin 0.41 V at 1.2 V; the 1.1 V sweeps are left out.
test flash3_dc-1.1 {hand-worked figures of the nominal log} -body {
    set figures [figures_of nominal.txt]
    list [dict keys $figures] [near_all $figures {
        inl_max_lsb        0.0495049505  idd_max_ua          0.53
        gain_error_max_pct 1.0           gain_error_pct      1.0
        hysteresis_max_lsb 0.12          hysteresis_min_lsb  0.10
        offset_max_lsb     0.0099009901  offset_lsb         -0.0099009901
        pin_headroom_min_v 0.79          shift_max_lsb_per_v 0.3
        threshold_k1_lsb   1.00          threshold_k4_lsb    4.08
        threshold_k7_lsb   7.06          dc_points           954
        inl_k1_lsb         0.0           inl_k4_lsb          0.0495049505
        inl_k7_lsb         0.0
    }]
} -result {{inl_max_lsb idd_max_ua gain_error_max_pct gain_error_pct hysteresis_max_lsb hysteresis_min_lsb offset_max_lsb offset_lsb pin_headroom_min_v shift_max_lsb_per_v overdrive_up_min_lsb overdrive_down_min_lsb threshold_k1_lsb threshold_k2_lsb threshold_k3_lsb threshold_k4_lsb threshold_k5_lsb threshold_k6_lsb threshold_k7_lsb inl_k1_lsb inl_k2_lsb inl_k3_lsb inl_k4_lsb inl_k5_lsb inl_k6_lsb inl_k7_lsb overdrive_up_k1_lsb overdrive_up_k2_lsb overdrive_up_k3_lsb overdrive_up_k4_lsb overdrive_up_k5_lsb overdrive_up_k6_lsb overdrive_up_k7_lsb overdrive_down_k1_lsb overdrive_down_k2_lsb overdrive_down_k3_lsb overdrive_down_k4_lsb overdrive_down_k5_lsb overdrive_down_k6_lsb overdrive_down_k7_lsb hysteresis_half_k1_lsb hysteresis_half_k2_lsb hysteresis_half_k3_lsb hysteresis_half_k4_lsb hysteresis_half_k5_lsb hysteresis_half_k6_lsb hysteresis_half_k7_lsb dc_points} {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}}

# The run folder is made at test time, because the repository ignores *.log
test flash3_dc-1.2 {log read from SIGNOFF_DIR by default} -setup {
    close [file tempfile folder flash3_dc_run]
    file delete $folder
    file mkdir $folder
    file copy [case_file nominal.txt] [file join $folder run.log]
} -body {
    set run [run_script $folder ""]
    list [dict get $run code] [lindex [split [dict get $run out] \n] 0]
} -cleanup {
    file delete -force $folder
} -result {0 {inl_max_lsb = 0.0495049505}}

test flash3_dc-1.3 {log read from standard input} -body {
    set run [run_script "" [viewFile [case_file nominal.txt]] --log -]
    list [dict get $run code] [regexp -line {^idd_max_ua = 0\.53$} [dict get $run out]]
} -result {0 1}

# Up overdrive (k + 0.5) - up, down overdrive down - (k - 0.5), from the
# up and down thresholds of the nominal log
test flash3_dc-1.4 {hand-worked overdrives and hysteresis halves of the nominal log} -body {
    near_all [figures_of nominal.txt] {
        overdrive_up_min_lsb   0.36  overdrive_down_min_lsb 0.45
        overdrive_up_k1_lsb    0.45  overdrive_down_k1_lsb  0.45
        overdrive_up_k2_lsb    0.43  overdrive_down_k2_lsb  0.45
        overdrive_up_k3_lsb    0.43  overdrive_down_k3_lsb  0.47
        overdrive_up_k4_lsb    0.36  overdrive_down_k4_lsb  0.52
        overdrive_up_k5_lsb    0.41  overdrive_down_k5_lsb  0.49
        overdrive_up_k6_lsb    0.39  overdrive_down_k6_lsb  0.49
        overdrive_up_k7_lsb    0.39  overdrive_down_k7_lsb  0.51
        hysteresis_half_k1_lsb 0.05  hysteresis_half_k2_lsb 0.06
        hysteresis_half_k4_lsb 0.06  hysteresis_half_k7_lsb 0.05
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test flash3_dc-1.5 {overdrives equal their printed parts} -body {
    lmap name {nominal.txt overdrive_negative.txt gain_positive.txt offset_negative.txt} {
        expr {[parts_error [figures_of $name]] < 1e-9}
    }
} -result {1 1 1 1}

# ---------------------------------------------------------------- computations
# Each case lies just past the limit of its row; the script prints the
# figure and leaves the verdict to signoff.

test flash3_dc-2.1 {INL 0.2501 LSB above the endpoint line at k = 4} -body {
    near_all [figures_of inl_positive.txt] {inl_max_lsb 0.2501  threshold_k4_lsb 4.282601}
} -result {1 1}

test flash3_dc-2.2 {INL 0.2501 LSB below the line at k = 3 wins over 0.0495 above it at k = 4} -body {
    near_all [figures_of inl_negative.txt] {inl_max_lsb 0.2501  threshold_k3_lsb 2.767399}
} -result {1 1}

test flash3_dc-2.3 {gain error of +5.01 %} -body {
    near_all [figures_of gain_positive.txt] {gain_error_max_pct 5.01  gain_error_pct 5.01}
} -result {1 1}

test flash3_dc-2.4 {gain error of -5.01 %, printed as its magnitude and with its sign} -body {
    near_all [figures_of gain_negative.txt] {gain_error_max_pct 5.01  gain_error_pct -5.01}
} -result {1 1}

test flash3_dc-2.5 {offset of +0.2501 LSB} -body {
    near_all [figures_of offset_positive.txt] {offset_max_lsb 0.2501  offset_lsb 0.2501  gain_error_pct 0.0}
} -result {1 1 1}

test flash3_dc-2.6 {offset of -0.2501 LSB, printed as its magnitude and with its sign} -body {
    near_all [figures_of offset_negative.txt] {offset_max_lsb 0.2501  offset_lsb -0.2501}
} -result {1 1}

test flash3_dc-2.7 {gaps rising with k: narrowest 0.0499 at k = 1, widest 0.2001 at k = 7} -body {
    near_all [figures_of hysteresis_rising.txt] {hysteresis_min_lsb 0.0499  hysteresis_max_lsb 0.2001}
} -result {1 1}

test flash3_dc-2.8 {gaps falling with k: widest 0.2001 at k = 1, narrowest 0.0499 at k = 7} -body {
    near_all [figures_of hysteresis_falling.txt] {hysteresis_min_lsb 0.0499  hysteresis_max_lsb 0.2001}
} -result {1 1}

test flash3_dc-2.9 {largest supply current 1.5001 uA in the first sweep} -body {
    near_all [figures_of idd_first.txt] {idd_max_ua 1.5001}
} -result 1

test flash3_dc-2.10 {largest supply current 1.5001 uA in the last sweep, 2 uA at the second supply left out} -body {
    near_all [figures_of idd_last.txt] {idd_max_ua 1.5001}
} -result 1

# Design review DR1: a current peak next to a threshold that no coarse point
# reaches is seen only by a refinement sweep near that threshold.
test flash3_dc-2.11 {current peak of 0.9 uA seen only by a refinement sweep} -body {
    near_all [figures_of idd_refinement.txt] {idd_max_ua 0.9}
} -result 1

test flash3_dc-2.12 {pin at 0.9001 V leaves 0.2999 V of headroom} -body {
    near_all [figures_of pin_headroom.txt] {pin_headroom_min_v 0.2999}
} -result 1

test flash3_dc-2.13 {largest shift per volt at k = 1 (0.301) over k = 7 (0.3)} -body {
    near_all [figures_of shift_first.txt] {shift_max_lsb_per_v 0.301}
} -result 1

test flash3_dc-2.14 {down 0.0019 IREF above up, within the resolution, reads as a small negative gap} -body {
    near_all [figures_of down_just_above.txt] {hysteresis_min_lsb -0.0019  hysteresis_max_lsb 0.12}
} -result {1 1}

test flash3_dc-2.15 {least up overdrive 0.30 at k = 1 over 0.31 at k = 7, least down 0.30 at k = 7 over 0.31 at k = 1} -body {
    near_all [figures_of overdrive_up_first.txt] {
        overdrive_up_min_lsb 0.30  overdrive_up_k1_lsb   0.30  overdrive_up_k7_lsb   0.31
        overdrive_down_min_lsb 0.30  overdrive_down_k1_lsb 0.31  overdrive_down_k7_lsb 0.30
    }
} -result {1 1 1 1 1 1}

test flash3_dc-2.16 {least up overdrive 0.30 at k = 7 over 0.31 at k = 1, least down 0.30 at k = 1 over 0.31 at k = 7} -body {
    near_all [figures_of overdrive_down_first.txt] {
        overdrive_up_min_lsb 0.30  overdrive_up_k1_lsb   0.31  overdrive_up_k7_lsb   0.30
        overdrive_down_min_lsb 0.30  overdrive_down_k1_lsb 0.30  overdrive_down_k7_lsb 0.31
    }
} -result {1 1 1 1 1 1}

# T4 up at 4.53 IREF lies above its code centre 4.5, T2 down at 1.46 IREF
# below its code centre 1.5
test flash3_dc-2.17 {overdrives past the code centre are printed negative} -body {
    near_all [figures_of overdrive_negative.txt] {
        overdrive_up_min_lsb   -0.03  overdrive_up_k4_lsb   -0.03  overdrive_down_k4_lsb 0.93
        overdrive_down_min_lsb -0.04  overdrive_down_k2_lsb -0.04  overdrive_up_k2_lsb   0.94
    }
} -result {1 1 1 1 1 1}

# Three comparators swept from 0 to 4 IREF: means 1.00 2.01 3.01, step
# 1.005, gain +0.5 %
test flash3_dc-2.18 {comparator count and swept range taken from the log} -body {
    set figures [figures_of three_comparators.txt]
    list [lsearch -all -inline [dict keys $figures] overdrive_up_k*] [near_all $figures {
        gain_error_pct       0.5   offset_lsb           -0.0049751244
        overdrive_up_min_lsb 0.43  overdrive_down_min_lsb 0.45
        overdrive_up_k3_lsb  0.44  overdrive_down_k3_lsb  0.46
    }]
} -result {{overdrive_up_k1_lsb overdrive_up_k2_lsb overdrive_up_k3_lsb} {1 1 1 1 1 1}}

# ---------------------------------------------------------------- bad logs

test flash3_dc-3.1 {comparator that never trips} -body {
    fails_with "*T4 up threshold at 1.2 V: no crossing: T4 does not rise above VDD/2*" no_crossing.txt
} -result ok

test flash3_dc-3.2 {search broken off} -body {
    fails_with "*T6 down threshold at 1.2 V: not found: T6 did not fall inside its window*" not_found.txt
} -result ok

test flash3_dc-3.3 {missing threshold at the run's supply} -body {
    fails_with "*T5 down threshold at 1.2 V is missing*" missing_threshold.txt
} -result ok

test flash3_dc-3.4 {missing down threshold at the second supply} -body {
    fails_with "*T7 down threshold at 1.1 V is missing*" missing_second.txt
} -result ok

test flash3_dc-3.5 {garbled number} -body {
    fails_with "*T4 up threshold is not a number: '4.14x'*" garbled_number.txt
} -result ok

test flash3_dc-3.6 {sweep line short of a field} -body {
    fails_with "*cannot read line 18*dc_sweep*" garbled_line.txt
} -result ok

test flash3_dc-3.7 {down 0.0021 IREF above up is a swapped sense} -body {
    fails_with "*T2: down threshold 2.0721*above up threshold 2.07*swapped*" swapped.txt
} -result ok

test flash3_dc-3.8 {threshold printed twice} -body {
    fails_with "*T3 up threshold at 1.2 V is printed twice*" duplicated.txt
} -result ok

test flash3_dc-3.9 {threshold 8.001 IREF, outside the sweep} -body {
    fails_with "*T7 up threshold at 1.2 V is 8.001 IREF, outside the swept range 0 to 8 IREF*" above_range.txt
} -result ok

test flash3_dc-3.10 {no setup line} -body {
    fails_with "*no dc_setup line*" no_setup.txt
} -result ok

test flash3_dc-3.11 {reference current of zero} -body {
    fails_with "*iref is 0.0 A*zero or flows the wrong way*" iref_zero.txt
} -result ok

test flash3_dc-3.12 {second supply equal to the first} -body {
    fails_with "*second supply equals the first*" same_supply.txt
} -result ok

test flash3_dc-3.13 {sweeps that stop short of 8 IREF} -body {
    fails_with "*sweeps at 1.2 V cover*to 7.75 IREF, not 0 to 8 IREF*" short_coverage.txt
} -result ok

test flash3_dc-3.14 {supply current of zero} -body {
    fails_with "*supply current of sweep path_3*zero or flows the wrong way*" idd_zero.txt
} -result ok

test flash3_dc-3.15 {threshold 7 below threshold 1} -body {
    fails_with "*threshold 7 (0.85 IREF) is not above threshold 1 (1 IREF)*" out_of_order.txt
} -result ok

test flash3_dc-3.16 {empty log} -body {
    fails_with "*no dc_setup line*" empty.txt
} -result ok

test flash3_dc-3.17 {missing log} -body {
    fails_with "*cannot read log*" no_such.txt
} -result ok

test flash3_dc-3.18 {log that is a folder} -body {
    fails_with "*cannot read log*" ""
} -result ok

test flash3_dc-3.19 {every line of T7 missing} -body {
    fails_with "*names comparators 1 to 6, not 2^b - 1 of them*" missing_comparator.txt
} -result ok

# ---------------------------------------------------------------- arguments

test flash3_dc-4.1 {no --log and no SIGNOFF_DIR} -body {
    set run [run_script "" ""]
    list [dict get $run code] [string match "*SIGNOFF_DIR*" [dict get $run err]]
} -result {1 1}

test flash3_dc-4.2 {--log without a path} -body {
    set run [run_script "" "" --log]
    list [dict get $run code] [string match "*--log needs*" [dict get $run err]]
} -result {1 1}

test flash3_dc-4.3 {unknown argument} -body {
    set run [run_script "" "" --logfile [case_file nominal.txt]]
    list [dict get $run code] [string match "*unknown argument*" [dict get $run err]]
} -result {1 1}

# ---------------------------------------------------------------- procedures

test flash3_dc-5.1 {lines of ngspice around the bench's own are passed over} -body {
    set log [::flash3_dc::parse "Note: dc_setup follows\ndc_setup 1e-8 1.2 1.1\nNo. of Data Rows : 33\n"]
    dict with log {
        list [dict keys $setup] [lmap value [dict values $setup] {format %g $value}] [llength $sweeps] [dict size $thresholds]
    }
} -result {{iref vdd second} {1e-08 1.2 1.1} 0 0}

test flash3_dc-5.2 {every refusal of the log is named} -body {
    catch {::flash3_dc::parse "dc_setup 1e-8 1.2 1.1\ndc_threshold 1 up 1.2 no crossing: a\ndc_threshold 7 down 1.1 not found: b\n"} message options
    list [dict get $options -errorcode] $message
} -result {FLASH3_DC {T1 up threshold at 1.2 V: no crossing: a; T7 down threshold at 1.1 V: not found: b}}

test flash3_dc-5.3 {comparator counts of 3, 7 and 15 are taken, 6 and 1 are not} -body {
    lmap count {3 7 15 6 1} {
        catch {::flash3_dc::comparators [dict create [list $count up 1.2] 1.0]} result
        set result
    }
} -result {3 7 15 {the log names comparators 1 to 6, not 2^b - 1 of them, so a comparator is missing} {the log names only comparators 1 to 1, too few for an endpoint line}}

test flash3_dc-5.4 {a log with no threshold is refused} -body {
    catch {::flash3_dc::comparators {}} message
    set message
} -result {the log has no threshold}

cleanupTests
}
