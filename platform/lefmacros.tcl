source [file join [file dirname [file normalize [info script]]] lef.tcl]

proc fail {message} {
    puts stderr "lefmacros: $message"
    exit 1
}

set cells {}
set sources {}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    if {$argument eq "-cells"} {
        set arguments [lassign $arguments cells]
    } else {
        lappend sources $argument
    }
}
set sources [lassign $sources output]
if {$output eq "" || ![llength $sources]} {
    fail "usage: lefmacros.tcl OUTPUT SOURCE... \[-cells NAMES\]"
}

if {[catch {
    set found {}
    foreach source $sources {
        set macros [::whisk::lef::macros $source]
        if {![dict size $macros]} {
            error "$source holds no MACRO"
        }
        dict for {name text} $macros {
            if {[dict exists $found $name]} {
                error "$name is in more than one source"
            }
            dict set found $name $text
        }
    }
    if {[llength $cells]} {
        set chosen {}
        foreach name $cells {
            if {![dict exists $found $name]} {
                error "no source holds $name"
            }
            dict set chosen $name [dict get $found $name]
        }
        set found $chosen
    }
    file mkdir [file dirname $output]
    ::whisk::lef::write $output $found
} message]} {
    fail $message
}
