source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval ::whisk::liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Kit units; tables are converted from SI on writing
    variable time 1e-9
    variable capacitance 1e-12
    variable energy 1e-12           ;# voltage unit times capacitive load unit
    variable power 1e-9

    namespace import ::whisk::table::*
}

# WRITER

proc ::whisk::liberty::path {library corner} {
    variable root
    return [file join $root build $library lib ${library}__[::whisk::char::label $corner].lib]
}

proc ::whisk::liberty::number {value} {
    return [format %.7g $value]
}

proc ::whisk::liberty::list_text {values scale} {
    return [join [lmap value $values {number [expr {$value / $scale}]}] ", "]
}

# Width and height from the SIZE line of a LEF macro's text
proc ::whisk::liberty::dimensions {text where} {
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$where has no SIZE line"
    }
    return [list $width $height]
}

# Width and height of a cell from its LEF
proc ::whisk::liberty::size {library name} {
    variable root
    set path [file join $root build $library lef ${library}__$name.lef]
    return [dimensions [contents $path "run make $library"] $path]
}

# Liberty's when of an input vector: !A&B
proc ::whisk::liberty::when {vector} {
    return [join [lmap {pin value} $vector {expr {$value ? $pin : "!$pin"}}] &]
}

# A when such as !A&B as a vector in the order of the pins, each pin once
proc ::whisk::liberty::vector {when pins} {
    set values {}
    foreach term [split [string map {" " ""} $when] &] {
        if {![regexp {^(!?)([A-Za-z_]\w*)$} $term -> bar pin] || $pin ni $pins} {
            error "when \"$when\": cannot read \"$term\""
        }
        if {[dict exists $values $pin]} {
            error "when \"$when\" names $pin twice"
        }
        dict set values $pin [expr {$bar eq "" ? 1 : 0}]
    }
    set vector {}
    foreach pin $pins {
        if {![dict exists $values $pin]} {
            error "when \"$when\" leaves $pin out"
        }
        lappend vector $pin [dict get $values $pin]
    }
    return $vector
}

proc ::whisk::liberty::lookup {indent name template slews loads rows scale} {
    variable time
    variable capacitance
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{" \
        "$pad    index_1 (\"[list_text $slews $time]\");" \
        "$pad    index_2 (\"[list_text $loads $capacitance]\");"]
    set values [lmap row $rows {string cat \" [list_text $row $scale] \"}]
    lappend lines "$pad    values ([join $values ", \\\n$pad        "]);" "$pad\}"
    return $lines
}

# A table over the input slew alone
proc ::whisk::liberty::series {indent name template slews row scale} {
    variable time
    set pad [string repeat " " $indent]
    return [list "$pad$name (\"$template\") \{" \
        "$pad    index_1 (\"[list_text $slews $time]\");" \
        "$pad    values (\"[list_text $row $scale]\");" "$pad\}"]
}

proc ::whisk::liberty::cell {library name tables} {
    variable time
    variable capacitance
    variable energy
    variable power
    set cell [::whisk::char::cell $name]

    # Liberty binds ^ tighter than &, where the cell table and Verilog bind
    # it looser, so a function with ^ would change its meaning here
    foreach output [dict get $cell outputs] {
        if {[string first ^ [expression [dict get $cell function] $output]] >= 0} {
            error "$name: the function of $output holds ^, which the writer does not carry into Liberty"
        }
    }

    set slews [dict get $tables slews]
    set loads [dict get $tables loads]
    lassign [size $library $name] width height
    set area [format %.4f [expr {$width * $height}]]

    set lines [list "" "    cell (\"${library}__$name\") \{"]

    # LEAKAGE
    set total 0.0
    foreach state [dict get $tables leakage] {
        lassign $state vector watts
        lappend lines "        leakage_power () \{" \
            "            value : [number [expr {$watts / $power}]];" \
            "            when : \"[when $vector]\";" "        \}"
        set total [expr {$total + $watts / $power}]
    }
    set mean [expr {$total / [llength [dict get $tables leakage]]}]
    regsub {_[0-9]+$} $name {} footprint
    lappend lines "        area : $area;" \
        "        cell_footprint : \"${library}__$footprint\";" \
        "        cell_leakage_power : [number $mean];"

    # SUPPLY PINS
    foreach {pin type bias} {VGND primary_ground VNB VNB pwell "" VPB nwell "" VPWR primary_power VPB} {
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";"
        if {$bias ne ""} {
            lappend lines "            related_bias_pin : \"$bias\";"
        } else {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "            voltage_name : \"$pin\";" "        \}"
    }

    # INPUTS
    # An input edge that moves no output has a group of its own for each
    # side vector, so a timer weights it by the probability of that state
    # and does not count it again on the edges of the output's arcs.
    foreach pin [dict get $cell inputs] {
        set rise [expr {[dict get $tables pins $pin rise_capacitance] / $capacitance}]
        set fall [expr {[dict get $tables pins $pin fall_capacitance] / $capacitance}]
        lappend lines "        pin (\"$pin\") \{" \
            "            capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "            direction : \"input\";" \
            "            fall_capacitance : [number $fall];"
        foreach entry [dict get $tables input_power] {
            if {[dict get $entry pin] ne $pin} {
                continue
            }
            lappend lines "            internal_power () \{"
            lappend lines {*}[series 16 fall_power power_5 $slews [dict get $entry fall_power] $energy]
            lappend lines {*}[series 16 rise_power power_5 $slews [dict get $entry rise_power] $energy]
            lappend lines "                when : \"[when [dict get $entry vector]]\";" "            \}"
        }
        lappend lines \
            "            max_transition : [number [expr {[lindex $slews end] / $time}]];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "            rise_capacitance : [number $rise];" "        \}"
    }

    # OUTPUTS
    foreach output [dict get $cell outputs] {
        set arcs {}
        foreach arc [dict get $tables arcs] {
            if {[dict get $arc output] eq $output} {
                lappend arcs $arc
            }
        }
        set expression [expression [dict get $cell function] $output]
        lappend lines "        pin (\"$output\") \{" \
            "            direction : \"output\";" \
            "            function : \"($expression)\";"
        set slowest 0
        foreach arc $arcs {
            set own [dict get $arc tables]
            lappend lines "            internal_power () \{"
            lappend lines {*}[lookup 16 fall_power power_5x5 $slews $loads [dict get $own fall_power] $energy]
            lappend lines "                related_pin : \"[dict get $arc pin]\";"
            lappend lines {*}[lookup 16 rise_power power_5x5 $slews $loads [dict get $own rise_power] $energy]
            lappend lines "            \}"
            foreach key {rise_transition fall_transition} {
                foreach row [dict get $own $key] {
                    foreach value $row {
                        set slowest [expr {max($slowest, $value)}]
                    }
                }
            }
        }
        lappend lines "            max_capacitance : [number [expr {[lindex $loads end] / $capacitance}]];" \
            "            max_transition : [number [expr {$slowest / $time}]];" \
            "            power_down_function : \"(!VPWR + VGND)\";" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";"
        foreach arc $arcs {
            set own [dict get $arc tables]
            lappend lines "            timing () \{"
            foreach key {cell_fall cell_rise fall_transition} {
                lappend lines {*}[lookup 16 $key delay_5x5 $slews $loads [dict get $own $key] $time]
            }
            lappend lines "                related_pin : \"[dict get $arc pin]\";"
            lappend lines {*}[lookup 16 rise_transition delay_5x5 $slews $loads [dict get $own rise_transition] $time]
            lappend lines "                timing_sense : \"[dict get $arc sense]\";" \
                "                timing_type : \"combinational\";" "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# Writes the whole library of one corner from the table files of its cells
proc ::whisk::liberty::write {library cornername names} {
    variable time
    set corner [::whisk::char::corner $cornername]
    set label [::whisk::char::label $corner]
    set vdd [format %.2f [dict get $corner vdd]]
    set temp [format %.1f [dict get $corner temp]]
    if {![llength $names]} {
        error "no cells"
    }
    set cells {}
    foreach name $names {
        dict set cells $name [::whisk::char::load $library $name $cornername]
    }
    set ceiling [number [expr {$::whisk::char::ceiling / $time}]]

    set lines [list \
        "/* Generated by make char (char/liberty.tcl) from the tables that char/char.tcl" \
        "   measured in ngspice on the netlists of signoff extract. Edits are lost. */" \
        "library (\"${library}__$label\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    bus_naming_style : \"%s\[%d\]\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1.0000000000, \"pf\");" \
        "    revision : 1.0;" \
        "    default_cell_leakage_power : 0.0;" \
        "    default_fanout_load : 1.0;" \
        "    default_inout_pin_cap : 0.0;" \
        "    default_input_pin_cap : 0.0;" \
        "    default_max_transition : $ceiling;" \
        "    default_output_pin_cap : 0.0;" \
        "    default_leakage_power_density : 0.0;" \
        "    default_operating_conditions : \"$label\";" \
        "    operating_conditions (\"$label\") \{" \
        "        voltage : $vdd;" \
        "        process : 1.0;" \
        "        temperature : $temp;" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    power_lut_template (\"power_5\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        index_1 (\"1, 2, 3, 4, 5\");" \
        "    \}" \
        "    power_lut_template (\"power_5x5\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1 (\"1, 2, 3, 4, 5\");" \
        "        index_2 (\"1, 2, 3, 4, 5\");" \
        "    \}" \
        "    lu_table_template (\"delay_5x5\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1 (\"1, 2, 3, 4, 5\");" \
        "        index_2 (\"1, 2, 3, 4, 5\");" \
        "    \}" \
        "    voltage_map (\"VGND\", 0.0);" \
        "    voltage_map (\"VNB\", 0.0);" \
        "    voltage_map (\"VPB\", $vdd);" \
        "    voltage_map (\"VPWR\", $vdd);" \
        "    input_threshold_pct_fall : 50.0;" \
        "    input_threshold_pct_rise : 50.0;" \
        "    nom_process : 1.0;" \
        "    nom_temperature : $temp;" \
        "    nom_voltage : $vdd;" \
        "    output_threshold_pct_fall : 50.0;" \
        "    output_threshold_pct_rise : 50.0;" \
        "    slew_derate_from_library : 1.0;" \
        "    slew_lower_threshold_pct_fall : 20.0;" \
        "    slew_lower_threshold_pct_rise : 20.0;" \
        "    slew_upper_threshold_pct_fall : 80.0;" \
        "    slew_upper_threshold_pct_rise : 80.0;"]
    dict for {name tables} $cells {
        if {[dict get $tables vdd] != [dict get $corner vdd] || [dict get $tables temp] != [dict get $corner temp]} {
            error "$name was characterised at [dict get $tables vdd] V [dict get $tables temp] C,\
                not at $cornername"
        }
        lappend lines {*}[cell $library $name $tables]
    }
    lappend lines "\}"

    set path [path $library $corner]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# READER

# Reads a Liberty file into nested groups, each a dict of type, name (the
# group's arguments), attributes (simple ones, name to value), complex
# (complex attributes, name to a list of argument lists) and groups.
proc ::whisk::liberty::read {path} {
    return [parse [contents $path] $path]
}

# The library group of a Liberty file with only the named cells in it: the
# text before the first cell, then each cell's group, cut out by counting
# braces outside strings and comments. A kit file of megabytes reads in a
# fraction of a second this way.
proc ::whisk::liberty::excerpt {path names} {
    set text [contents $path]
    if {![regexp -indices -line {^\s*cell\s*\(} $text first]} {
        error "$path: no cell"
    }
    set pieces [list [string range $text 0 [lindex $first 0]-1]]
    foreach name $names {
        if {![regexp {^\w+$} $name]} {
            error "\"$name\" is not a cell name"
        }
        set pattern "\\mcell\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\\\{"
        set found [regexp -all -indices -inline $pattern $text]
        if {[llength $found] != 1} {
            error "$path: [llength $found] cells named $name, not one"
        }
        lassign [lindex $found 0] start open
        lappend pieces [string range $text $start [closing $path $text $open $name]]
    }
    lappend pieces "\}"
    return [parse [join $pieces \n] $path]
}

# Position of the brace that closes the one at open
proc ::whisk::liberty::closing {path text open name} {
    set depth 0
    set position $open
    while {[regexp -indices -start $position {[{}"]|/\*} $text match]} {
        set at [lindex $match 0]
        switch -- [string index $text $at] {
            "\{" {
                incr depth
                set next [expr {$at + 1}]
            }
            "\}" {
                if {[incr depth -1] == 0} {
                    return $at
                }
                set next [expr {$at + 1}]
            }
            "\"" {
                set next [string first "\"" $text $at+1]
                if {$next < 0} {
                    break
                }
                incr next
            }
            default {
                set next [string first "*/" $text $at+2]
                if {$next < 0} {
                    break
                }
                incr next 2
            }
        }
        set position $next
    }
    error "$path: cell $name is not closed"
}

# Groups of a Liberty text; the source names it in messages
proc ::whisk::liberty::parse {text path} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set tokens [regexp -all -inline {"[^"]*"|[-+A-Za-z0-9_.!&|^\[\]%]+|[(){}:;,]} $text]
    set position 0
    set groups [statements $path $tokens position]
    if {$position != [llength $tokens]} {
        error "$path: unexpected \"[lindex $tokens $position]\""
    }
    if {[llength $groups] != 1} {
        error "$path: [llength $groups] top-level groups, not one library"
    }
    return [lindex $groups 0]
}

proc ::whisk::liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc ::whisk::liberty::expect {path tokens position wanted} {
    set token [lindex $tokens $position]
    if {$token ne $wanted} {
        error "$path: expected \"$wanted\" at token $position, found \"$token\""
    }
}

# Statements up to a closing brace or the end. Returns the groups, and sets
# the enclosing group's simple and complex attributes in the caller's
# variables of the names given.
proc ::whisk::liberty::statements {path tokens positionvar {attributesvar ""} {complexvar ""}} {
    upvar 1 $positionvar position
    if {$attributesvar ne ""} {
        upvar 1 $attributesvar attributes $complexvar complex
    }
    set groups {}
    while {$position < [llength $tokens] && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        if {![regexp {^[A-Za-z_]\w*$} $name]} {
            error "$path: expected a name at token $position, found \"$name\""
        }
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value [lindex $tokens $position]
            if {$value eq "" || $value in {; \{ \}}} {
                error "$path: $name has no value"
            }
            incr position
            expect $path $tokens $position ";"
            incr position
            if {$attributesvar eq ""} {
                error "$path: attribute $name outside any group"
            }
            dict set attributes $name [unquote $value]
            continue
        }
        expect $path $tokens $position "("
        incr position
        set arguments {}
        while {[lindex $tokens $position] ne ")"} {
            if {$position >= [llength $tokens]} {
                error "$path: $name has no closing bracket"
            }
            set token [lindex $tokens $position]
            if {$token ne ","} {
                lappend arguments [unquote $token]
            }
            incr position
        }
        incr position
        if {[lindex $tokens $position] eq ";"} {
            incr position
            if {$complexvar eq ""} {
                error "$path: attribute $name outside any group"
            }
            dict lappend complex $name $arguments
            continue
        }
        expect $path $tokens $position "\{"
        incr position
        set inner {}
        set more {}
        set children [statements $path $tokens position inner more]
        expect $path $tokens $position "\}"
        incr position
        lappend groups [dict create type $name name $arguments attributes $inner \
            complex $more groups $children]
    }
    return $groups
}

# Groups of a type, and of a name when one is given
proc ::whisk::liberty::find {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($name eq "" || [dict get $child name] eq [list $name])} {
            lappend found $child
        }
    }
    return $found
}

proc ::whisk::liberty::one {group type {name ""}} {
    set found [find $group $type $name]
    if {[llength $found] != 1} {
        error "[llength $found] groups $type [expr {$name eq "" ? "" : "($name)"}] in\
            [dict get $group type] ([dict get $group name]), not one"
    }
    return [lindex $found 0]
}

proc ::whisk::liberty::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        error "[dict get $group type] ([dict get $group name]) has no $name"
    }
    return [dict get $group attributes $name]
}

# Index and values of a table group, the values as a list of rows
proc ::whisk::liberty::values {group} {
    set result {}
    foreach key {index_1 index_2 values} {
        if {![dict exists $group complex $key]} {
            error "[dict get $group type] has no $key"
        }
        set rows {}
        foreach argument [lindex [dict get $group complex $key] 0] {
            set row [split [string map {" " ""} $argument] ,]
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "[dict get $group type] $key holds \"$value\""
                }
            }
            lappend rows $row
        }
        dict set result $key $rows
    }
    dict set result index_1 [lindex [dict get $result index_1] 0]
    dict set result index_2 [lindex [dict get $result index_2] 0]
    return $result
}

# Index and values of a table over one index
proc ::whisk::liberty::line {group} {
    set type [dict get $group type]
    if {[dict exists $group complex index_2]} {
        error "$type has a second index"
    }
    set result {}
    foreach key {index_1 values} {
        if {![dict exists $group complex $key]} {
            error "$type has no $key"
        }
        set arguments [lindex [dict get $group complex $key] 0]
        if {[llength [dict get $group complex $key]] != 1 || [llength $arguments] != 1} {
            error "$type $key is not one row"
        }
        set row [split [string map {" " ""} [lindex $arguments 0]] ,]
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$type $key holds \"$value\""
            }
        }
        dict set result $key $row
    }
    if {[llength [dict get $result values]] != [llength [dict get $result index_1]]} {
        error "$type has [llength [dict get $result values]] values for\
            [llength [dict get $result index_1]] index points"
    }
    return $result
}

# The internal_power groups of an input pin, each keyed by the vector of its
# when over the other inputs, or by an empty vector where it has no when.
# Each holds its rise_power and fall_power tables.
proc ::whisk::liberty::energies {pin inputs} {
    set name [lindex [dict get $pin name] 0]
    set others [lsearch -all -inline -not -exact $inputs $name]
    set result {}
    foreach group [find $pin internal_power] {
        set side {}
        if {[dict exists $group attributes when]} {
            if {[catch {vector [attribute $group when] $others} side]} {
                error "pin $name: $side"
            }
        }
        if {[dict exists $result $side]} {
            error "pin $name: two internal_power groups [expr {[llength $side] ? "when [when $side]" : "without when"}]"
        }
        foreach key {rise_power fall_power} {
            if {[catch {line [one $group $key]} table]} {
                error "pin $name: $table"
            }
            dict set result $side $key $table
        }
    }
    return $result
}

# MAIN

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 3} {
        puts stderr "usage: tclsh char/liberty.tcl LIBRARY CORNER CELL..."
        exit 1
    }
    if {[catch {::whisk::liberty::write {*}[lrange $::argv 0 1] [lrange $::argv 2 end]} path]} {
        puts stderr "liberty: $path"
        exit 1
    }
    puts "liberty: wrote [string range $path [string length $::whisk::liberty::root/] end]"
}
