#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] devices.tcl]

proc usage {message} {
    puts stderr "checkdevices: $message"
    puts stderr "usage: tclsh whisk/checkdevices.tcl ?-corners LIST? ?-limits FILE? ?-jobs N? ?-timeout S? ?-folder DIR? ?FILE.cdl ...?"
    puts stderr "Corners default to every corner of the limits file (signoff/static.limits.toml),"
    puts stderr "files to every CDL of the project."
    exit 2
}

set options {}
set paths {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -glob -- $word {
        -corners - -limits - -jobs - -timeout - -folder {
            if {$index + 1 >= [llength $argv]} {
                usage "$word needs a value"
            }
            set value [lindex $argv [incr index]]
            if {$word eq "-corners"} {
                set corners $value
            } else {
                dict set options $word $value
            }
        }
        -* {usage "unknown option $word"}
        default {lappend paths $word}
    }
}
if {![llength $paths]} {
    set paths [::whisk::devices::project]
}

if {[catch {
    if {![info exists corners]} {
        set limits $::whisk::table::limits
        if {[dict exists $options -limits]} {
            set limits [dict get $options -limits]
        }
        set corners [dict keys [::whisk::table::corners $limits]]
    }
    ::whisk::devices::check $paths $corners {*}$options
} result]} {
    puts stderr "checkdevices: $result"
    exit 1
}

set failures [::whisk::devices::failures $result]
puts "[dict size [dict get $result devices]] devices from [llength $paths] files,\
    corners $corners, [dict get $result runs] ngspice runs,\
    [format %.1f [dict get $result seconds]] s"
foreach line $failures {
    puts "FAIL $line"
}
if {[llength $failures]} {
    puts "failing device and corner pairs: [llength $failures]"
    exit 1
}
puts "every device loads"
