package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies compare.tcl]
set cases [file join $root tests cases compare]
set scratch [file join $root build studies compare hand]

# Sites of each cell as drawn, and the unithd site in um
set sites {inv_1 3 nand2_1 3 aoi21_1 4}
set site {0.46 2.72}

# The hand deck's delay must lie within this fraction of the peer's table
# entry. The entry's rise and fall of a21oi_1 differ by far more, so a
# swapped edge or a factor of two fails.
set tolerance 0.03

# SOURCES

# A make variable as the Makefile assigns it, continuation lines joined
proc makevariable {name} {
    set text [::whisk::table::contents [file join $::root Makefile]]
    set text [string map [list "\\\n" " "] $text]
    set found [regexp -all -inline -line "^$name\\s*:?=\\s*(.*)\$" $text]
    if {[llength $found] != 2} {
        error "Makefile assigns $name [expr {[llength $found] / 2}] times, not once"
    }
    set value [string trim [lindex $found 1]]
    if {$value eq "" || [string match {*$*} $value]} {
        error "cannot read $name = \"$value\" from the Makefile"
    }
    return $value
}

proc report {} {
    return [::whisk::table::contents $::whisk::compare::report "run make compare"]
}

# Tables of the report, each with the title of its section, its header and
# its rows, the columns split where the rule lines split them
proc tables {text} {
    set lines [split $text \n]
    set found {}
    set section ""
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        set next [lindex $lines $index+1]
        if {[regexp {^-+$} $next] && [string length $next] == [string length $line] && $line ne ""} {
            set section $line
            incr index 2
            continue
        }
        # A title's underline follows its text, and a table's first rule a blank line
        if {![regexp {^=+( +=+)*$} $line] || ($index > 0 && [lindex $lines $index-1] ne "")} {
            incr index
            continue
        }
        set spans [regexp -all -inline -indices {=+} $line]
        set rows {}
        set rules 1
        incr index
        while {$rules < 3} {
            if {$index >= [llength $lines]} {
                error "a table of section \"$section\" is not closed"
            }
            set row [lindex $lines $index]
            incr index
            if {$row eq $line} {
                incr rules
                continue
            }
            set cells {}
            set count 0
            foreach span $spans {
                incr count
                lassign $span first last
                if {$count == [llength $spans]} {
                    set last end
                }
                lappend cells [string trim [string range $row $first $last]]
            }
            lappend rows $cells
        }
        lappend found [dict create section $section header [lindex $rows 0] rows [lrange $rows 1 end]]
    }
    return $found
}

# The rows of the one table of a section whose header starts as given,
# each a dict by column
proc rows {section header} {
    set matching {}
    foreach table [tables [report]] {
        set own [dict get $table header]
        if {[dict get $table section] eq $section && [lrange $own 0 [llength $header]-1] eq $header} {
            lappend matching $table
        }
    }
    if {[llength $matching] != 1} {
        error "[llength $matching] tables ($header) in section \"$section\" of the report, not one"
    }
    set table [lindex $matching 0]
    return [lmap row [dict get $table rows] {
        set entry {}
        foreach key [dict get $table header] value $row {
            dict set entry $key $value
        }
        set entry
    }]
}

proc one {rows args} {
    set found {}
    foreach row $rows {
        set match 1
        foreach {key value} $args {
            if {[dict get $row $key] ne $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] rows of the report with $args, not one"
    }
    return [lindex $found 0]
}

proc liberty_area {name corner} {
    set path [::whisk::liberty::path whisk_sc8t [::whisk::char::corner $corner]]
    set library [::whisk::liberty::excerpt $path whisk_sc8t__$name]
    return [::whisk::liberty::attribute [::whisk::liberty::one $library cell whisk_sc8t__$name] area]
}

# AREA

set cells [makevariable SC8T_CELLS]

test comparehand-cells {the report compares every cell of SC8T_CELLS} -body {
    lmap row [rows Area {cell}] {dict get $row cell}
} -result $cells

foreach name $cells {
    test comparehand-area-$name "the area of $name is its sites times the unithd site" -body {
        if {![dict exists $sites $name]} {
            error "no site count for $name"
        }
        lassign $site width height
        set hand [expr {[dict get $sites $name] * $width * $height}]
        set reported [dict get [one [rows Area {cell}] cell $name] ours]
        set found [list [format %.4f $hand] $reported]
        foreach corner [dict keys [::whisk::char::corners]] {
            lappend found [liberty_area $name $corner]
        }
        puts [format "comparehand: %s, %d sites, %.4f um2 from the sites, %s in the report, %s in Liberty" \
            $name [dict get $sites $name] $hand $reported [lrange $found 2 end]]
        lmap value $found {expr {abs($value - $hand) <= 5e-5 ? "equal" : $value}}
    } -result {equal equal equal equal}
}

# DELAY

# The hand deck of a21oi_1 with its model, netlist and point lines set to
# this machine's files and the report's point
proc deck {slew load} {
    set text [::whisk::table::contents [file join $::cases sky130_fd_sc_hd__a21oi_1.sp]]
    set netlist [::whisk::char::netlist sky130_fd_sc_hd a21oi_1]
    set ports [::whisk::spice::ports $netlist sky130_fd_sc_hd__a21oi_1]
    if {$ports ne {A1 A2 B1 VGND VNB VPB VPWR Y}} {
        error "$netlist has the ports $ports, not those the hand deck is wired for"
    }
    set corner [::whisk::char::corner tt]
    if {[dict get $corner vdd] != 1.8 || [dict get $corner temp] != 25} {
        error "the hand deck is written for tt at 1.80 V 25 C"
    }
    foreach {pattern line} [list \
            {^\.lib \S+ tt$} ".lib [::whisk::devices::library] tt" \
            {^\.include \S+$} ".include $netlist" \
            {^\.param slew=\S+ load=\S+$} ".param slew=$slew load=$load"] {
        if {[regsub -line $pattern $text $line text] != 1} {
            error "the hand deck has no line $pattern"
        }
    }
    return $text
}

test comparehand-delay {A1 to Y of the kit's a21oi_1 from its own deck lies within 3% of the peer's entry} -body {
    set point [one [rows Point {cell}] cell aoi21_1 corner tt]
    set slew [expr {[dict get $point "slew (ps)"] * 1e-12}]
    set load [expr {[dict get $point "load (fF)"] * 1e-15}]
    set entries [rows "aoi21_1 against sky130_fd_sc_hd__a21oi_1" {corner arc figure}]
    foreach edge {rise fall} {
        dict set table $edge [expr {[dict get [one $entries corner tt arc "A1 to Y" figure cell_$edge] peer] * 1e-12}]
    }

    # The report's entry is the peer's own table entry at the sample point
    set tables [::whisk::char::load sky130_fd_sc_hd a21oi_1 tt]
    lassign [dict get $tables sample] row column
    foreach arc [dict get $tables arcs] {
        if {[dict get $arc pin] eq "A1"} {
            foreach edge {rise fall} {
                set entry [lindex [dict get $arc tables cell_$edge] $row $column]
                if {abs([dict get $table $edge] / $entry - 1) > 1e-3} {
                    error "the report gives cell_$edge [dict get $table $edge] s, the table file $entry s"
                }
            }
        }
    }

    lassign [::whisk::spice::simulate [file join $scratch a21oi_1] [deck $slew $load]] output reason
    set measured [::whisk::spice::parse $output {delay_rise delay_fall} $reason]
    set result {}
    foreach edge {rise fall} other {fall rise} {
        set hand [dict get $measured delay_$edge]
        set own [expr {$hand / [dict get $table $edge] - 1}]
        set swapped [expr {$hand / [dict get $table $other] - 1}]
        puts [format "comparehand: a21oi_1 A1 %s at %.4g ps, %.4g fF: deck %.2f ps, report %.2f ps (%+.2f%%),\
            against the other edge %+.1f%%" $edge [expr {$slew * 1e12}] [expr {$load * 1e15}] \
            [expr {$hand * 1e12}] [expr {[dict get $table $edge] * 1e12}] [expr {$own * 100}] \
            [expr {$swapped * 100}]]
        lappend result [expr {abs($own) <= $tolerance}] [expr {abs($swapped) > $tolerance}]
    }
    set result
} -result {1 1 1 1}

# INPUT ENERGY

test comparehand-energy {the input energies of nand2_1 at tt in the report are the table files' entries at its slew} -body {
    set point [one [rows Point {cell}] cell nand2_1 corner tt]
    set entries [rows "nand2_1 against sky130_fd_sc_hd__nand2_1" {corner pin when}]
    set result {}
    foreach {library name column} {whisk_sc8t nand2_1 ours sky130_fd_sc_hd nand2_1 peer} {
        set tables [::whisk::char::load $library $name tt]
        set row [lindex [dict get $tables sample] 0]
        set slew [lindex [dict get $tables slews] $row]
        if {abs([dict get $point "slew (ps)"] * 1e-12 / $slew - 1) > 1e-3} {
            error "the report's slew is [dict get $point "slew (ps)"] ps, the table file's $slew s"
        }
        foreach entry [dict get $tables input_power] {
            set when [::whisk::liberty::when [dict get $entry vector]]
            foreach figure {rise_power fall_power} {
                set reported [dict get [one $entries corner tt pin [dict get $entry pin] when $when figure $figure] $column]
                set value [lindex [dict get $entry $figure] $row]
                lappend result [expr {abs($reported * 1e-15 / $value - 1) <= 1e-3 ? "equal" : "$reported fJ, $value J"}]
            }
        }
    }
    set result
} -result {equal equal equal equal equal equal equal equal}

cleanupTests
