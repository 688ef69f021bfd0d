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

# LISTED MISSES
# A test listed in signoff/pending as tests:NAME is a known miss. Its
# failure is printed and does not fail the run, and a listed test whose
# file ran and which passed fails the run as a stale row. The pending list
# can be given in WHISK_PENDING.
namespace eval ::tests::listed {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable output ""
}

# Keeps a copy of everything written to stdout, where tcltest reports
proc ::tests::listed::record {command channel args} {
    variable output
    switch -- $command {
        initialize {return {initialize finalize write}}
        write {
            append output [lindex $args 0]
            return [lindex $args 0]
        }
        finalize {}
    }
}

proc ::tests::listed::rows {} {
    variable root
    set path [file join $root signoff pending]
    if {[info exists ::env(WHISK_PENDING)]} {
        set path $::env(WHISK_PENDING)
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^tests:(\S+)\s+\S} $line -> name]} {
            lappend names $name
        } elseif {[string match tests:* $line]} {
            error "$path: \"$line\" is not a row of a listed test (tests:NAME  reason)"
        }
    }
    return $names
}

# The test file that defines a test, read from the files of the run
proc ::tests::listed::home {name} {
    set found {}
    foreach path [glob -nocomplain -directory [configure -testdir] *.test] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[regexp "(?n)^\\s*test\\s+[regsub -all {\W} $name {\\&}]\\s" $text]} {
            lappend found [file tail $path]
        }
    }
    if {[llength $found] != 1} {
        error "listed test $name is defined in [llength $found] test files, not one"
    }
    return [lindex $found 0]
}

# Offences of the run against the listed tests
proc ::tests::listed::judge {count} {
    variable output
    set failed [lmap {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {set name}]
    set offences {}
    if {[llength $failed] != $count} {
        lappend offences "$count tests failed, and the output names [llength $failed]"
    }
    set failed [lsort -unique $failed]
    set sourced [regexp -all -inline -line {^(\S+\.test)$} $output]
    set listed [rows]
    foreach name $failed {
        if {$name in $listed} {
            puts "tcltest: listed miss $name"
        } else {
            lappend offences "$name failed"
        }
    }
    foreach name $listed {
        if {$name ni $failed && [home $name] in $sourced} {
            lappend offences "$name passed, and signoff/pending lists it as a miss (stale row)"
        }
    }
    return $offences
}

chan push stdout ::tests::listed::record

# A test file that fails to load runs none of its tests, so it fails the run
# as a failed test does. runAllTests gives one answer for both, so the load
# errors are read from its report.
runAllTests
flush stdout
chan pop stdout
set failed [regexp -line {^Test file error: } $::tests::listed::output]
set offences [::tests::listed::judge $totals(Failed)]
foreach line $offences {
    puts "tcltest: $line"
}
puts "tcltest: $totals(Passed) passed, $totals(Failed) failed, $totals(Skipped) skipped"
exit [expr {$failed || [llength $offences] > 0 || $totals(Passed) == 0}]
