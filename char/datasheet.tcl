source [file join [file dirname [file normalize [info script]]] verilog.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] whisk template.tcl]

namespace eval ::whisk::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Liberty units the figures are read in; each is printed a thousand
    # times smaller (ps, fF, fJ, pW)
    variable units {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW}
    variable scale 1000

    variable supplies {primary_power power primary_ground ground nwell n-well pwell p-well}

    namespace import ::whisk::table::*
}

proc ::whisk::datasheet::path {library domain name} {
    variable root
    return [file join $root build $library doc $domain ${library}__$name.rst]
}

# LIBERTY

proc ::whisk::datasheet::number {group key} {
    set value [::whisk::liberty::attribute $group $key]
    if {![string is double -strict $value]} {
        error "[dict get $group type] ([dict get $group name]): $key is \"$value\""
    }
    return $value
}

# Reads the Liberty of one corner and holds its units and operating point
# to the ones the datasheet states
proc ::whisk::datasheet::corner {library cornername path} {
    variable units
    set corner [::whisk::char::corner $cornername]
    set group [::whisk::liberty::read $path]
    dict for {key unit} $units {
        if {[::whisk::liberty::attribute $group $key] ne $unit} {
            error "$path: $key is [::whisk::liberty::attribute $group $key], not $unit"
        }
    }
    set load {}
    if {[dict exists $group complex capacitive_load_unit]} {
        set load [lindex [dict get $group complex capacitive_load_unit] 0]
    }
    lassign $load figure unit
    if {[llength $load] != 2 || ![string is double -strict $figure] || $figure != 1
            || [string tolower $unit] ne "pf"} {
        error "$path: the capacitive load unit is {$load}, not 1 pF"
    }
    set label [::whisk::char::label $corner]
    if {[dict get $group name] ne [list ${library}__$label]} {
        error "$path: holds library [dict get $group name], not ${library}__$label"
    }
    set vdd [number $group nom_voltage]
    set temp [number $group nom_temperature]
    if {$vdd != [dict get $corner vdd] || $temp != [dict get $corner temp]} {
        error "$path: $vdd V $temp C, not the $cornername corner's\
            [dict get $corner vdd] V [dict get $corner temp] C"
    }
    return [dict create name $cornername vdd $vdd temp $temp path $path group $group]
}

# Every figure of one cell at one corner, in the Liberty's units. The slew
# and load of the point must be the same in every table of the cell.
proc ::whisk::datasheet::figures {library name corner} {
    variable supplies
    set cell [::whisk::liberty::one [dict get $corner group] cell ${library}__$name]
    set figures [dict create area [number $cell area] pins {} inputs {} arcs {}]

    # SIGNAL AND SUPPLY PINS
    set outputs {}
    foreach pin [::whisk::liberty::find $cell pin] {
        set pinname [lindex [dict get $pin name] 0]
        set direction [::whisk::liberty::attribute $pin direction]
        switch -- $direction {
            input {
                dict lappend figures inputs $pinname
                dict set figures pins $pinname [dict create direction input function "" \
                    capacitance [number $pin capacitance] \
                    rise [number $pin rise_capacitance] fall [number $pin fall_capacitance]]
            }
            output {
                lappend outputs $pin
                dict set figures pins $pinname [dict create direction output \
                    function [::whisk::liberty::attribute $pin function]]
            }
            default {
                error "${library}__$name: pin $pinname is $direction"
            }
        }
    }
    foreach pin [::whisk::liberty::find $cell pg_pin] {
        set type [::whisk::liberty::attribute $pin pg_type]
        if {![dict exists $supplies $type]} {
            error "${library}__$name: supply pin [dict get $pin name] is $type"
        }
        dict set figures pins [lindex [dict get $pin name] 0] \
            [dict create direction [dict get $supplies $type] function ""]
    }
    if {![llength [dict get $figures inputs]] || ![llength $outputs]} {
        error "${library}__$name has no input or no output pin"
    }

    # ARCS AT THE POINT
    set point ""
    foreach pin $outputs {
        set output [lindex [dict get $pin name] 0]
        foreach timing [::whisk::liberty::find $pin timing] {
            set related [::whisk::liberty::attribute $timing related_pin]
            set powers {}
            foreach power [::whisk::liberty::find $pin internal_power] {
                if {[::whisk::liberty::attribute $power related_pin] eq $related} {
                    lappend powers $power
                }
            }
            if {[llength $powers] != 1} {
                error "${library}__$name: [llength $powers] internal_power groups of $related to $output, not one"
            }
            set arc [dict create pin $related output $output \
                sense [::whisk::liberty::attribute $timing timing_sense]]
            foreach {group key} [list $timing cell_rise $timing cell_fall \
                    $timing rise_transition $timing fall_transition \
                    [lindex $powers 0] rise_power [lindex $powers 0] fall_power] {
                lassign [::whisk::verilog::delay $group $key] value slew load
                if {$point eq ""} {
                    set point [list $slew $load]
                } elseif {$slew != [lindex $point 0] || $load != [lindex $point 1]} {
                    error "${library}__$name: $key of $related to $output is at slew $slew and load $load,\
                        other tables at [join $point " and "]"
                }
                dict set arc $key $value
            }
            dict lappend figures arcs $arc
        }
    }
    if {![llength [dict get $figures arcs]]} {
        error "${library}__$name: the Liberty has no arc"
    }
    dict set figures slew [lindex $point 0]
    dict set figures load [lindex $point 1]

    # LEAKAGE
    set states {}
    foreach group [::whisk::liberty::find $cell leakage_power] {
        set vector [::whisk::liberty::vector [::whisk::liberty::attribute $group when] [dict get $figures inputs]]
        if {[dict exists $states $vector]} {
            error "${library}__$name: two leakage states [words $vector]"
        }
        dict set states $vector [number $group value]
    }
    if {![dict size $states]} {
        error "${library}__$name: the Liberty has no leakage state"
    }
    set count [expr {1 << [llength [dict get $figures inputs]]}]
    if {[dict size $states] != $count} {
        error "${library}__$name: [dict size $states] leakage states, not $count"
    }
    dict set figures energies [energies $library $name $cell [dict get $figures slew]]
    return [dict merge $figures [extremes $states]]
}

# Energy of each input edge that moves no output, at the stated slew: one
# internal_power group of the input pin for each side vector that keeps
# the outputs still, and none for another vector
proc ::whisk::datasheet::energies {library name cell slew} {
    set entry [::whisk::char::cell $name]
    set inputs [dict get $entry inputs]
    lassign $::whisk::char::sample row
    set result {}
    foreach pin $inputs {
        set group [::whisk::liberty::one $cell pin $pin]
        if {[catch {::whisk::liberty::energies $group $inputs} found]} {
            error "${library}__$name: $found"
        }
        set still [still [dict get $entry function] $inputs [dict get $entry outputs] $pin]
        foreach vector [dict keys $found] {
            if {$vector ni $still} {
                set when [expr {[llength $vector] ? "when [::whisk::liberty::when $vector]" : "without when"}]
                error "${library}__$name: pin $pin has internal_power $when, and only side vectors\
                    that keep the output still may have one"
            }
        }
        foreach vector $still {
            set when [::whisk::liberty::when $vector]
            if {![dict exists $found $vector]} {
                error "${library}__$name: pin $pin has no internal_power when $when"
            }
            set energy [dict create pin $pin vector $vector]
            foreach key {rise_power fall_power} {
                set table [dict get $found $vector $key]
                set index [dict get $table index_1]
                if {[llength $index] <= $row} {
                    error "${library}__$name: $key of $pin when $when has no entry $row"
                }
                if {[lindex $index $row] != $slew} {
                    error "${library}__$name: $key of $pin when $when is at slew [lindex $index $row],\
                        the arcs at $slew"
                }
                dict set energy $key [lindex [dict get $table values] $row]
            }
            lappend result $energy
        }
    }
    return $result
}

# LEF AND TEMPLATE

# Width, height and sites of a cell, from its LEF and its library's template
proc ::whisk::datasheet::size {library name} {
    variable root
    set target [string map {whisk_ ""} $library]
    set path [file join $root templates $target.tcl]
    set template [::whisk::template::load $path]
    if {[dict get $template library] ne $library} {
        error "the template of $library is that of [dict get $template library]"
    }
    lassign [::whisk::liberty::size $library $name] width height
    set sites [expr {$width / [dict get $template site_width]}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "${library}__$name: $width um is not a whole number of [dict get $template site] sites"
    }
    return [dict create width $width height $height sites [expr {round($sites)}] \
        site [dict get $template site] site_width [dict get $template site_width] \
        template $path target $target source [file join build $library lef ${library}__$name.lef]]
}

# TEXT

# Four significant digits in fixed notation, in the datasheet's units
proc ::whisk::datasheet::figure {value} {
    variable scale
    set value [expr {$value * $scale}]
    if {$value == 0} {
        return 0
    }
    set decimals [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    return [format %.${decimals}f $value]
}

# A function without the brackets that the Liberty writer puts round it
proc ::whisk::datasheet::bare {function} {
    set depth 0
    set last [expr {[string length $function] - 1}]
    if {[string index $function 0] ne "(" || [string index $function end] ne ")"} {
        return $function
    }
    for {set index 0} {$index <= $last} {incr index} {
        switch -- [string index $function $index] {
            ( {incr depth}
            ) {
                incr depth -1
                if {$depth == 0 && $index < $last} {
                    return $function
                }
            }
        }
    }
    return [string range $function 1 end-1]
}

# A simple reStructuredText table under a table directive
proc ::whisk::datasheet::tabulate {caption header rows} {
    set widths [lmap column $header {string length $column}]
    foreach row $rows {
        if {[lindex $row 0] eq ""} {
            error "a row of \"$caption\" has an empty first column"
        }
        set index 0
        foreach column $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $column])}]
            incr index
        }
    }
    set border "   [join [lmap width $widths {string repeat = $width}] "  "]"
    set text {}
    foreach row [concat [list $header] $rows] {
        set cells {}
        set index 0
        foreach column $row {
            lappend cells [format %-[lindex $widths $index]s $column]
            incr index
        }
        lappend text [string trimright "   [join $cells "  "]"]
    }
    return [list ".. table:: $caption" "" $border [lindex $text 0] $border \
        {*}[lrange $text 1 end] $border ""]
}

proc ::whisk::datasheet::heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

proc ::whisk::datasheet::origin {corners} {
    return "make char, [join [lmap corner $corners {relative [dict get $corner path]}] " and "]"
}

proc ::whisk::datasheet::conditions {corner} {
    return "[dict get $corner name] ([format %.2f [dict get $corner vdd]] V, [format %g [dict get $corner temp]] C)"
}

# Text of one datasheet. Corners is a list of corner dicts, each with the
# cell's figures at that corner.
proc ::whisk::datasheet::text {library name domain corners size} {
    set first [lindex $corners 0]
    set reference [dict get $first figures]
    foreach corner $corners {
        set figures [dict get $corner figures]
        if {[dict get $figures inputs] ne [dict get $reference inputs]} {
            error "${library}__$name: the input pins differ between corners"
        }
        foreach {pin entry} [dict get $figures pins] {
            if {![dict exists $reference pins $pin]
                    || [dict get $entry direction] ne [dict get $reference pins $pin direction]
                    || [dict get $entry function] ne [dict get $reference pins $pin function]} {
                error "${library}__$name: pin $pin differs between corners"
            }
        }
        if {[dict size [dict get $figures pins]] != [dict size [dict get $reference pins]]} {
            error "${library}__$name: the pins differ between corners"
        }
        if {[dict get $figures area] != [dict get $reference area]} {
            error "${library}__$name: area [dict get $figures area] at [dict get $corner name],\
                [dict get $reference area] at [dict get $first name]"
        }
    }
    set area [dict get $reference area]
    set drawn [expr {[dict get $size width] * [dict get $size height]}]
    if {abs($area - $drawn) > 1e-4} {
        error "${library}__$name: Liberty area $area um2, LEF [dict get $size width] by [dict get $size height] um"
    }
    set everywhere [origin $corners]
    set names [join [lmap corner $corners {conditions $corner}] " and "]

    set lines [list ".. Generated by make datasheet (char/datasheet.tcl) from the Liberty and LEF views of $library. Edits are lost." ""]
    lappend lines {*}[heading ${library}__$name =]
    set functions {}
    foreach {pin entry} [dict get $reference pins] {
        if {[dict get $entry direction] eq "output"} {
            lappend functions "``$pin = [bare [dict get $entry function]]``"
        }
    }
    lappend lines "A cell of the $domain supply domain with the function [join $functions ", "],\
        characterised at $names." ""

    # PINS
    lappend lines {*}[heading Pins -]
    lappend lines "Capacitance is the mean of the rise and fall input capacitance." ""
    set header [list pin direction function]
    foreach corner $corners {
        lappend header "capacitance [dict get $corner name] (fF)"
    }
    set rows {}
    foreach {pin entry} [dict get $reference pins] {
        set row [list $pin [dict get $entry direction] [bare [dict get $entry function]]]
        foreach corner $corners {
            lappend row [expr {[dict get $entry direction] eq "input"
                ? [figure [dict get $corner figures pins $pin capacitance]] : ""}]
        }
        lappend rows $row
    }
    lappend lines {*}[tabulate "Pins, from $everywhere" $header $rows]

    # SIZE
    lappend lines {*}[heading Size -]
    set tt [relative [dict get $first path]]
    lappend lines {*}[tabulate \
        "Size, from make [dict get $size target], [dict get $size source], and the area from make char, $tt" \
        [list "width (um)" "height (um)" "[dict get $size site] sites" "area (um2)"] \
        [list [list [format %.3f [dict get $size width]] [format %.3f [dict get $size height]] \
            [dict get $size sites] [format %.4f $area]]]]
    lappend lines "A [dict get $size site] site is [dict get $size site_width] um wide\
        ([relative [dict get $size template]])." ""

    # TIMING AND ENERGY
    lappend lines {*}[heading "Timing and energy" -]
    lappend lines "Every figure is read from the Liberty tables at the grid's second input\
        slew and second load, the entry whose delays the Verilog model carries. The grid\
        is set for each cell and corner, so the point differs between corners." \
        "" "Rise and fall name the output edge. Energy is the internal energy of the edge,\
        the energy drawn from the supplies less leakage and, for a rising output, less\
        the load's C x VDD^2. A falling output can show a small negative figure." ""
    set rows {}
    foreach corner $corners {
        set figures [dict get $corner figures]
        lappend rows [list [dict get $corner name] [format %.2f [dict get $corner vdd]] \
            [format %g [dict get $corner temp]] [figure [dict get $figures slew]] [figure [dict get $figures load]]]
    }
    lappend lines {*}[tabulate "Stated point, from $everywhere" \
        [list corner "supply (V)" "temperature (C)" "input slew (ps)" "load (fF)"] $rows]
    foreach corner $corners {
        set rows {}
        foreach arc [dict get $corner figures arcs] {
            set row [list "[dict get $arc pin] to [dict get $arc output]" \
                [string map {_ " "} [dict get $arc sense]]]
            foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                lappend row [figure [dict get $arc $key]]
            }
            lappend rows $row
        }
        lappend lines {*}[tabulate "Arcs at [conditions $corner], from [origin [list $corner]]" \
            [list arc sense "delay rise (ps)" "delay fall (ps)" "transition rise (ps)" \
                "transition fall (ps)" "energy rise (fJ)" "energy fall (fJ)"] $rows]
    }

    # INPUT CAPACITANCE
    lappend lines {*}[heading "Input capacitance" -]
    lappend lines "Input capacitance is the charge that the input draws over its swing, at the stated point." ""
    set rows {}
    foreach pin [dict get $reference inputs] {
        foreach corner $corners {
            set entry [dict get $corner figures pins $pin]
            lappend rows [list $pin [dict get $corner name] [figure [dict get $entry rise]] \
                [figure [dict get $entry fall]]]
        }
    }
    lappend lines {*}[tabulate "Input capacitance, from $everywhere" \
        [list pin corner "rise (fF)" "fall (fF)"] $rows]

    # INPUT ENERGY
    lappend lines {*}[heading "Input energy" -]
    set rows {}
    foreach energy [dict get $reference energies] {
        foreach corner $corners {
            set found {}
            foreach own [dict get $corner figures energies] {
                if {[dict get $own pin] eq [dict get $energy pin] && [dict get $own vector] eq [dict get $energy vector]} {
                    set found $own
                }
            }
            if {$found eq ""} {
                error "${library}__$name: the input energies differ between corners"
            }
            lappend rows [list [dict get $energy pin] [words [dict get $energy vector]] [dict get $corner name] \
                [figure [dict get $found rise_power]] [figure [dict get $found fall_power]]]
        }
    }
    if {[llength $rows]} {
        lappend lines "Input energy is the energy of an input edge that moves no output, drawn from\
            the supplies less leakage, with the output at the grid's least load. It is given for\
            each side vector under which the pin leaves the output still, at the stated input\
            slew. Rise and fall name the input edge. A rising input returns charge to the supply\
            through its gates' coupling, so its figure can be negative. The rising and the\
            falling edge are taken in one cycle of under 7 ns, so a node inside a\
            transistor stack starts the falling edge where the rising edge left it. After an\
            input has stood still for a millisecond or more, leakage may have moved such a node,\
            and the next edge can draw more than the table gives." ""
        lappend lines {*}[tabulate "Input energy, from $everywhere" \
            [list pin "side vector" corner "rise (fJ)" "fall (fJ)"] $rows]
    } else {
        lappend lines "Every edge of each input moves the output, so the Liberty carries the energy\
            of an input edge in the arcs alone." ""
    }

    # LEAKAGE
    lappend lines {*}[heading Leakage -]
    lappend lines "Leakage is given for every input vector in the Liberty. The worst and\
        least vectors are those of the greatest and least leakage at each corner." ""
    set rows {}
    foreach corner $corners {
        lassign [dict get $corner figures worst] worst high
        lassign [dict get $corner figures least] least low
        lappend rows [list [dict get $corner name] [words $worst] [figure $high] [words $least] [figure $low]]
    }
    lappend lines {*}[tabulate "Leakage, from $everywhere" \
        [list corner "worst vector" "worst (pW)" "least vector" "least (pW)"] $rows]
    return [join [lrange $lines 0 end-1] \n]
}

# Writes the datasheet of every cell of a supply domain from the Liberty
# of each of the domain's corners
proc ::whisk::datasheet::write {library domain names} {
    if {$::whisk::verilog::entry ne $::whisk::char::sample} {
        error "the Verilog entry $::whisk::verilog::entry is not the characteriser's sample point $::whisk::char::sample"
    }
    if {$domain ne "static"} {
        error "the $domain domain has no corners yet, only the static domain is characterised"
    }
    if {![llength $names]} {
        error "no cells"
    }
    set corners {}
    foreach cornername [dict keys [corners]] {
        lappend corners [corner $library $cornername \
            [::whisk::liberty::path $library [::whisk::char::corner $cornername]]]
    }
    set paths {}
    foreach name $names {
        set cell [::whisk::char::cell $name]
        if {$domain ni [dict get $cell domains]} {
            error "$name is not a cell of the $domain domain"
        }
        set own [lmap corner $corners {dict set corner figures [figures $library $name $corner]}]
        set text [text $library $name $domain $own [size $library $name]]
        set path [path $library $domain $name]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel $text
        close $channel
        lappend paths $path
    }
    return $paths
}

# MAIN

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 3} {
        puts stderr "usage: tclsh char/datasheet.tcl LIBRARY DOMAIN CELL..."
        exit 1
    }
    if {[catch {::whisk::datasheet::write {*}[lrange $::argv 0 1] [lrange $::argv 2 end]} paths]} {
        puts stderr "datasheet: $paths"
        exit 1
    }
    puts "datasheet: wrote [llength $paths] datasheets"
}
