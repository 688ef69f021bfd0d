package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# runAllTests returns normally on failures, so note them as files end
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    if {$numTests(Failed) > 0} {
        set ::failed 1
    }
}
runAllTests
exit $failed
