#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] whisk table.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] whisk spice.tcl]

namespace eval ::whisk::char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable extracted [file join $root build extracted]

    # GRID
    variable points 5
    variable fastest 10e-12         ;# least input slew
    variable ceiling 1.5e-9         ;# slowest edge into the largest load, the kit's max_transition
    variable lightest 0.5e-15       ;# least load
    variable heaviest 1e-12         ;# no cell of the library may be given more
    variable probes {50e-15 200e-15}    ;# loads of the reach run, at the ceiling slew

    # BENCH
    variable start 100e-12          ;# rising input edge
    variable settled 0.01           ;# of VDD, left at the end of each half cycle
    variable timeout 900            ;# s, a run
    variable seconds 0.0            ;# s, the last still session

    # Input capacitance is taken at this grid point (slew, load), the one
    # whose delays the Verilog model carries.
    variable sample {1 1}

    # A cell of the kit's library is run as the peer of a static cell of the
    # table, on the grid of that cell in the home library
    variable kit sky130_fd_sc_hd
    variable home whisk_sc8t

    namespace import ::whisk::table::*
}

# CELLS

proc ::whisk::char::cell {name} {
    set cell [entry $name]
    if {[dict get $cell class] ne "static"} {
        error "$name is a [dict get $cell class] cell, and only static cells are characterised yet"
    }
    if {![llength [dict get $cell inputs]] || ![llength [dict get $cell outputs]]} {
        error "$name has no input or no output, so it has no arc"
    }
    return $cell
}

# The static cell of the table whose peer a kit cell is. The peer is run
# with that cell's arcs, so its pins must have the same names.
proc ::whisk::char::counterpart {library name} {
    set peer ${library}__$name
    set found {}
    set static {}
    dict for {own entry} [table] {
        if {[dict get $entry peer] eq $peer} {
            lappend found $own
            if {[dict get $entry class] eq "static"} {
                lappend static $own
            }
        }
    }
    if {![llength $found]} {
        error "$peer is the peer of no cell in the cell table"
    }
    if {[llength $static] != 1} {
        error "$peer is the peer of [llength $static] static cells ([join $found {, }] in all), not one"
    }
    return [lindex $static 0]
}

proc ::whisk::char::netlist {library name} {
    variable extracted
    return [file join $extracted ${library}__$name.spice]
}

# Sense of an arc from the function, and the side vectors under which the
# pin moves the output
proc ::whisk::char::arc {cell pin output} {
    set function [dict get $cell function]
    set inputs [dict get $cell inputs]
    set expression [expression $function $output]
    set vectors [vectors $function $inputs $output $pin]
    if {![llength $vectors]} {
        return {}
    }
    set senses {}
    foreach vector $vectors {
        set high [evaluate $expression [dict merge $vector [list $pin 1]]]
        lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
    }
    set senses [lsort -unique $senses]
    if {[llength $senses] != 1} {
        error "$pin to $output is not unate, and the characteriser writes unate arcs only"
    }
    return [dict create pin $pin output $output sense [lindex $senses 0] vectors $vectors]
}

proc ::whisk::char::arcs {cell} {
    set arcs {}
    foreach output [dict get $cell outputs] {
        foreach pin [dict get $cell inputs] {
            set arc [arc $cell $pin $output]
            if {[llength $arc]} {
                lappend arcs $arc
            }
        }
    }
    return $arcs
}

# One bench for every arc and side vector, each named b<index>
proc ::whisk::char::benches {cell} {
    set benches {}
    foreach arc [arcs $cell] {
        foreach vector [dict get $arc vectors] {
            lappend benches [dict create name b[llength $benches] \
                pin [dict get $arc pin] output [dict get $arc output] \
                sense [dict get $arc sense] vector $vector]
        }
    }
    return $benches
}

# One still bench for every input pin and each side vector under which the
# pin moves no output, each named s<index>. Levels are the outputs' rails.
proc ::whisk::char::still_benches {cell} {
    set function [dict get $cell function]
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set benches {}
    foreach pin $inputs {
        foreach vector [still $function $inputs $outputs $pin] {
            set levels {}
            foreach output $outputs {
                dict set levels $output [evaluate [expression $function $output] \
                    [dict merge $vector [list $pin 0]]]
            }
            lappend benches [dict create name s[llength $benches] pin $pin vector $vector levels $levels]
        }
    }
    return $benches
}

# One leakage point for every input vector, each named k<index>
proc ::whisk::char::states {cell} {
    set states {}
    foreach vector [assignments [dict get $cell inputs]] {
        lappend states [dict create name k[llength $states] vector $vector]
    }
    return $states
}

# GRID

proc ::whisk::char::geometric {low high count} {
    if {!($low > 0 && $high > $low && $count >= 2)} {
        error "cannot space $count points from $low to $high"
    }
    set ratio [expr {pow(double($high) / $low, 1.0 / ($count - 1))}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.4g [expr {$low * pow($ratio, $index)}]]
    }
    lset values end [format %.4g $high]
    return $values
}

# Largest load rounded down to four digits, so a rerun that moves the fit
# in its last digits writes the same grid.
proc ::whisk::char::floor4 {value} {
    set exponent [expr {int(floor(log10($value))) - 3}]
    set scale [expr {pow(10, $exponent)}]
    return [format %.4g [expr {floor($value / $scale * (1 + 1e-12)) * $scale}]]
}

proc ::whisk::char::grid {largest} {
    variable points
    variable fastest
    variable ceiling
    variable lightest
    variable heaviest
    if {!($largest > $lightest && $largest <= $heaviest)} {
        error "largest load [format %.4g $largest] F lies outside $lightest to $heaviest F"
    }
    return [dict create \
        slews [geometric $fastest $ceiling $points] \
        loads [geometric $lightest $largest $points] \
        limits [list $fastest $ceiling $lightest $largest]]
}

# The grid of a table file, for a peer that is run on it
proc ::whisk::char::borrow {tables} {
    set slews [dict get $tables slews]
    set loads [dict get $tables loads]
    if {[llength $slews] < 2 || [llength $loads] < 2} {
        error "[dict get $tables cell] at [dict get $tables corner] has no grid"
    }
    return [dict create slews $slews loads $loads \
        limits [list [lindex $slews 0] [lindex $slews end] [lindex $loads 0] [lindex $loads end]]]
}

# Refuses a point that lies outside the grid's limits
proc ::whisk::char::inside {limits slew load} {
    lassign $limits low high light heavy
    set margin 1e-9
    if {$slew < $low * (1 - $margin) || $slew > $high * (1 + $margin)} {
        error "input slew $slew s lies outside the grid's $low to $high s"
    }
    if {$load < $light * (1 - $margin) || $load > $heavy * (1 + $margin)} {
        error "load $load F lies outside the grid's $light to $heavy F"
    }
}

# Half a cycle: the input ramp, then time for the slowest edge that the
# load can give to settle, with the largest load given the ceiling edge.
proc ::whisk::char::half {slew load largest} {
    variable ceiling
    set edge [expr {$ceiling * $load / $largest}]
    return [format %.6g [expr {$slew / 0.6 + 8 * $edge + 300e-12}]]
}

# Largest time step: a hundredth of the input ramp, and never under 1 ps
proc ::whisk::char::step {slew} {
    return [format %.4g [expr {max(1e-12, $slew / 0.6 / 100)}]]
}

# DECK

proc ::whisk::char::names {benches states count} {
    set names {}
    foreach state $states {
        lappend names [dict get $state name]_power
    }
    for {set index 0} {$index < $count} {incr index} {
        foreach bench $benches {
            set prefix [dict get $bench name]_p$index
            foreach figure {delay_rise delay_fall slew_rise slew_fall energy_rise energy_fall
                    charge_rise charge_fall end_high end_low} {
                lappend names ${prefix}_$figure
            }
        }
    }
    return $names
}

# Title, models and the input source of a deck, at its first point. Every
# point must lie inside the limits {least slew, greatest slew, least load,
# greatest load}.
proc ::whisk::char::preamble {corner subckt path title points limits} {
    variable start
    set vdd [dict get $corner vdd]
    foreach point $points {
        inside $limits {*}[lrange $point 0 1]
    }
    if {![llength $points]} {
        error "no grid point"
    }
    lassign [lindex $points 0] slew load half
    return [list \
        "* $subckt $title, [dict get $corner name] $vdd V [dict get $corner temp] C" \
        ".lib [::whisk::devices::library] [dict get $corner process]" \
        ".include $path" \
        ".option gmin=1e-15" \
        ".temp [dict get $corner temp]" \
        ".param slew=$slew load=$load half=$half" \
        "" \
        "Vside side 0 $vdd" \
        "Vin in 0 pwl(0 0 $start 0 {$start+slew/0.6} $vdd {$start+half} $vdd {$start+half+slew/0.6} 0)"]
}

# Charge drawn from VPWR and VPB in each half cycle, and the current at the
# end of each half, where the edge has settled
proc ::whisk::char::supply {prefix name rise fall stop before end} {
    return [list \
        "let ${prefix}_supply = i(vp_$name) + i(vb_$name)" \
        "meas tran ${prefix}_q1 integ ${prefix}_supply from=$rise to=$fall" \
        "meas tran ${prefix}_q2 integ ${prefix}_supply from=$fall to=$stop" \
        "meas tran ${prefix}_i1 find ${prefix}_supply at=$before" \
        "meas tran ${prefix}_i2 find ${prefix}_supply at=$end"]
}

# Times of one point: the two input edges, the end, and the two reading
# times two steps before the second edge and the end, where the previous
# edge has settled and the next has not begun
proc ::whisk::char::times {half step} {
    variable start
    return [lmap value [list $start [expr {$start + $half}] [expr {$start + 2 * $half}] \
            [expr {$start + $half - 2 * $step}] [expr {$start + 2 * $half - 2 * $step}] \
            [expr {$start + 2 * $half + 10 * $step}]] {
        format %.6g $value
    }]
}

# The parameters of one point, set on the loaded models, and its transient
proc ::whisk::char::transient {index point finish} {
    lassign $point slew load half step
    return [list "" "* point $index, slew $slew s, load $load F" \
        "alterparam slew=$slew" "alterparam load=$load" "alterparam half=$half" "reset" \
        "tran $step $finish 0 $step"]
}

# Nodes of one instance: supplies of its own, the side inputs on the high
# node or ground, the driven pin on its own ammeter, and an open node for
# every output
proc ::whisk::char::wiring {cell name vector high {driven ""}} {
    set wiring [dict create VGND 0 VNB 0 VPB b_$name VPWR p_$name]
    if {$driven ne ""} {
        dict set wiring $driven a_$name
    }
    foreach {pin value} $vector {
        dict set wiring $pin [expr {$value ? $high : "0"}]
    }
    foreach output [dict get $cell outputs] {
        dict set wiring $output o_${name}_$output
    }
    return $wiring
}

# Writes the deck of one cell at one corner. Points is a list of {slew
# load half step}.
proc ::whisk::char::deck {corner subckt path cell benches states points limits} {
    set vdd [dict get $corner vdd]
    set middle [format %.6g [expr {$vdd / 2.0}]]
    set low [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]
    set ports [::whisk::spice::ports $path $subckt]
    set pins [concat [dict get $cell inputs] [dict get $cell outputs] VGND VNB VPB VPWR]
    set lines [preamble $corner $subckt $path characterisation $points $limits]

    # ARC BENCHES
    foreach bench $benches {
        set name [dict get $bench name]
        set output [dict get $bench output]
        set wiring [wiring $cell $name [dict get $bench vector] side [dict get $bench pin]]
        dict set wiring $output y_$name
        lappend lines "" \
            "* [dict get $bench pin] to $output, [words [dict get $bench vector]]" \
            "Vp_$name p_$name 0 $vdd" "Vb_$name b_$name 0 $vdd" "Vi_$name in a_$name 0" \
            "X$name [::whisk::spice::nodes $subckt $ports $pins $wiring] $subckt" \
            "Cl_$name y_$name 0 {load}"
    }

    # LEAKAGE STATES
    foreach state $states {
        set name [dict get $state name]
        set wiring [wiring $cell $name [dict get $state vector] h_$name]
        lappend lines "" "* leakage, [words [dict get $state vector]]" \
            "Vp_$name p_$name 0 $vdd" "Vb_$name b_$name 0 $vdd" "Vh_$name h_$name 0 $vdd" \
            "X$name [::whisk::spice::nodes $subckt $ports $pins $wiring] $subckt"
    }

    lappend lines "" ".control" "op"
    foreach state $states {
        set name [dict get $state name]
        lappend lines "let ${name}_power = -$vdd * (i(vp_$name) + i(vb_$name) + i(vh_$name))" \
            "print ${name}_power"
    }

    # GRID POINTS
    set index 0
    foreach point $points {
        lassign $point slew load half step
        lassign [times $half $step] rise fall stop before end finish
        lappend lines {*}[transient $index $point $finish]
        set prints {}
        foreach bench $benches {
            set prefix [dict get $bench name]_p$index
            set name [dict get $bench name]
            set node v(y_$name)

            # The output edge that each input edge gives
            if {[dict get $bench sense] eq "negative_unate"} {
                set edges {rise fall fall rise}
            } else {
                set edges {rise rise fall fall}
            }
            lassign $edges first firstout second secondout
            lappend lines \
                "meas tran ${prefix}_delay_$firstout trig v(in) val=$middle $first=1 targ $node val=$middle $firstout=1" \
                "meas tran ${prefix}_delay_$secondout trig v(in) val=$middle $second=1 targ $node val=$middle $secondout=1" \
                "meas tran ${prefix}_slew_rise trig $node val=$low rise=1 targ $node val=$high rise=1" \
                "meas tran ${prefix}_slew_fall trig $node val=$high fall=1 targ $node val=$low fall=1" \
                {*}[supply $prefix $name $rise $fall $stop $before $end] \
                "meas tran ${prefix}_charge_rise integ i(vi_$name) from=$rise to=$fall" \
                "meas tran ${prefix}_q4 integ i(vi_$name) from=$fall to=$stop" \
                "let ${prefix}_charge_fall = -${prefix}_q4" \
                "meas tran ${prefix}_end_[dict get {rise high fall low} $firstout] find $node at=$before" \
                "meas tran ${prefix}_end_[dict get {rise high fall low} $secondout] find $node at=$end"

            # Supply energy of each half less its leakage; the load's C x
            # VDD^2 is taken off the rising output's half
            set duration [format %.6g $half]
            lappend lines \
                "let ${prefix}_energy_$firstout = -$vdd * (${prefix}_q1 - ${prefix}_i1 * $duration)" \
                "let ${prefix}_energy_$secondout = -$vdd * (${prefix}_q2 - ${prefix}_i2 * $duration)" \
                "let ${prefix}_energy_rise = ${prefix}_energy_rise - $load * $vdd * $vdd"
            foreach figure {energy_rise energy_fall charge_fall} {
                lappend prints ${prefix}_$figure
            }
        }
        lappend lines "print [join $prints { }]"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# STILL DECK

proc ::whisk::char::still_names {benches count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        foreach bench $benches {
            set prefix [dict get $bench name]_p$index
            lappend names ${prefix}_energy_rise ${prefix}_energy_fall
            # ngspice prints measurement names in lower case
            dict for {output level} [dict get $bench levels] {
                foreach edge {rise fall} {
                    lappend names [string tolower ${prefix}_${output}_${edge}]_end_[expr {$level ? "high" : "low"}]
                }
            }
        }
    }
    return $names
}

# Writes the deck of the still benches of one cell at one corner: each
# input edge under a side vector that keeps every output at its rail, every
# output loaded. The energy of an edge is that of the arc benches, without
# a load's C x VDD^2, since no output moves.
proc ::whisk::char::still_deck {corner subckt path cell benches points limits} {
    set vdd [dict get $corner vdd]
    set ports [::whisk::spice::ports $path $subckt]
    set pins [concat [dict get $cell inputs] [dict get $cell outputs] VGND VNB VPB VPWR]
    set lines [preamble $corner $subckt $path "still benches" $points $limits]

    # BENCHES
    foreach bench $benches {
        set name [dict get $bench name]
        set wiring [wiring $cell $name [dict get $bench vector] side [dict get $bench pin]]
        lappend lines "" "* [dict get $bench pin] still, [words [dict get $bench vector]]" \
            "Vp_$name p_$name 0 $vdd" "Vb_$name b_$name 0 $vdd" "Vi_$name in a_$name 0" \
            "X$name [::whisk::spice::nodes $subckt $ports $pins $wiring] $subckt"
        foreach output [dict get $cell outputs] {
            lappend lines "Cl_${name}_$output o_${name}_$output 0 {load}"
        }
    }
    lappend lines "" ".control"

    # POINTS
    set index 0
    foreach point $points {
        lassign $point slew load half step
        lassign [times $half $step] rise fall stop before end finish
        lappend lines {*}[transient $index $point $finish]
        set prints {}
        foreach bench $benches {
            set name [dict get $bench name]
            set prefix ${name}_p$index
            lappend lines {*}[supply $prefix $name $rise $fall $stop $before $end]
            dict for {output level} [dict get $bench levels] {
                set rail [expr {$level ? "high" : "low"}]
                set label [string tolower ${prefix}_$output]
                lappend lines \
                    "meas tran ${label}_rise_end_$rail find v(o_${name}_$output) at=$before" \
                    "meas tran ${label}_fall_end_$rail find v(o_${name}_$output) at=$end"
            }
            set duration [format %.6g $half]
            lappend lines \
                "let ${prefix}_energy_rise = -$vdd * (${prefix}_q1 - ${prefix}_i1 * $duration)" \
                "let ${prefix}_energy_fall = -$vdd * (${prefix}_q2 - ${prefix}_i2 * $duration)"
            lappend prints ${prefix}_energy_rise ${prefix}_energy_fall
        }
        lappend lines "print [join $prints { }]"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# RUNS

proc ::whisk::char::corner {name} {
    set corners [corners]
    if {![dict exists $corners $name]} {
        error "$name is not a corner of signoff/static.limits.toml ([dict keys $corners])"
    }
    return [dict get $corners $name]
}

# Library name of a corner, as the kit spells it: tt_025C_1v80
proc ::whisk::char::label {corner} {
    set temp [dict get $corner temp]
    set vdd [dict get $corner vdd]
    if {$temp != round($temp)} {
        error "temperature $temp is not a whole number of degrees"
    }
    set temp [expr {round($temp)}]
    if {$temp < 0} {
        set degrees n[expr {-$temp}]
    } else {
        set degrees [format %03d $temp]
    }
    set volts [string map {. v} [format %.2f $vdd]]
    return [dict get $corner process]_${degrees}C_$volts
}

proc ::whisk::char::folder {library name corner} {
    variable root
    return [file join $root build $library char $corner $name]
}

# Reads the named figures of a run. A failed run, an error line, a garbled
# or missing figure, an output that did not settle and a slew or input
# charge that is not positive each fail.
proc ::whisk::char::figures {output reason names vdd} {
    variable settled
    set values [::whisk::spice::parse $output $names $reason]
    set faults {}
    dict for {name value} $values {
        if {[string match *_end_high $name] && $value < (1 - $settled) * $vdd
                || [string match *_end_low $name] && $value > $settled * $vdd} {
            lappend faults "$name: the output ends a half cycle at $value V"
        }
        if {[regexp {_(slew_rise|slew_fall|charge_rise|charge_fall)$} $name] && $value <= 0} {
            lappend faults "$name is $value"
        }
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return $values
}

proc ::whisk::char::simulate {folder text names vdd} {
    variable timeout
    lassign [::whisk::spice::simulate $folder $text $timeout] output reason
    if {[catch {figures $output $reason $names $vdd} values]} {
        error "run in $folder:\n$values"
    }
    return $values
}

proc ::whisk::char::slowest {values benches index} {
    set slowest 0
    foreach bench $benches {
        foreach edge {rise fall} {
            set slowest [expr {max($slowest, [dict get $values [dict get $bench name]_p${index}_slew_$edge])}]
        }
    }
    return $slowest
}

# The largest load of the grid: the one into which the cell's slowest edge,
# driven at the ceiling slew, reaches the ceiling. The edge is fitted as a
# straight line through the two probe loads.
proc ::whisk::char::reach {library name corner} {
    variable ceiling
    variable fastest
    variable lightest
    variable heaviest
    variable probes
    set cell [cell $name]
    set subckt ${library}__$name
    set path [netlist $library $name]
    set benches [benches $cell]
    # A probe can lie far past the largest load, where the slowest edge of a
    # weak cell (aoi21_1 at ss) is several ceilings long, so its half cycle
    # is sized for an edge of four ceilings
    set points {}
    foreach load $probes {
        lappend points [list $ceiling $load [half $ceiling $load [expr {$load / 4.0}]] [step $ceiling]]
    }
    set text [deck $corner $subckt $path $cell $benches {} $points \
        [list $fastest $ceiling $lightest $heaviest]]
    set values [simulate [file join [folder $library $name [dict get $corner name]] reach] \
        $text [names $benches {} [llength $points]] [dict get $corner vdd]]

    return [fit [slowest $values $benches 0] [slowest $values $benches 1]]
}

# Load at which a straight line through the slowest edges at the two probe
# loads meets the ceiling
proc ::whisk::char::fit {first second} {
    variable ceiling
    variable lightest
    variable heaviest
    variable probes
    lassign $probes light heavy
    set slope [expr {($second - $first) / ($heavy - $light)}]
    if {$slope <= 0} {
        error "the slowest edge does not grow with load ($first s, then $second s)"
    }
    set largest [expr {$light + ($ceiling - $first) / $slope}]
    if {!($largest > $lightest && $largest <= $heaviest)} {
        error "the slowest edge reaches $ceiling s at [format %.4g $largest] F,\
            outside $lightest to $heaviest F"
    }
    return [floor4 $largest]
}

# The greatest of a figure over the benches of one arc, at one point
proc ::whisk::char::greatest {values benches index figure} {
    set result ""
    foreach bench $benches {
        set value [dict get $values [dict get $bench name]_p${index}_$figure]
        if {$result eq "" || $value > $result} {
            set result $value
        }
    }
    return $result
}

# Characterises one cell at one corner and returns its tables. Each table
# entry of an arc is the greatest over its side vectors, so the table holds
# the slowest side state. A kit cell takes the arcs and the grid of the
# cell whose peer it is.
proc ::whisk::char::run {library name cornername} {
    variable sample
    variable kit
    variable home
    set corner [corner $cornername]
    set vdd [dict get $corner vdd]
    set subckt ${library}__$name
    set path [netlist $library $name]
    if {$library eq $kit} {
        set own [counterpart $library $name]
        set cell [cell $own]
        set grid [borrow [load $home $own $cornername]]
        set largest [lindex [dict get $grid loads] end]
    } else {
        set cell [cell $name]
        set largest [reach $library $name $corner]
        set grid [grid $largest]
    }
    set benches [benches $cell]
    set states [states $cell]
    set energies [energies $library $name $corner $cell $grid $largest]

    set points {}
    foreach slew [dict get $grid slews] {
        foreach load [dict get $grid loads] {
            lappend points [list $slew $load [half $slew $load $largest] [step $slew]]
        }
    }
    set text [deck $corner $subckt $path $cell $benches $states $points [dict get $grid limits]]
    set values [simulate [file join [folder $library $name $cornername] grid] \
        $text [names $benches $states [llength $points]] $vdd]

    # TABLES
    set count [llength [dict get $grid loads]]
    set arcs {}
    foreach arc [arcs $cell] {
        set own {}
        foreach bench $benches {
            if {[dict get $bench pin] eq [dict get $arc pin] && [dict get $bench output] eq [dict get $arc output]} {
                lappend own $bench
            }
        }
        set tables {}
        foreach {table figure} {cell_rise delay_rise cell_fall delay_fall rise_transition slew_rise
                fall_transition slew_fall rise_power energy_rise fall_power energy_fall} {
            set rows {}
            for {set index 0} {$index < [llength $points]} {incr index} {
                if {$index % $count == 0} {
                    lappend rows {}
                }
                lset rows end [concat [lindex $rows end] [greatest $values $own $index $figure]]
            }
            dict set tables $table $rows
        }
        lappend arcs [dict create pin [dict get $arc pin] output [dict get $arc output] \
            sense [dict get $arc sense] tables $tables]
    }

    # INPUT CAPACITANCE AND LEAKAGE
    lassign $sample row column
    set index [expr {$row * $count + $column}]
    set pins {}
    foreach pin [dict get $cell inputs] {
        set own {}
        foreach bench $benches {
            if {[dict get $bench pin] eq $pin} {
                lappend own $bench
            }
        }
        if {![llength $own]} {
            error "$subckt: $pin moves no output, so its capacitance is not measured"
        }
        dict set pins $pin [dict create \
            rise_capacitance [expr {[greatest $values $own $index charge_rise] / $vdd}] \
            fall_capacitance [expr {[greatest $values $own $index charge_fall] / $vdd}]]
    }
    set leakage {}
    foreach state $states {
        set power [dict get $values [dict get $state name]_power]
        if {$power <= 0} {
            error "$subckt: leakage power [words [dict get $state vector]] is $power W"
        }
        lappend leakage [list [dict get $state vector] $power]
    }

    return [dict create library $library cell $name corner $cornername \
        label [label $corner] vdd $vdd temp [dict get $corner temp] \
        process [dict get $corner process] \
        slews [dict get $grid slews] loads [dict get $grid loads] sample $sample \
        pins $pins arcs $arcs leakage $leakage input_power $energies]
}

# Energy of each input edge that moves no output, at every slew of the grid
# and its least load, in a session of its own. The still benches are kept
# out of the grid's deck, where each would be simulated at all 25 points.
proc ::whisk::char::energies {library name corner cell grid largest} {
    variable seconds
    set benches [still_benches $cell]
    set seconds 0.0
    if {![llength $benches]} {
        return {}
    }
    set started [clock milliseconds]
    set load [lindex [dict get $grid loads] 0]
    set slews [dict get $grid slews]
    set points [lmap slew $slews {list $slew $load [half $slew $load $largest] [step $slew]}]
    set text [still_deck $corner ${library}__$name [netlist $library $name] $cell $benches \
        $points [dict get $grid limits]]
    set values [simulate [file join [folder $library $name [dict get $corner name]] still] \
        $text [still_names $benches [llength $points]] [dict get $corner vdd]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set result {}
    foreach bench $benches {
        set entry [dict create pin [dict get $bench pin] vector [dict get $bench vector]]
        foreach edge {rise fall} {
            set row {}
            for {set index 0} {$index < [llength $slews]} {incr index} {
                lappend row [dict get $values [dict get $bench name]_p${index}_energy_$edge]
            }
            dict set entry ${edge}_power $row
        }
        lappend result $entry
    }
    return $result
}

# TABLE FILES

proc ::whisk::char::tables {library name corner} {
    return [file join [folder $library $name $corner] tables.tcl]
}

proc ::whisk::char::save {result} {
    set path [tables [dict get $result library] [dict get $result cell] [dict get $result corner]]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Written by char/char.tcl run; SI units"
    puts $channel [list set tables $result]
    close $channel
    return $path
}

# Reads a table file back into a child interpreter, so nothing in it runs
# in the caller's.
proc ::whisk::char::load {library name corner} {
    variable kit
    set path [tables $library $name $corner]
    set text [contents $path "run make char"]
    set child [interp create -safe]
    try {
        $child eval $text
        set result [$child eval {set tables}]
    } on error message {
        error "$path: $message"
    } finally {
        interp delete $child
    }
    foreach key {library cell corner label vdd temp process slews loads pins arcs leakage input_power} {
        if {![dict exists $result $key]} {
            error "$path: no $key"
        }
    }
    if {[dict get $result cell] ne $name || [dict get $result corner] ne $corner} {
        error "$path: holds [dict get $result cell] at [dict get $result corner]"
    }
    set cell [cell [expr {$library eq $kit ? [counterpart $library $name] : $name}]]
    if {[catch {still_check $result $cell} message]} {
        error "$path: $message"
    }
    return $result
}

# The input-pin energies of a table file hold one entry for each still
# bench of the cell, in the benches' order, with a number at every slew
proc ::whisk::char::still_check {tables cell} {
    set entries [dict get $tables input_power]
    set benches [still_benches $cell]
    set count [llength [dict get $tables slews]]
    set index 0
    foreach bench $benches {
        set pin [dict get $bench pin]
        set vector [dict get $bench vector]
        set where "$pin with [words $vector]"
        set entry [lindex $entries $index]
        if {[catch {dict get $entry pin} found] || [catch {dict get $entry vector} side]
                || $found ne $pin || $side ne $vector} {
            error "no input energy of $where"
        }
        foreach key {rise_power fall_power} {
            if {![dict exists $entry $key]} {
                error "no $key of $where"
            }
            set row [dict get $entry $key]
            if {[llength $row] != $count} {
                error "$key of $where has [llength $row] values, not $count"
            }
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "$key of $where holds \"$value\""
                }
            }
        }
        incr index
    }
    if {[llength $entries] != [llength $benches]} {
        error "[llength $entries] input energies, not [llength $benches]"
    }
}

# MAIN

proc ::whisk::char::main {arguments} {
    set usage "usage: tclsh char/char.tcl corners | label CORNER | run LIBRARY CELL CORNER"
    switch -- [lindex $arguments 0] {
        corners {
            puts [dict keys [corners]]
        }
        label {
            if {[llength $arguments] != 2} {
                error $usage
            }
            puts [label [corner [lindex $arguments 1]]]
        }
        run {
            if {[llength $arguments] != 4} {
                error $usage
            }
            lassign $arguments - library name corner
            set started [clock milliseconds]
            save [run $library $name $corner]
            puts "char: $library $name $corner,\
                [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s\
                ([format %.1f $::whisk::char::seconds] s still benches)"
        }
        default {
            error $usage
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::whisk::char::main $::argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
