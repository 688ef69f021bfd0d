package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# runAllTests returns normally on failures; its last cleanup holds the totals
array set totals {Passed 0 Failed 0 Skipped 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Passed Failed Skipped} {
        set ::totals($key) $numTests($key)
    }
}
# A test file that fails to load runs none of its tests, so it fails the run
# as a failed test does
set failed [runAllTests]
puts "tcltest: $totals(Passed) passed, $totals(Failed) failed, $totals(Skipped) skipped"
exit [expr {$failed || $totals(Failed) > 0 || $totals(Passed) == 0}]
