source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval ::whisk::spice {
    variable timeout 600            ;# s, a run
    variable result
    namespace export simulate parse
}

# Runs a deck in its own folder and returns its output and the reason it
# failed, empty for a clean exit.
proc ::whisk::spice::simulate {folder text {seconds ""}} {
    variable timeout
    variable result
    if {$seconds eq ""} {
        set seconds $timeout
    }
    set program [::whisk::devices::program]
    if {$program eq ""} {
        error "ngspice is not on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    ::whisk::devices::spiceinit $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel

    unset -nocomplain result
    ::whisk::devices::spawn $program $folder deck.sp $seconds \
        [list apply {{output reason} {set ::whisk::spice::result [list $output $reason]}}]
    vwait ::whisk::spice::result
    set channel [open [file join $folder output.log] w]
    puts -nonewline $channel [lindex $result 0]
    close $channel
    return $result
}

# READER

# Picks the expected names out of a run's output. A failed run, an ngspice
# error line, a result line that does not parse and a missing name each
# fail the read, and every such fault is listed.
proc ::whisk::spice::parse {output names {reason ""}} {
    set faults {}
    if {$reason ne ""} {
        lappend faults $reason
    }
    set lines [split $output \n]
    set errors [lmap number [::whisk::devices::errors $output] {string trim [lindex $lines $number]}]
    set messages [lsearch -all -inline -not -regexp $errors (?i)$::whisk::devices::noise]
    if {![llength $messages]} {
        set messages [lrange $errors 0 0]
    }
    foreach line $messages {
        lappend faults "ngspice: $line"
    }

    set wanted {}
    foreach name $names {
        dict set wanted $name 1
    }
    set values {}
    set seen {}
    foreach line $lines {
        if {![regexp {^\s*([^\s=]+)} $line -> name] || ![dict exists $wanted $name]} {
            continue
        }
        if {[dict exists $seen $name]} {
            lappend faults "$name printed twice"
            continue
        }
        dict set seen $name 1
        if {![regexp {^\s*[^\s=]+\s*=\s*(\S+)(\s.*)?$} $line -> text]
                || [catch {::whisk::devices::number $text} value]} {
            lappend faults "garbled result line \"[string trim $line]\""
            continue
        }
        dict set values $name $value
    }

    set missing {}
    foreach name $names {
        if {![dict exists $seen $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        lappend faults "no result for [join $missing {, }]"
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return $values
}

# NETLISTS

proc ::whisk::spice::ports {path subckt} {
    foreach line [::whisk::devices::lines $path] {
        set words [lindex $line 1]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $subckt} {
            return [lrange $words 2 end]
        }
    }
    error "$path holds no .subckt $subckt"
}

# Nodes of an instance in the port order of its subcircuit. Every pin that
# the bench drives must be a port, and every port must be wired.
proc ::whisk::spice::nodes {subckt ports pins wiring} {
    foreach pin $pins {
        if {$pin ni $ports} {
            error "$subckt has no port $pin"
        }
    }
    set nodes {}
    foreach port $ports {
        if {![dict exists $wiring $port]} {
            error "$subckt has port $port, which the bench does not know"
        }
        lappend nodes [dict get $wiring $port]
    }
    return $nodes
}
