# ============================================================================
# all.tcl  Runs the tcltest suites and judges them
# ============================================================================
#
# tclsh tests/all.tcl             suites that need only tclsh
# magic ... tests/all.tcl magic   suites named magic_*.test, inside Magic
# tclsh tests/all.tcl signoff     suites named signoff_*.test, which read
#                                 the reports of a finished signoff run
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
set mode [expr {[lindex $argv end] in {magic signoff} ? [lindex $argv end] : "tclsh"}]
source [file join $here tally.tcl]

# Magic ends a script that raises an error with exit code 0, so every error
# of the run is turned into exit code 1 here.
proc main {} {
    global here root mode
    set label $mode
    set pattern [dict get {tclsh *.test magic magic_*.test signoff signoff_*.test} $mode]
    set skip [expr {$mode eq "tclsh" ? "magic_*.test signoff_*.test" : ""}]
    set log [file join $root build tests $label.out]
    file mkdir [file dirname $log]
    file delete $log

    # Suites are sourced at global level, where they keep their own names.
    tcltest::configure -testdir $here -file $pattern -notfile $skip \
        -singleproc 1 -outfile $log -errfile $log -verbose {pass body error}
    uplevel #0 tcltest::runAllTests

    set in [open $log]
    set text [read $in]
    close $in
    puts -nonewline $text
    lassign [tally::judge $text [tally::misses [file join $root signoff pending]] $label] code line
    puts $line
    exit $code
}

if {[catch main message]} {
    puts "tests: $message"
    exit 1
}
