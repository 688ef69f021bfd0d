package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::tests::runner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases runner]

    # Exit code and last line of tests/all.tcl on one case file
    proc run {file} {
        variable root
        variable cases
        set code [catch {exec tclsh [file join $root tests all.tcl] -testdir $cases -file $file} output]
        return [list $code [lsearch -inline -regexp [split $output \n] {^tcltest: }]]
    }

    test runner-1 {a file whose tests pass passes} -body {
        run loads.test
    } -result {0 {tcltest: 1 passed, 0 failed, 0 skipped}}

    test runner-2 {a file that fails to load fails the run, though its tests before the error passed} -body {
        run broken.test
    } -result {1 {tcltest: 1 passed, 0 failed, 0 skipped}}

    cleanupTests
}
namespace delete ::tests::runner
