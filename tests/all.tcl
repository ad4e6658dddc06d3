# ============================================================================
# all.tcl  Runs the tcltest suites and lists their misses
# ============================================================================
#
# tclsh tests/all.tcl           suites that need only tclsh
# magic ... tests/all.tcl magic suites named magic_*.test, inside Magic
#
# A failing case named in signoff/pending as brief:miss:NAME is a listed miss:
# it is printed but does not fail the run. A listed miss that passes fails the
# run, so the list cannot go stale.

# Magic's interpreter has no clock command, which tcltest calls, so the
# ensemble is rebuilt from the procedures that Tcl still holds.
if {[info commands ::clock] eq ""} {
    set map {}
    foreach name {seconds clicks milliseconds microseconds format scan add} {
        lappend map $name ::tcl::clock::$name
    }
    namespace ensemble create -command ::clock -map $map
}
package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set in_magic [expr {[lindex $argv end] eq "magic"}]
set pattern [expr {$in_magic ? "magic_*.test" : "*.test"}]
set skip [expr {$in_magic ? "" : "magic_*.test"}]

# ---------------------------------------------------------------- listed misses

proc misses {path} {
    set found {}
    set in [open $path]
    foreach line [split [read $in] \n] {
        if {[regexp {^brief:miss:(\S+)} $line -> name]} {
            lappend found $name
        }
    }
    close $in
    return $found
}

# Magic ends a script that raises an error with exit code 0, so every error
# of the run is turned into exit code 1 here.
proc main {} {
    global here root in_magic pattern skip
    # ---------------------------------------------------------------- run

    set log [file join $root build tests [expr {$in_magic ? "magic" : "tclsh"}].out]
    file mkdir [file dirname $log]
    file delete $log
    tcltest::configure -testdir $here -file $pattern -notfile $skip \
        -singleproc 1 -outfile $log -errfile $log -verbose {pass body error}
    uplevel #0 tcltest::runAllTests

    set in [open $log]
    set text [read $in]
    close $in
    puts -nonewline $text

    # ---------------------------------------------------------------- tally

    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
        puts "tests: no tcltest total in $log"
        exit 1
    }
    if {$total == 0} {
        puts "tests: no test case ran"
        exit 1
    }
    set failed_names [regexp -all -inline -line {^==== (\S+) FAILED} $text]
    set names {}
    foreach {-> name} $failed_names {
        lappend names $name
    }
    set listed [misses [file join $root signoff pending]]
    set unlisted {}
    set missed {}
    foreach name $names {
        if {$name in $listed} {
            lappend missed $name
        } else {
            lappend unlisted $name
        }
    }
    set stale {}
    foreach {-> name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED} $text] {
        if {$name in $listed} {
            lappend stale $name
        }
    }
    set sourcing [regexp -all {Test file error:|error sourcing} $text]
    puts "tests: [expr {$in_magic ? "magic" : "tclsh"}] $passed passed, $failed failed, $skipped skipped, [llength $missed] listed misses: $missed"
    if {$sourcing} {
        puts "tests: a test file could not be sourced"
        exit 1
    }
    if {[llength $unlisted]} {
        puts "tests: failed and not listed in signoff/pending: $unlisted"
        exit 1
    }
    if {[llength $stale]} {
        puts "tests: listed in signoff/pending as misses but passed: $stale"
        exit 1
    }
    if {$skipped} {
        puts "tests: $skipped cases were skipped, and a skip is never a pass"
        exit 1
    }
    exit 0
}

if {[catch main message]} {
    puts "tests: $message"
    exit 1
}
