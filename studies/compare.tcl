#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] char liberty.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] studies drive.tcl]

namespace eval ::whisk::compare {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable report [file join $root build reports compare_hd.rst]
    variable library whisk_sc8t
    variable margin 1e-6            ;# of a value, for an index point read back from Liberty
    variable band {0.9 1.1}         ;# the text names every ratio of ours over the peer outside it
    variable figures {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}

    namespace import ::whisk::table::*
}

# FILES

proc ::whisk::compare::kit {args} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }
    return [file join $pdk sky130A libs.ref $::whisk::char::kit {*}$args]
}

proc ::whisk::compare::kitlib {corner} {
    set kit $::whisk::char::kit
    return [kit lib ${kit}__[::whisk::char::label [::whisk::char::corner $corner]].lib]
}

proc ::whisk::compare::kitlef {} {
    return [kit lef $::whisk::char::kit.lef]
}

proc ::whisk::compare::cited {path} {
    set path [::whisk::table::relative $path]
    set kit [kit]
    if {[string first $kit/ $path] == 0} {
        return "\$PDK_ROOT/sky130A/libs.ref/$::whisk::char::kit/[string range $path [string length $kit/] end]"
    }
    return $path
}

# The kit cell that a cell of the table is compared with, without the kit's prefix
proc ::whisk::compare::peer {name} {
    set kit $::whisk::char::kit
    set peer [dict get [::whisk::char::cell $name] peer]
    if {![string match ${kit}__* $peer]} {
        error "$name: its peer $peer is not a cell of $kit"
    }
    return [string range $peer [string length ${kit}__] end]
}

# UNITS

# Scale of a Liberty unit to SI: 1ns, 1nW, 1pf
proc ::whisk::compare::scale {text unit} {
    variable prefixes
    if {![regexp -nocase "^\\s*(\[0-9.eE+-\]+)\\s*(\[a-z\]?)$unit\\s*\$" $text -> number prefix]
            || ![string is double -strict $number] || ![dict exists $prefixes $prefix]} {
        error "\"$text\" is not a unit of $unit"
    }
    return [expr {$number * [dict get $prefixes $prefix]}]
}

proc ::whisk::compare::units {library} {
    if {![dict exists $library complex capacitive_load_unit]} {
        error "library [dict get $library name] has no capacitive_load_unit"
    }
    lassign [lindex [dict get $library complex capacitive_load_unit] 0] number unit
    set capacitance [scale $number$unit F]
    set voltage [scale [::whisk::liberty::attribute $library voltage_unit] V]
    return [dict create \
        time [scale [::whisk::liberty::attribute $library time_unit] s] \
        capacitance $capacitance \
        power [scale [::whisk::liberty::attribute $library leakage_power_unit] W] \
        energy [expr {$voltage * $capacitance}]]
}

# CELL VIEWS
# A view is the area, the leakage of every state (Liberty's when to watts)
# and the six tables of every arc, keyed "PIN OUTPUT", in SI units.

proc ::whisk::compare::scaled {table time capacitance scale} {
    dict set table index_1 [lmap value [dict get $table index_1] {expr {$value * $time}}]
    dict set table index_2 [lmap value [dict get $table index_2] {expr {$value * $capacitance}}]
    dict set table values [lmap row [dict get $table values] {
        lmap value $row {expr {$value * $scale}}
    }]
    return $table
}

proc ::whisk::compare::complete {name arcs} {
    variable figures
    if {![dict size $arcs]} {
        error "$name has no timing arc"
    }
    dict for {key tables} $arcs {
        foreach figure $figures {
            if {![dict exists $tables $figure]} {
                error "$name: the arc $key has no $figure table"
            }
        }
    }
    return $arcs
}

# A cell of a library read by the project's Liberty reader
proc ::whisk::compare::described {library name} {
    set units [units $library]
    set time [dict get $units time]
    set capacitance [dict get $units capacitance]
    set cell [::whisk::liberty::one $library cell $name]

    set leakage {}
    foreach group [::whisk::liberty::find $cell leakage_power] {
        set when [::whisk::liberty::attribute $group when]
        if {[dict exists $leakage $when]} {
            error "$name: two leakage_power groups when $when"
        }
        set value [::whisk::liberty::attribute $group value]
        dict set leakage $when [expr {$value * [dict get $units power]}]
    }

    set arcs {}
    foreach pin [::whisk::liberty::find $cell pin] {
        if {[::whisk::liberty::attribute $pin direction] ne "output"} {
            continue
        }
        set output [lindex [dict get $pin name] 0]
        foreach timing [::whisk::liberty::find $pin timing] {
            set key "[::whisk::liberty::attribute $timing related_pin] $output"
            if {[dict exists $arcs $key cell_rise]} {
                error "$name: two timing groups for $key"
            }
            foreach figure {cell_rise cell_fall rise_transition fall_transition} {
                set table [::whisk::liberty::values [::whisk::liberty::one $timing $figure]]
                dict set arcs $key $figure [scaled $table $time $capacitance $time]
            }
        }
        foreach power [::whisk::liberty::find $pin internal_power] {
            set key "[::whisk::liberty::attribute $power related_pin] $output"
            if {[dict exists $arcs $key rise_power]} {
                error "$name: two internal_power groups for $key"
            }
            foreach figure {rise_power fall_power} {
                set table [::whisk::liberty::values [::whisk::liberty::one $power $figure]]
                dict set arcs $key $figure [scaled $table $time $capacitance [dict get $units energy]]
            }
        }
    }
    if {![dict size $leakage]} {
        error "$name has no leakage_power"
    }

    # Input energies, keyed "PIN VECTOR"; the vector is empty for a group without when
    set inputs [lmap pin [::whisk::liberty::find $cell pin] {
        expr {[::whisk::liberty::attribute $pin direction] eq "input" ? [lindex [dict get $pin name] 0] : [continue]}
    }]
    set energies {}
    foreach pin $inputs {
        if {[catch {::whisk::liberty::energies [::whisk::liberty::one $cell pin $pin] $inputs} found]} {
            error "$name: $found"
        }
        dict for {vector tables} $found {
            dict for {figure table} $tables {
                dict set energies [list $pin $vector] $figure [dict create \
                    index_1 [lmap value [dict get $table index_1] {expr {$value * $time}}] \
                    values [lmap value [dict get $table values] {expr {$value * [dict get $units energy]}}]]
            }
        }
    }
    return [dict create area [::whisk::liberty::attribute $cell area] leakage $leakage \
        arcs [complete $name $arcs] inputs $energies]
}

# A cell from the table file that char/char.tcl run wrote
proc ::whisk::compare::measured {tables} {
    set leakage {}
    foreach state [dict get $tables leakage] {
        lassign $state vector watts
        dict set leakage [::whisk::liberty::when $vector] $watts
    }
    set arcs {}
    foreach arc [dict get $tables arcs] {
        set key "[dict get $arc pin] [dict get $arc output]"
        dict for {figure rows} [dict get $arc tables] {
            dict set arcs $key $figure [dict create index_1 [dict get $tables slews] \
                index_2 [dict get $tables loads] values $rows]
        }
    }
    set energies {}
    foreach entry [dict get $tables input_power] {
        foreach figure {rise_power fall_power} {
            dict set energies [list [dict get $entry pin] [dict get $entry vector]] $figure \
                [dict create index_1 [dict get $tables slews] values [dict get $entry $figure]]
        }
    }
    set name "[dict get $tables library]__[dict get $tables cell]"
    return [dict create area "" leakage $leakage arcs [complete $name $arcs] inputs $energies]
}

# Width times height of a macro of a LEF file
proc ::whisk::compare::macro {path name} {
    set text [contents $path]
    if {![regexp "\\nMACRO\\s+$name\\s*\\n(.*?)\\nEND\\s+$name\\s*\\n" $text -> body]} {
        error "$path: no MACRO $name"
    }
    lassign [::whisk::liberty::dimensions $body "$path: MACRO $name"] width height
    return [format %.4f [expr {$width * $height}]]
}

# POINTS

proc ::whisk::compare::brief {values} {
    return [join [lmap value $values {format %.4g $value}]]
}

# Index of a value in a table's index list
proc ::whisk::compare::position {index value} {
    variable margin
    set found {}
    set number 0
    foreach point $index {
        if {abs($point - $value) <= $margin * abs($value)} {
            lappend found $number
        }
        incr number
    }
    if {[llength $found] != 1} {
        error "[format %.4g $value] is not a point of the index ([brief $index])"
    }
    return [lindex $found 0]
}

# The table's own entry at a point of its grid
proc ::whisk::compare::exact {table slew load} {
    set row [position [dict get $table index_1] $slew]
    set column [position [dict get $table index_2] $load]
    return [lindex [dict get $table values] $row $column]
}

# The two index points on either side of a value, and the value's fraction
# of the way from the first to the second
proc ::whisk::compare::bracket {index value} {
    variable margin
    if {[llength $index] < 2} {
        error "an index of [llength $index] points cannot be interpolated"
    }
    set first [lindex $index 0]
    set last [lindex $index end]
    if {$value < $first - $margin * abs($first) || $value > $last + $margin * abs($last)} {
        error "[format %.4g $value] lies outside the index ([brief $index])"
    }
    for {set low 0} {$low < [llength $index] - 2} {incr low} {
        if {$value <= [lindex $index $low+1]} {
            break
        }
    }
    set left [lindex $index $low]
    set right [lindex $index $low+1]
    if {$right <= $left} {
        error "the index ([brief $index]) does not rise"
    }
    set fraction [expr {min(1.0, max(0.0, double($value - $left) / ($right - $left)))}]
    return [list $low $fraction]
}

# Bilinear between the four entries around the point, as a timer reads a table
proc ::whisk::compare::interpolate {table slew load} {
    lassign [bracket [dict get $table index_1] $slew] row down
    lassign [bracket [dict get $table index_2] $load] column across
    set values [dict get $table values]
    set corners {}
    foreach step {0 1} {
        set near [lindex $values $row+$step $column]
        set far [lindex $values $row+$step $column+1]
        if {![string is double -strict $near] || ![string is double -strict $far]} {
            error "the table has no entry at row [expr {$row + $step}], column $column or after"
        }
        lappend corners [expr {$near + $across * ($far - $near)}]
    }
    lassign $corners upper lower
    return [expr {$upper + $down * ($lower - $upper)}]
}

# A table over the slew alone, at one of its index points and linearly between two
proc ::whisk::compare::slew_entry {table slew} {
    return [lindex [dict get $table values] [position [dict get $table index_1] $slew]]
}

proc ::whisk::compare::slew_interpolate {table slew} {
    lassign [bracket [dict get $table index_1] $slew] low fraction
    set near [lindex [dict get $table values] $low]
    set far [lindex [dict get $table values] $low+1]
    if {![string is double -strict $near] || ![string is double -strict $far]} {
        error "the table has no entry at $low or after"
    }
    return [expr {$near + $fraction * ($far - $near)}]
}

# The stated point of our cell: the sample grid point of char/char.tcl, so
# every table of the cell must share one grid
proc ::whisk::compare::point {view} {
    set grids {}
    dict for {key tables} [dict get $view arcs] {
        dict for {figure table} $tables {
            dict set grids [list [dict get $table index_1] [dict get $table index_2]] "$key $figure"
        }
    }
    if {[dict size $grids] != 1} {
        error "the tables of the cell lie on [dict size $grids] grids, not one"
    }
    lassign [lindex [dict keys $grids] 0] slews loads
    lassign $::whisk::char::sample row column
    if {$row >= [llength $slews] || $column >= [llength $loads]} {
        error "the grid has no point $row $column"
    }
    return [list [lindex $slews $row] [lindex $loads $column]]
}

# LEAKAGE

# Leakage by input vector, every vector of the inputs present once
proc ::whisk::compare::states {leakage inputs source} {
    set states {}
    dict for {when watts} $leakage {
        set vector [::whisk::liberty::vector $when $inputs]
        if {[dict exists $states $vector]} {
            error "$source: two leakage states [words $vector]"
        }
        dict set states $vector $watts
    }
    if {[dict size $states] != (1 << [llength $inputs])} {
        error "$source: [dict size $states] leakage states, not [expr {1 << [llength $inputs]}]"
    }
    return $states
}

# COMPARISON

proc ::whisk::compare::ratio {ours other} {
    if {$other == 0} {
        error "cannot divide $ours by $other"
    }
    return [expr {double($ours) / $other}]
}

# The figures of one cell at one corner: ours and the peer's at the stated
# point, the kit's interpolated to it
proc ::whisk::compare::cell {name corner ours peer kit} {
    variable figures
    set inputs [dict get [::whisk::char::cell $name] inputs]
    set point [point $ours]
    lassign $point slew load
    set rows {}
    dict for {key tables} [dict get $ours arcs] {
        foreach side {peer kit} view [list $peer $kit] {
            if {![dict exists $view arcs $key]} {
                error "$name at $corner: the $side has no arc $key"
            }
        }
        foreach figure $figures {
            set mine [exact [dict get $tables $figure] $slew $load]
            set theirs [exact [dict get $peer arcs $key $figure] $slew $load]
            set listed [interpolate [dict get $kit arcs $key $figure] $slew $load]
            lappend rows [dict create arc $key figure $figure \
                ours $mine peer $theirs ratio [ratio $mine $theirs] kit $listed]
        }
    }
    foreach side {peer kit} {
        set extra [lmap key [dict keys [dict get [set $side] arcs]] {
            expr {[dict exists $ours arcs $key] ? [continue] : $key}
        }]
        if {[llength $extra]} {
            error "$name at $corner: the $side has arcs that ours has not ($extra)"
        }
    }

    # The kit writes one group a pin, without when, which stands beside
    # each of ours
    set energies {}
    dict for {key tables} [dict get $ours inputs] {
        lassign $key pin vector
        if {![dict exists $peer inputs $key]} {
            error "$name at $corner: the peer has no input energy of $pin when [::whisk::liberty::when $vector]"
        }
        if {![dict exists $kit inputs [list $pin {}]]} {
            error "$name at $corner: the kit has no input energy of $pin without when"
        }
        foreach figure {rise_power fall_power} {
            set mine [slew_entry [dict get $tables $figure] $slew]
            set theirs [slew_entry [dict get $peer inputs $key $figure] $slew]
            set listed [slew_interpolate [dict get $kit inputs [list $pin {}] $figure] $slew]
            lappend energies [dict create pin $pin vector $vector figure $figure \
                ours $mine peer $theirs ratio [ratio $mine $theirs] kit $listed]
        }
    }
    set pins [lsort -unique [lmap key [dict keys [dict get $ours inputs]] {lindex $key 0}]]
    foreach side {peer kit} {
        set extra {}
        foreach key [dict keys [dict get [set $side] inputs]] {
            lassign $key pin vector
            if {$side eq "peer"} {
                set known [dict exists $ours inputs $key]
            } else {
                set known [expr {$pin in $pins}]
            }
            if {!$known} {
                lappend extra [string trim "$pin [expr {[llength $vector] ? "when [::whisk::liberty::when $vector]" : ""}]"]
            }
        }
        if {[llength $extra]} {
            error "$name at $corner: the $side has input energies that ours has not ([join $extra {, }])"
        }
    }

    set leakage {}
    foreach side {ours peer kit} {
        dict set leakage $side [extremes [states [dict get [set $side] leakage] $inputs "$side $name at $corner"]]
    }
    set picks {}
    foreach pick {worst least} {
        set mine [lindex [dict get $leakage ours $pick] 1]
        set theirs [lindex [dict get $leakage peer $pick] 1]
        lappend picks [dict create pick $pick \
            ours [dict get $leakage ours $pick] peer [dict get $leakage peer $pick] \
            kit [dict get $leakage kit $pick] ratio [ratio $mine $theirs]]
    }
    return [dict create point $point rows $rows energies $energies leakage $picks]
}

# Every cell at every corner, from the files that make char and the peer
# runs wrote and the kit's own
proc ::whisk::compare::gather {names} {
    variable library
    set kit $::whisk::char::kit
    set corners [dict keys [::whisk::char::corners]]
    set result {}
    set areas {}
    foreach corner $corners {
        set path [::whisk::liberty::path $library [::whisk::char::corner $corner]]
        set ourlib [::whisk::liberty::excerpt $path [lmap name $names {string cat ${library}__$name}]]
        set kitlib [::whisk::liberty::excerpt [kitlib $corner] \
            [lmap name $names {string cat ${kit}__[peer $name]}]]
        foreach name $names {
            set ours [described $ourlib ${library}__$name]
            set peer [measured [::whisk::char::load $kit [peer $name] $corner]]
            set listed [described $kitlib ${kit}__[peer $name]]
            dict set result $name $corner [cell $name $corner $ours $peer $listed]
            dict lappend areas $name [dict get $ours area] [dict get $listed area]
        }
    }

    # Area does not move with the corner
    set sizes {}
    foreach name $names {
        set ours [lsort -unique -real [lmap {mine listed} [dict get $areas $name] {set mine}]]
        set listed [lsort -unique -real [lmap {mine listed} [dict get $areas $name] {set listed}]]
        if {[llength $ours] != 1 || [llength $listed] != 1} {
            error "$name: the area differs between corners (ours $ours, the kit's $listed)"
        }
        set drawn [macro [kitlef] ${kit}__[peer $name]]
        dict set sizes $name [dict create ours $ours peer $drawn kit $listed \
            ratio [ratio $ours $drawn]]
    }
    return [dict create cells $result areas $sizes corners $corners]
}

# REPORT

proc ::whisk::compare::shown {value scale} {
    return [format %.4g [expr {$value * $scale}]]
}

proc ::whisk::compare::quotient {ours other} {
    if {$other == 0} {
        return "n/a"
    }
    return [format %.3f [expr {double($ours) / $other}]]
}

proc ::whisk::compare::far {ratio} {
    variable band
    lassign $band low high
    set printed [format %.3f $ratio]
    return [expr {$printed < $low || $printed > $high}]
}

proc ::whisk::compare::arcname {key} {
    lassign $key pin output
    return "$pin to $output"
}

proc ::whisk::compare::inputname {row} {
    return "[dict get $row pin] when [::whisk::liberty::when [dict get $row vector]]"
}

proc ::whisk::compare::write {names gathered} {
    variable report
    variable library
    variable band
    set kit $::whisk::char::kit
    set corners [::whisk::char::corners]
    set cells [::whisk::drive::series $names]
    set peers [::whisk::drive::series [lmap name $names {string cat ${kit}__[peer $name]}]]
    set conditions [::whisk::drive::series [lmap {corner values} $corners {
        format "%s (%.2f V, %s C)" $corner [dict get $values vdd] [dict get $values temp]
    }]]
    lassign $band low high
    set scales {cell_rise 1e12 cell_fall 1e12 rise_transition 1e12 fall_transition 1e12
        rise_power 1e15 fall_power 1e15}

    set ourfiles [lmap corner [dict keys $corners] {
        cited [::whisk::liberty::path $library [::whisk::char::corner $corner]]
    }]
    set kitfiles [lmap corner [dict keys $corners] {cited [kitlib $corner]}]
    set peerfiles [concat {*}[lmap name $names {
        lmap corner [dict keys $corners] {cited [::whisk::char::tables $kit [peer $name] $corner]}
    }]]
    set netlists [lmap name $names {cited [::whisk::char::netlist $kit [peer $name]]}]

    set title "$library against $kit"
    set lines [list \
        ".. Generated by make compare (studies/compare.tcl). Edits are lost on the next run." \
        "" $title [string repeat = [string length $title]] "" \
        "This report was written by ``make compare`` at commit [::whisk::drive::commit].\
        It sets the static cells $cells of $library beside their hd peers ($peers) at\
        $conditions. Ratios are ours over the peer's." \
        "" \
        "Each figure is given from three sources." \
        "" \
        "- Ours is read from our Liberty, [::whisk::drive::series $ourfiles], written by\
        ``make char``." \
        "- The peer is the hd cell extracted from the kit's layout by ``signoff extract``\
        with signoff/whisk_sc8t.toml ([::whisk::drive::series $netlists]) and characterised\
        by char/char.tcl on the same bench, models and grid of slews and loads as our cell at\
        that corner. Its tables are in [::whisk::drive::series $peerfiles]. This is the\
        reference, and the ratio is taken over it." \
        "- The kit is the kit's own Liberty, [::whisk::drive::series $kitfiles]. Its tables lie\
        on another grid, so each figure is interpolated bilinearly in slew and load between\
        the four index points around the stated point, as a timer reads a table. The kit's\
        Liberty was not made on the models that both our benches use (Kit and tool notes,\
        The kit's Liberty against the kit's models), so its column is given beside the\
        reference and its ratio is not judged." \
        "" \
        "Point" \
        "-----" \
        "" \
        "Timing and energy are read at one stated point a cell and corner, the second input\
        slew and the second load of our grid. It is the grid point whose delays the Verilog\
        model carries. Our cell and the peer are read at that table point, found by value in\
        each table's index lists, and the kit's tables are interpolated to it." \
        "" \
        [::whisk::drive::table_text {cell corner "slew (ps)" "load (fF)"} [concat {*}[lmap name $names {
            lmap corner [dict keys $corners] {
                lassign [dict get $gathered cells $name $corner point] slew load
                list $name $corner [shown $slew 1e12] [shown $load 1e15]
            }
        }]]] \
        "" \
        "- Delays (cell_rise, cell_fall) run from 50% of the input to 50% of the output, and\
        transitions from 20 to 80%, in ps." \
        "- Energies are rise_power and fall_power of the arc, in fJ. On our bench they are\
        the energy drawn from VPWR and VPB in the half cycle of that output edge, less leakage,\
        and less C x VDD^2 of the load on the rising edge. A falling output draws\
        a fraction of a femtojoule, and the figure goes negative where the input's coupling\
        returns charge to the supply, so a ratio of two such figures can lie far from 1 while\
        the two differ by little." \
        "- An arc whose pin moves the output under several side vectors holds the greatest\
        figure over them on our bench. The kit's Liberty has one table for such an arc and\
        does not name its vector." \
        "- Input energy is the rise_power and fall_power of an input pin's internal_power,\
        in fJ, named by the input edge. It is the energy of an input edge that moves no\
        output, on our bench drawn from VPWR and VPB in that edge's half cycle less leakage,\
        with the output at the least load of our grid. Ours and the peer give one group for\
        each side vector under which the pin leaves the output still, named by its when, and\
        are read at the stated slew. The kit's Liberty writes one group a pin, without when,\
        so its one figure stands beside each of ours, interpolated linearly in slew. A pin\
        whose every edge moves the output has no input energy of its own on either side." \
        "- Leakage is the power of the worst and of the least input vector, in pW, each side\
        picking its own vectors. On our bench it is VDD times the current from VPWR, VPB and\
        the inputs held high." \
        "- Area is from our Liberty, from the SIZE of the peer's macro in\
        [cited [kitlef]], and from the kit's Liberty, in um2." \
        ""]

    # AREA
    lappend lines "Area" "----" "" [::whisk::drive::table_text \
        {cell "ours" "peer" "ours/peer" "kit" "ours/kit"} [lmap name $names {
            set size [dict get $gathered areas $name]
            list $name [format %.4f [dict get $size ours]] [dict get $size peer] \
                [format %.3f [dict get $size ratio]] [format %.4f [dict get $size kit]] \
                [quotient [dict get $size ours] [dict get $size kit]]
        }]] ""

    # RATIOS FAR FROM 1
    set distant {}
    set small 0
    set apart 0.0
    set total 0
    set kitfar {}
    foreach name $names {
        foreach corner [dict keys $corners] {
            set entry [dict get $gathered cells $name $corner]
            foreach row [dict get $entry rows] {
                set key "$name $corner [arcname [dict get $row arc]] [dict get $row figure]"
                if {[far [dict get $row ratio]]} {
                    set scale [dict get $scales [dict get $row figure]]
                    if {[string match *_power [dict get $row figure]]
                            && max(abs([dict get $row ours]), abs([dict get $row peer])) < 1e-15} {
                        incr small
                        set apart [expr {max($apart, abs([dict get $row ours] - [dict get $row peer]))}]
                    }
                    lappend distant [list $name $corner [arcname [dict get $row arc]] \
                        [dict get $row figure] [shown [dict get $row ours] $scale] \
                        [shown [dict get $row peer] $scale] [format %.3f [dict get $row ratio]]]
                }
                incr total
                if {[dict get $row kit] != 0} {
                    set against [expr {[dict get $row ours] / [dict get $row kit]}]
                    if {[far $against]} {
                        lappend kitfar [list $against $key]
                    }
                }
            }
            foreach row [dict get $entry energies] {
                set label [inputname $row]
                if {[far [dict get $row ratio]]} {
                    if {max(abs([dict get $row ours]), abs([dict get $row peer])) < 1e-15} {
                        incr small
                        set apart [expr {max($apart, abs([dict get $row ours] - [dict get $row peer]))}]
                    }
                    lappend distant [list $name $corner $label [dict get $row figure] \
                        [shown [dict get $row ours] 1e15] [shown [dict get $row peer] 1e15] \
                        [format %.3f [dict get $row ratio]]]
                }
                incr total
                if {[dict get $row kit] != 0} {
                    set against [expr {[dict get $row ours] / [dict get $row kit]}]
                    if {[far $against]} {
                        lappend kitfar [list $against "$name $corner $label [dict get $row figure]"]
                    }
                }
            }
            foreach row [dict get $entry leakage] {
                set mine [lindex [dict get $row ours] 1]
                set theirs [lindex [dict get $row peer] 1]
                if {[far [dict get $row ratio]]} {
                    lappend distant [list $name $corner "" "[dict get $row pick] leakage" \
                        [shown $mine 1e12] [shown $theirs 1e12] [format %.3f [dict get $row ratio]]]
                }
                incr total
                set against [expr {$mine / [lindex [dict get $row kit] 1]}]
                if {[far $against]} {
                    lappend kitfar [list $against "$name $corner [dict get $row pick] leakage"]
                }
            }
        }
    }
    set heading "Ratios far from 1"
    lappend lines $heading [string repeat - [string length $heading]] ""
    if {[llength $distant]} {
        lappend lines "These ratios of ours over the peer lie outside [format %.2f $low] to\
            [format %.2f $high], as printed to three decimals. Every other ratio of ours over\
            the peer lies inside." "" \
            [::whisk::drive::table_text {cell corner arc figure ours peer ours/peer} $distant] ""
        if {$small == [llength $distant]} {
            lappend lines "Each of them is an energy under 1 fJ on both sides, and the two differ by\
                at most [shown $apart 1e15] fJ." ""
        }
    } else {
        lappend lines "Every ratio of ours over the peer lies within [format %.2f $low] to\
            [format %.2f $high], as printed to three decimals." ""
    }
    if {[llength $kitfar]} {
        set sorted [lsort -real -index 0 $kitfar]
        lassign [lindex $sorted 0] least leastkey
        lassign [lindex $sorted end] most mostkey
        lappend lines "Against the kit's Liberty, [llength $kitfar] of $total ratios lie outside\
            [format %.2f $low] to [format %.2f $high], from [format %.3f $least] ($leastkey) to\
            [format %.3g $most] ($mostkey). The peer on our bench is the same layout, so these\
            are the distance between the kit's Liberty and the models, not between the cells." ""
    } else {
        lappend lines "Against the kit's Liberty, every ratio lies within [format %.2f $low] to\
            [format %.2f $high]." ""
    }

    # CELLS
    foreach name $names {
        set heading "$name against ${kit}__[peer $name]"
        lappend lines $heading [string repeat - [string length $heading]] ""
        set body {}
        set inputs {}
        set leakage {}
        foreach corner [dict keys $corners] {
            set entry [dict get $gathered cells $name $corner]
            foreach row [dict get $entry energies] {
                lappend inputs [list $corner [dict get $row pin] [::whisk::liberty::when [dict get $row vector]] \
                    [dict get $row figure] [shown [dict get $row ours] 1e15] [shown [dict get $row peer] 1e15] \
                    [format %.3f [dict get $row ratio]] [shown [dict get $row kit] 1e15] \
                    [quotient [dict get $row ours] [dict get $row kit]]]
            }
            foreach row [dict get $entry rows] {
                set scale [dict get $scales [dict get $row figure]]
                lappend body [list $corner [arcname [dict get $row arc]] [dict get $row figure] \
                    [shown [dict get $row ours] $scale] [shown [dict get $row peer] $scale] \
                    [format %.3f [dict get $row ratio]] [shown [dict get $row kit] $scale] \
                    [quotient [dict get $row ours] [dict get $row kit]]]
            }
            foreach row [dict get $entry leakage] {
                set cells [list $corner [dict get $row pick]]
                foreach side {ours peer kit} {
                    lassign [dict get $row $side] vector watts
                    lappend cells [shown $watts 1e12] [join [dict values $vector] ""]
                }
                lappend cells [format %.3f [dict get $row ratio]] \
                    [quotient [lindex [dict get $row ours] 1] [lindex [dict get $row kit] 1]]
                lappend leakage $cells
            }
        }
        lappend lines [::whisk::drive::table_text \
                {corner arc figure ours peer ours/peer kit ours/kit} $body] ""
        if {[llength $inputs]} {
            lappend lines "Input energy in fJ at the stated slew, each under the side vector of its when." "" \
                [::whisk::drive::table_text {corner pin when figure ours peer ours/peer kit ours/kit} $inputs] ""
        } else {
            lappend lines "Every edge of each input moves the output, so no input pin has an energy of\
                its own, here or in the kit's Liberty." ""
        }
        set pins [join [dict get [::whisk::char::cell $name] inputs] ""]
        lappend lines "Leakage in pW, each with its input vector ($pins)." "" \
            [::whisk::drive::table_text \
                {corner pick ours vector peer vector kit vector ours/peer ours/kit} $leakage] ""
    }
    lappend lines "A ratio over the kit is n/a where the kit's figure is zero."

    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
}

# MAIN

# Prints every figure of one cell at the stated point of ours, ours beside
# the other's: the other's table point, or the kit's interpolated value
proc ::whisk::compare::pick {ourpath ourcell otherpath othercell how} {
    variable figures
    if {$how ni {point interpolate}} {
        error "$how is neither point nor interpolate"
    }
    set ours [described [::whisk::liberty::excerpt $ourpath [list $ourcell]] $ourcell]
    set other [described [::whisk::liberty::excerpt $otherpath [list $othercell]] $othercell]
    lassign [point $ours] slew load
    set lines [list "point $slew $load"]
    dict for {key tables} [dict get $ours arcs] {
        if {![dict exists $other arcs $key]} {
            error "$othercell has no arc $key"
        }
        foreach figure $figures {
            set table [dict get $other arcs $key $figure]
            if {$how eq "point"} {
                set value [exact $table $slew $load]
            } else {
                set value [interpolate $table $slew $load]
            }
            lappend lines "$key $figure [exact [dict get $tables $figure] $slew $load] $value"
        }
    }

    # Input energies at the stated slew, against the other's group of the
    # same when or, failing that, its group without when
    dict for {key tables} [dict get $ours inputs] {
        lassign $key pin vector
        if {[dict exists $other inputs $key]} {
            set theirs [dict get $other inputs $key]
        } elseif {[dict exists $other inputs [list $pin {}]]} {
            set theirs [dict get $other inputs [list $pin {}]]
        } else {
            error "$othercell has no input energy of $pin"
        }
        foreach figure {rise_power fall_power} {
            set table [dict get $theirs $figure]
            if {$how eq "point"} {
                set value [slew_entry $table $slew]
            } else {
                set value [slew_interpolate $table $slew]
            }
            lappend lines "$pin when:[::whisk::liberty::when $vector] $figure\
                [slew_entry [dict get $tables $figure] $slew] $value"
        }
    }
    return [join $lines \n]
}

proc ::whisk::compare::main {arguments} {
    variable report
    set usage "usage: tclsh studies/compare.tcl peers CELL... | report CELL... |\
        pick OURS.lib CELL OTHER.lib CELL point|interpolate"
    set names [lrange $arguments 1 end]
    switch -- [lindex $arguments 0] {
        peers {
            if {![llength $names]} {
                error "no cells"
            }
            puts [join [lmap name $names {string cat $name : [peer $name]}]]
        }
        report {
            if {![llength $names]} {
                error "no cells"
            }
            write $names [gather $names]
            puts "compare: wrote [cited $report]"
        }
        pick {
            if {[llength $names] != 5} {
                error $usage
            }
            puts [pick {*}$names]
        }
        default {
            error $usage
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::whisk::compare::main $::argv} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
