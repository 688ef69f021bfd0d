namespace eval ::whisk::lef {}

# Every MACRO of a LEF file, as a dict of name and text
proc ::whisk::lef::macros {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set macros {}
    set name ""
    foreach line [split $text \n] {
        if {$name eq ""} {
            if {[regexp {^\s*MACRO\s+(\S+)\s*$} $line -> name]} {
                set body [list $line]
            }
            continue
        }
        lappend body $line
        if {[regexp {^\s*END\s+(\S+)\s*$} $line -> end] && $end eq $name} {
            if {[dict exists $macros $name]} {
                error "$path: MACRO $name appears twice"
            }
            dict set macros $name [join $body \n]
            set name ""
        }
    }
    if {$name ne ""} {
        error "$path: MACRO $name has no END"
    }
    return $macros
}

# Width and height of a macro in um
proc ::whisk::lef::size {macro} {
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        regexp {MACRO\s+(\S+)} $macro -> name
        error "$name has no SIZE"
    }
    return [list $width $height]
}

# Pins of a macro, as a dict of name and {direction use}
proc ::whisk::lef::pins {macro} {
    set pins {}
    foreach {- name body} [regexp -all -inline -line {^\s*PIN\s+(\S+)\s*$((?:.*\n)*?)\s*END\s+\1\s*$} $macro] {
        set direction INOUT
        set use SIGNAL
        regexp -line {^\s*DIRECTION\s+(\S+)\s*;} $body -> direction
        regexp -line {^\s*USE\s+(\S+)\s*;} $body -> use
        dict set pins $name [list $direction $use]
    }
    return $pins
}

proc ::whisk::lef::write {path macros} {
    set channel [open $path w]
    puts $channel "VERSION 5.7 ;"
    puts $channel "BUSBITCHARS \"\[\]\" ;"
    puts $channel "DIVIDERCHAR \"/\" ;\n"
    dict for {name text} $macros {
        puts $channel "$text\n"
    }
    puts $channel "END LIBRARY"
    close $channel
}
