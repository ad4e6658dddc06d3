# ============================================================================
# signoff_inl_mc.test  INL Monte Carlo of flash3 against the prediction
# ============================================================================

package require tcltest 2.5
package require csv

# Runs after `signoff run signoff/flash3.toml`, whose rows inl_k2_mc to
# inl_k6_mc hold the signed INL of thresholds 2 to 6 in each of the 40
# fixed-seed mismatch samples of inl_mc. With 40 samples a sigma scatters by
# about 11 % (one standard error), so the tolerance of 30 % is about 2.7
# standard errors.
namespace eval ::signoff_inl_mc_test {
    namespace import ::tcltest::*
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable cases     [file join $root tests cases signoff_inl_mc]
    variable values    [file join $root build signoff flash3 spec values.csv]
    variable units     [file join $root build sizing units.tcl]
    variable tolerance 0.30
    variable samples   40
    variable inner     {2 3 4 5 6}
}

namespace eval ::signoff_inl_mc_test {

# ---------------------------------------------------------------- comparison

proc read_text {path} {
    if {![file exists $path]} {
        error "$path not found"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Predicted sigma of each inner threshold, k -> LSB
proc predicted {path} {
    variable inner
    set child [interp create -safe]
    set status [catch {$child eval [read_text $path]} message]
    set found [dict create]
    foreach k $inner {
        if {!$status} {
            set status [catch {$child eval [list set sizing(inl$k,sigma_lsb)]} message]
        }
        if {$status || ![string is double -strict $message]} {
            interp delete $child
            error "$path gives no sizing(inl$k,sigma_lsb): $message"
        }
        dict set found $k $message
    }
    interp delete $child
    return $found
}

# Sample sigma of each inner threshold's INL, k -> LSB
proc measured {path} {
    variable inner
    variable samples
    set values [dict create]
    foreach line [split [read_text $path] \n] {
        set fields [csv::split $line]
        if {![regexp {^inl_k([0-9])_mc$} [lindex $fields 0] -> k]} {
            continue
        }
        set value [lindex $fields 2]
        if {![string is double -strict $value]} {
            error "$path: inl_k${k}_mc has no number in '$line'"
        }
        dict lappend values $k $value
    }
    set found [dict create]
    foreach k $inner {
        set list [expr {[dict exists $values $k] ? [dict get $values $k] : {}}]
        if {[llength $list] != $samples} {
            error "$path: expected $samples inl_k${k}_mc values, found [llength $list]"
        }
        set mean [expr {[tcl::mathop::+ {*}$list] / double($samples)}]
        set squares 0.0
        foreach value $list {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        dict set found $k [expr {sqrt($squares / ($samples - 1))}]
    }
    return $found
}

# Empty when every inner threshold lies within the tolerance of its
# prediction, otherwise the one furthest from it
proc compare {values units tolerance} {
    set measured [measured $values]
    set predicted [predicted $units]
    set worst ""
    dict for {k sigma} $measured {
        set expected [dict get $predicted $k]
        set deviation [expr {$sigma / $expected - 1.0}]
        puts [format "inl_mc: threshold %d INL sigma %.4f LSB measured, %.4f LSB predicted, %+.1f %%" \
            $k $sigma $expected [expr {100 * $deviation}]]
        if {$worst eq "" || abs($deviation) > abs([lindex $worst 1])} {
            set worst [list $k $deviation $sigma $expected]
        }
    }
    lassign $worst k deviation sigma expected
    if {abs($deviation) > $tolerance} {
        return [format "threshold %d: measured %.4f LSB is %+.1f %% off the prediction %.4f LSB" \
            $k $sigma [expr {100 * $deviation}] $expected]
    }
    return ""
}

proc case {name} {
    variable cases
    variable tolerance
    compare [file join $cases $name] [file join $cases units.tcl] $tolerance
}

test inl-inside {every threshold within 30 % of its prediction passes} -body {
    case inside.csv
} -result {}

test inl-outside-high {threshold 2 at 30.5 % above its prediction fails} -body {
    case outside_high_k2.csv
} -result {threshold 2: measured 0.1305 LSB is +30.5 % off the prediction 0.1000 LSB}

test inl-outside-low {threshold 6 at 30.5 % below its prediction fails} -body {
    case outside_low_k6.csv
} -result {threshold 6: measured 0.0695 LSB is -30.5 % off the prediction 0.1000 LSB}

test inl-worst-first {of two thresholds off, the one furthest off is named when it comes first} -body {
    case worst_first.csv
} -result {threshold 2: measured 0.1400 LSB is +40.0 % off the prediction 0.1000 LSB}

test inl-worst-last {and when it comes last} -body {
    case worst_last.csv
} -result {threshold 6: measured 0.1400 LSB is +40.0 % off the prediction 0.1000 LSB}

foreach {name file pattern} {
    missing-row    missing_row.csv  {*expected 40 inl_k4_mc values, found 0}
    short          short.csv        {*expected 40 inl_k3_mc values, found 39}
    garbled        garbled.csv      {*inl_k5_mc has no number*}
    missing-file   no_such.csv      {*no_such.csv not found}
} {
    test inl-$name "a values file with $name fails" -body {
        list [catch {case $file} message] [string match $pattern $message]
    } -result {1 1}
}

test inl-units-without {a units file without a threshold's prediction fails} -body {
    list [catch {compare [file join $cases inside.csv] [file join $cases units_without.tcl] 0.3} message] \
        [string match {*gives no sizing(inl4,sigma_lsb)*} $message]
} -result {1 1}

# ---------------------------------------------------------------- the run

test inl-mc {INL sigma of every inner threshold of the sign-off run within 30 % of the prediction} -body {
    compare $values $units $tolerance
} -result {}

}

namespace eval ::signoff_inl_mc_test {
    cleanupTests
}
