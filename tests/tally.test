# ============================================================================
# tally.test  Verdict of a tcltest run
# ============================================================================

package require tcltest

namespace eval ::tally_test {
    namespace import ::tcltest::*
    variable here [file dirname [file normalize [info script]]]
    source [file join $here tally.tcl]
    variable pending [file join $here cases tally pending.txt]

    proc output {total passed skipped failed args} {
        set lines {}
        foreach line $args {
            lappend lines $line
        }
        lappend lines "all.tcl:\tTotal\t$total\tPassed\t$passed\tSkipped\t$skipped\tFailed\t$failed"
        join $lines \n
    }

    proc code {text} {
        variable pending
        lindex [tally::judge $text [tally::misses $pending] tclsh] 0
    }

    # ------------------------------------------------------------ listed misses

    test tally-1.1 {misses are read by name, the wildcard is not a name} -body {
        tally::misses $pending
    } -result known-1

    test tally-1.2 {a missing pending list fails} -body {
        tally::misses [file join $here cases tally nothing.txt]
    } -returnCodes error -match glob -result {*cannot be read}

    # ------------------------------------------------------------ verdicts

    test tally-2.1 {all passed} -body {
        code [output 2 2 0 0 {++++ a-1 PASSED} {++++ a-2 PASSED}]
    } -result 0

    test tally-2.2 {an unlisted failure fails} -body {
        code [output 2 1 0 1 {++++ a-1 PASSED} {==== a-2 FAILED}]
    } -result 1

    test tally-2.3 {a listed failure is a miss and passes} -body {
        set text [output 2 1 0 1 {++++ a-1 PASSED} {==== known-1 FAILED}]
        lassign [tally::judge $text [tally::misses $pending] tclsh] code line
        list $code [string match {*1 listed misses: known-1} $line]
    } -result {0 1}

    test tally-2.4 {a listed miss that passed fails} -body {
        code [output 1 1 0 0 {++++ known-1 PASSED}]
    } -result 1

    test tally-2.5 {an unlisted failure after a listed one still fails} -body {
        code [output 2 0 0 2 {==== known-1 FAILED} {==== a-9 FAILED}]
    } -result 1

    test tally-2.6 {an unlisted failure before a listed one still fails} -body {
        code [output 2 0 0 2 {==== a-9 FAILED} {==== known-1 FAILED}]
    } -result 1

    test tally-2.7 {no test ran} -body {
        code [output 0 0 0 0]
    } -result 1

    test tally-2.8 {one skipped case fails} -body {
        code [output 2 1 1 0 {++++ a-1 PASSED}]
    } -result 1

    test tally-2.9 {a test file that cannot be sourced fails} -body {
        code [output 1 1 0 0 {Test file error: can't find package sikmir} {++++ a-1 PASSED}]
    } -result 1

    test tally-2.10 {output without a total fails} -body {
        code "++++ a-1 PASSED\nall.tcl: Total three"
    } -result 1

    test tally-2.11 {empty output fails} -body {
        code ""
    } -result 1

    cleanupTests
}
