namespace eval ::whisk::table {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff static.limits.toml]
    namespace export table entry expression evaluate assignments vectors still code words contents \
        corners worst extremes relative
}

# CELL TABLE

# The table is read in a child interpreter, so its globals and procs stay
# out of the caller's.
proc ::whisk::table::table {} {
    variable root
    variable cache
    if {![info exists cache]} {
        set child [interp create]
        try {
            $child eval [list source [file join $root cells cells.tcl]]
            set cache [$child eval {set cells}]
        } finally {
            interp delete $child
        }
    }
    return $cache
}

proc ::whisk::table::entry {name} {
    set table [table]
    if {![dict exists $table $name]} {
        error "$name is not in the cell table"
    }
    return [dict get $table $name]
}

proc ::whisk::table::expression {function output} {
    foreach part [split $function ,] {
        if {[regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $part -> pin expression] && $pin eq $output} {
            return $expression
        }
    }
    error "function \"$function\" gives no $output"
}

# Value of a function expression with every pin at 0 or 1. Only pins,
# 0, 1, !, &, |, ^ and brackets are let through to expr.
proc ::whisk::table::evaluate {expression values} {
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_]\w*|\S} $expression] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                error "\"$expression\" names $token, which has no value"
            }
            append text [dict get $values $token]
        } elseif {$token in {0 1 ! & | ^ ( )}} {
            append text $token
        } else {
            error "\"$expression\" holds \"$token\""
        }
    }
    set value [expr $text]
    if {$value ni {0 1}} {
        error "\"$expression\" gives $value"
    }
    return $value
}

# Every 0 and 1 assignment of the pins in counting order, each a list of
# pin and value pairs
proc ::whisk::table::assignments {pins} {
    set result {}
    for {set code 0} {$code < (1 << [llength $pins])} {incr code} {
        set vector {}
        set bit [llength $pins]
        foreach pin $pins {
            lappend vector $pin [expr {($code >> [incr bit -1]) & 1}]
        }
        lappend result $vector
    }
    return $result
}

# Every assignment of the other inputs under which the pin moves the output
proc ::whisk::table::vectors {function inputs output pin} {
    set expression [expression $function $output]
    set found {}
    foreach vector [assignments [lsearch -all -inline -not -exact $inputs $pin]] {
        set low [evaluate $expression [dict merge $vector [list $pin 0]]]
        set high [evaluate $expression [dict merge $vector [list $pin 1]]]
        if {$low != $high} {
            lappend found $vector
        }
    }
    return $found
}

# Every assignment of the other inputs under which the pin moves no output
proc ::whisk::table::still {function inputs outputs pin} {
    set moving {}
    foreach output $outputs {
        foreach vector [vectors $function $inputs $output $pin] {
            dict set moving $vector 1
        }
    }
    set found {}
    foreach vector [assignments [lsearch -all -inline -not -exact $inputs $pin]] {
        if {![dict exists $moving $vector]} {
            lappend found $vector
        }
    }
    return $found
}

# Vector as it stands in figure names, the driven pin as r: r1 for A of
# nand2_1 with B high.
proc ::whisk::table::code {inputs pin vector} {
    set text ""
    foreach input $inputs {
        append text [expr {$input eq $pin ? "r" : [dict get $vector $input]}]
    }
    return $text
}

proc ::whisk::table::words {vector} {
    if {![llength $vector]} {
        return "none"
    }
    return [join [lmap {pin value} $vector {string cat $pin = $value}] " "]
}

# The key of the greatest value. Equal values go to the first key in sorted
# order, so the pick does not depend on the order given.
proc ::whisk::table::worst {values} {
    set best ""
    foreach key [lsort [dict keys $values]] {
        if {$best eq "" || [dict get $values $key] > [dict get $values $best]} {
            set best $key
        }
    }
    if {$best eq ""} {
        error "no values to pick from"
    }
    return $best
}

# The greatest and the least of a dict of vector and value, each as
# {vector value}
proc ::whisk::table::extremes {values} {
    set worst [worst $values]
    set least [worst [dict map {key value} $values {expr {-$value}}]]
    return [dict create worst [list $worst [dict get $values $worst]] \
        least [list $least [dict get $values $least]]]
}

# A path as reports name it, from the project's root
proc ::whisk::table::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# CORNERS

proc ::whisk::table::contents {path {hint ""}} {
    if {![file isfile $path]} {
        error "$path: no such file[expr {$hint eq "" ? "" : " ($hint)"}]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Reads the [[corner]] tables of signoff/static.limits.toml. Only quoted
# strings and numbers are taken as values there.
proc ::whisk::table::corners {{path ""}} {
    variable limits
    if {$path eq ""} {
        set path $limits
    }
    set text [contents $path]

    set corners {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {^\s*#.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            set inside [regexp {^\[\[\s*corner\s*\]\]$} $line]
            if {$inside} {
                lappend corners {}
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]
                || ([regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value]
                    && [string is double -strict $value])} {
            set corner [lindex $corners end]
            dict set corner $key $value
            lset corners end $corner
        } else {
            error "$path:$number: cannot read \"$line\""
        }
    }

    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        dict set result [dict get $corner name] $corner
    }
    if {![dict size $result]} {
        error "$path: no corner"
    }
    return $result
}

