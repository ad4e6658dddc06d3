#!/usr/bin/env tclsh
# ============================================================================
# mirror_ratio.tcl  Ratio error of the 1:k mirror testbench
# ============================================================================

namespace eval ::mirror_ratio {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::mirror_ratio::fail {message} {
    return -code error -errorcode {MIRROR_RATIO} $message
}

# ---------------------------------------------------------------- arguments

# One mirror is PREFIX:DIODE,OUT1,OUT2,... in units, such as pmir:1,1,2,3
proc ::mirror_ratio::parse_mirror {word} {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*):([^:]+)$} $word -> prefix list]} {
        fail "bad mirror '$word': expected PREFIX:DIODE,OUT1,... such as nmir:1,4"
    }
    set units [split $list ,]
    if {[llength $units] < 2} {
        fail "bad mirror '$word': needs the diode units and at least one output"
    }
    foreach count $units {
        if {![regexp {^[1-9][0-9]*$} $count]} {
            fail "bad mirror '$word': '$count' is not a positive whole number of units"
        }
    }
    return [dict create prefix [string tolower $prefix] units $units]
}

proc ::mirror_ratio::parse_arguments {arguments} {
    set log ""
    set mirrors {}
    set prefixes {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {$word eq "--log"} {
            incr index
            if {$index >= [llength $arguments] || [lindex $arguments $index] eq ""} {
                fail "--log needs a path (or - for standard input)"
            }
            set log [lindex $arguments $index]
            continue
        }
        if {[string match -* $word]} {
            fail "unknown option '$word'"
        }
        set mirror [parse_mirror $word]
        set prefix [dict get $mirror prefix]
        if {$prefix in $prefixes} {
            fail "mirror '$prefix' is given twice"
        }
        lappend prefixes $prefix
        lappend mirrors $mirror
    }
    if {![llength $mirrors]} {
        fail "no mirror given: usage mirror_ratio.tcl ?--log PATH? PREFIX:DIODE,OUT1,... ..."
    }
    if {$log eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            fail "no --log given and SIGNOFF_DIR is not set"
        }
        set log [file join $::env(SIGNOFF_DIR) run.log]
    }
    return [dict create log $log mirrors $mirrors]
}

# ---------------------------------------------------------------- log

proc ::mirror_ratio::read_log {path} {
    if {$path eq "-"} {
        return [read stdin]
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read log '$path': $channel"
    }
    try {
        return [read $channel]
    } on error {message} {
        fail "cannot read log '$path': $message"
    } finally {
        close $channel
    }
}

# Every 'name = value' line, as a dict of lower-case name to its list of values
proc ::mirror_ratio::printed {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

# One current by name: printed exactly once, a plain number, above zero
proc ::mirror_ratio::current {found name} {
    variable number
    if {![dict exists $found $name]} {
        fail "current '$name' is missing from the log"
    }
    set values [dict get $found $name]
    if {[llength $values] != 1} {
        fail "current '$name' is printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp $number $value]} {
        fail "current '$name' is not a number: '$value'"
    }
    set real [expr {double($value)}]
    if {!($real < Inf)} {
        fail "current '$name' is out of range: '$value'"
    }
    if {$real <= 0} {
        fail "current '$name' is $value A, so it is zero or flows the wrong way"
    }
    return $real
}

# ---------------------------------------------------------------- figures

# Relative error of each output of one mirror, in output order
proc ::mirror_ratio::output_errors {found mirror} {
    set prefix [dict get $mirror prefix]
    set units [dict get $mirror units]
    set outputs [expr {[llength $units] - 1}]

    foreach name [dict keys $found] {
        if {[regexp "^${prefix}_iout(\[0-9\]+)\$" $name -> index]
                && ("$index" ne [string trimleft $index 0] || $index < 1 || $index > $outputs)} {
            fail "current '$name' has no output in the ratio list of '$prefix'"
        }
    }

    set unit [expr {[current $found ${prefix}_iin] / [lindex $units 0]}]
    set errors {}
    for {set index 1} {$index <= $outputs} {incr index} {
        set output [current $found ${prefix}_iout$index]
        lappend errors [expr {$output / ([lindex $units $index] * $unit) - 1.0}]
    }
    return $errors
}

proc ::mirror_ratio::worst {errors} {
    set worst 0.0
    foreach error $errors {
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    return $worst
}

# Figure name and value pairs: one per mirror, then the worst of all, in percent
proc ::mirror_ratio::figures {text mirrors} {
    set found [printed $text]
    set figures {}
    set overall 0.0
    foreach mirror $mirrors {
        set percent [expr {100.0 * [worst [output_errors $found $mirror]]}]
        lappend figures [dict get $mirror prefix]_ratio_error_max_pct $percent
        if {$percent > $overall} {
            set overall $percent
        }
    }
    lappend figures ratio_error_max_pct $overall
    return $figures
}

proc ::mirror_ratio::main {arguments} {
    try {
        set settings [parse_arguments $arguments]
        set figures [figures [read_log [dict get $settings log]] [dict get $settings mirrors]]
    } on error {message} {
        puts stderr "mirror_ratio: $message"
        return 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.9g" $name $value]
    }
    return 0
}

# ---------------------------------------------------------------- script

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::mirror_ratio::main $::argv]
}
