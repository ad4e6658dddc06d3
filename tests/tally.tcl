# ============================================================================
# tally.tcl  Verdict of a tcltest run against the listed misses
# ============================================================================

namespace eval tally {}

# Names listed in the pending file as brief:miss:NAME
proc tally::misses {path} {
    if {![file readable $path]} {
        error "pending list $path cannot be read"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^brief:miss:([^\s*]+)\s} "$line " -> name]} {
            lappend found $name
        }
    }
    return $found
}

# Judge tcltest output. Returns {code line counts}: code 0 passes, 1 fails.
proc tally::judge {text listed label} {
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
        return [list 1 "tests: $label output has no tcltest total" {0 0}]
    }
    set counts [list $passed $failed]
    if {$total == 0} {
        return [list 1 "tests: $label ran no test case" $counts]
    }
    if {[regexp {Test file error:|error sourcing} $text]} {
        return [list 1 "tests: $label could not source a test file" $counts]
    }

    # failures, listed or not, and listed misses that passed
    set missed {}
    set unlisted {}
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED} $text] {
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
    set summary "tests: $label $passed passed, $failed failed, $skipped skipped, [llength $missed] listed misses: $missed"
    if {[llength $unlisted]} {
        return [list 1 "$summary\ntests: failed and not listed in signoff/pending: $unlisted" $counts]
    }
    if {[llength $stale]} {
        return [list 1 "$summary\ntests: listed in signoff/pending as misses but passed: $stale" $counts]
    }
    if {$skipped} {
        return [list 1 "$summary\ntests: $skipped cases were skipped, and a skip is never a pass" $counts]
    }
    return [list 0 $summary $counts]
}
