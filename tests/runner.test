package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::tests::runner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases runner]

    # Exit code and last line of tests/all.tcl on one case file, with the
    # case pending list given or none
    proc run {file {pending none}} {
        variable root
        variable cases
        set ::env(WHISK_PENDING) [file join $cases pending_$pending]
        try {
            set code [catch {exec tclsh [file join $root tests all.tcl] -testdir $cases -file $file} output]
        } finally {
            unset ::env(WHISK_PENDING)
        }
        return [list $code [lsearch -all -inline -regexp [split $output \n] {^tcltest: }]]
    }

    test runner-1 {a file whose tests pass passes} -body {
        run loads.test
    } -result {0 {{tcltest: 1 passed, 0 failed, 0 skipped}}}

    test runner-2 {a file that fails to load fails the run, though its tests before the error passed} -body {
        run broken.test
    } -result {1 {{tcltest: 1 passed, 0 failed, 0 skipped}}}

    # LISTED MISSES

    test runner-3 {an unlisted failing test fails the run} -body {
        run listed.test
    } -result {1 {{tcltest: listed-fails failed} {tcltest: 1 passed, 1 failed, 0 skipped}}}

    test runner-4 {a failing test listed in the pending list is a listed miss, and the run passes} -body {
        run listed.test fails
    } -result {0 {{tcltest: listed miss listed-fails} {tcltest: 1 passed, 1 failed, 0 skipped}}}

    test runner-5 {a listed test that passes fails the run as a stale row} -body {
        run listed.test stale
    } -result {1 {{tcltest: listed miss listed-fails}\
        {tcltest: listed-passes passed, and signoff/pending lists it as a miss (stale row)}\
        {tcltest: 1 passed, 1 failed, 0 skipped}}}

    test runner-6 {a listed test whose file did not run is neither a miss nor stale} -body {
        run loads.test stale
    } -result {0 {{tcltest: 1 passed, 0 failed, 0 skipped}}}

    test runner-7 {a pending row of a listed test without its reason fails the run} -body {
        lindex [run listed.test garbled] 0
    } -result 1

    cleanupTests
}
namespace delete ::tests::runner
