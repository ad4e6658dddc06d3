# ============================================================================
# signoff_slice_mc.test  Slice 7 Monte Carlo sigma against the prediction
# ============================================================================

package require tcltest 2.5
package require csv

# Runs after `signoff run signoff/flash3.toml`, whose row slice_sigma is the
# sigma of the slice 7 threshold over 40 fixed-seed mismatch samples. With
# 40 samples the sigma itself scatters by about 11 % (one standard error),
# so the tolerance of 30 % is about 2.7 standard errors.
namespace eval ::signoff_slice_mc_test {
    namespace import ::tcltest::*
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable cases     [file join $root tests cases signoff_slice_mc]
    variable values    [file join $root build signoff flash3 spec values.csv]
    variable units     [file join $root build sizing units.tcl]
    variable tolerance 0.30
}

namespace eval ::signoff_slice_mc_test {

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

proc predicted {path} {
    set child [interp create -safe]
    set status [catch {$child eval [read_text $path]} message]
    if {!$status} {
        set status [catch {$child eval {set sizing(slice7,sigma_lsb)}} message]
    }
    interp delete $child
    if {$status || ![string is double -strict $message]} {
        error "$path gives no sizing(slice7,sigma_lsb): $message"
    }
    return $message
}

proc measured {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        set fields [csv::split $line]
        if {[lindex $fields 0] ne "slice_sigma"} {
            continue
        }
        set value [lindex $fields 2]
        if {![string is double -strict $value]} {
            error "$path: slice_sigma has no number in '$line'"
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        error "$path: expected one slice_sigma value, found [llength $found]"
    }
    return [lindex $found 0]
}

# Empty when the measured sigma lies within the tolerance of the prediction
proc compare {values units tolerance} {
    set measured [measured $values]
    set predicted [predicted $units]
    set deviation [expr {$measured / $predicted - 1.0}]
    puts [format "slice_mc: slice 7 threshold sigma %.4f LSB measured, %.4f LSB predicted, %+.1f %%" \
        $measured $predicted [expr {100 * $deviation}]]
    if {abs($deviation) > $tolerance} {
        return [format "measured %.4f LSB is %+.1f %% off the prediction %.4f LSB" $measured \
            [expr {100 * $deviation}] $predicted]
    }
    return ""
}

proc case {name} {
    variable cases
    variable tolerance
    compare [file join $cases $name] [file join $cases units.tcl] $tolerance
}

test mc-inside-high {25.6 % above the prediction passes} -body {
    case inside_high.csv
} -result {}

test mc-outside-high {31.2 % above the prediction fails} -body {
    case outside_high.csv
} -result {measured 0.2820 LSB is +31.2 % off the prediction 0.2150 LSB}

test mc-inside-low {29.3 % below the prediction passes} -body {
    case inside_low.csv
} -result {}

test mc-outside-low {31.2 % below the prediction fails} -body {
    case outside_low.csv
} -result {measured 0.1480 LSB is -31.2 % off the prediction 0.2150 LSB}

foreach {name file pattern} {
    missing-row    missing_row.csv  {*expected one slice_sigma value, found 0}
    duplicated     duplicated.csv   {*expected one slice_sigma value, found 2}
    garbled        garbled.csv      {*slice_sigma has no number*}
    empty-value    empty_value.csv  {*slice_sigma has no number*}
    missing-file   no_such.csv      {*no_such.csv not found}
} {
    test mc-$name "a values file with $name fails" -body {
        list [catch {case $file} message] [string match $pattern $message]
    } -result {1 1}
}

test mc-units-without {a units file without the slice prediction fails} -body {
    list [catch {compare [file join $cases inside_high.csv] [file join $cases units_without.tcl] 0.3} message] \
        [string match {*gives no sizing(slice7,sigma_lsb)*} $message]
} -result {1 1}

# ---------------------------------------------------------------- the run

test mc-slice7 {slice 7 Monte Carlo sigma of the sign-off run within 30 % of the prediction} -body {
    compare $values $units $tolerance
} -result {}

}

namespace eval ::signoff_slice_mc_test {
    cleanupTests
}
