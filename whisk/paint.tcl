namespace eval ::whisk::paint {
    variable template {}
    variable cell {}
    variable width 0
    variable shapes {}
    variable labels {}
    variable texts {}
    variable ports {}
    variable backend ::whisk::paint::magic
    variable scale 200                     ;# Magic internal units per um (5 nm)
    variable wmin 0.42                     ;# narrowest nfet_01v8 and pfet_01v8_hvt bin
}

source [file join [file dirname [info script]] template.tcl]

proc ::whisk::paint::use_template {value} {
    variable template
    set template $value
}

proc ::whisk::paint::get {key} {
    variable template
    if {![dict exists $template $key]} {
        error "no template loaded, or it has no $key"
    }
    return [dict get $template $key]
}

proc ::whisk::paint::rule {name} {
    return [::whisk::kitrules::value $name]
}

# COORDINATES

proc ::whisk::paint::grid_steps {value step what} {
    if {![string is double -strict $value]} {
        error "$what $value is not a number"
    }
    set steps [expr {$value / $step}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        error "$what $value is off the $step um grid"
    }
    return $whole
}

proc ::whisk::paint::to_internal {value} {
    variable scale
    set grid [get grid]
    return [expr {[grid_steps $value $grid "coordinate"] * round($grid * $scale)}]
}

proc ::whisk::paint::snap_down {value} {
    set grid [get grid]
    return [format %.3f [expr {floor($value / $grid + 1e-6) * $grid}]]
}

# BACKENDS

proc ::whisk::paint::magic {action args} {
    switch -- $action {
        begin {
            lassign $args name
            # load of a new cell name reports an empty error; check the result
            catch {magic::load $name -silent}
            if {[magic::cellname list self] ne $name} {
                error "Magic could not open a new cell $name"
            }
            magic::units internal
            magic::snap internal

            # The tech file locks the standard-cell device types
            magic::tech unlock [get nmos_layer]
            magic::tech unlock [get pmos_layer]
        }
        paint {
            lassign $args layer x1 y1 x2 y2
            magic::box values $x1 $y1 $x2 $y2
            magic::paint $layer
        }
        label {
            lassign $args layer x1 y1 x2 y2 name number class use
            magic::box values $x1 $y1 $x2 $y2
            magic::label $name FreeSans 0.1um 0 0 0 c $layer
            magic::port make $number
            magic::port $name class $class
            magic::port $name use $use
        }
        text {
            lassign $args layer x1 y1 x2 y2 name
            magic::box values $x1 $y1 $x2 $y2
            magic::label $name FreeSans 0.1um 0 0 0 c $layer
        }
        property {
            lassign $args key value
            # Mask hints take their rectangles as separate arguments
            if {[string match MASKHINTS_* $key]} {
                magic::property $key {*}$value
            } else {
                magic::property $key $value
            }
        }
        default {
            error "unknown paint action $action"
        }
    }
}

proc ::whisk::paint::microns {args} {
    variable scale
    return [lmap value $args {format %.3f [expr {double($value) / $scale}]}]
}

# Paints nothing; rect keeps every shape in um, and labels are kept here
# in um, for tests and for tools that read the drawing
proc ::whisk::paint::record {action args} {
    variable labels
    variable texts
    switch -- $action {
        begin {}
        paint {}
        label {
            lassign $args layer x1 y1 x2 y2 name number class use
            lappend labels [list $layer {*}[microns $x1 $y1 $x2 $y2] $name $number $class $use]
        }
        text {
            lassign $args layer x1 y1 x2 y2 name
            lappend texts [list $layer {*}[microns $x1 $y1 $x2 $y2] $name]
        }
        property {}
        default {
            error "unknown paint action $action"
        }
    }
}

# PRIMITIVES

proc ::whisk::paint::rect {layer x1 y1 x2 y2} {
    variable backend
    variable shapes
    foreach {low high axis} [list $x1 $x2 x $y1 $y2 y] {
        if {[to_internal $low] >= [to_internal $high]} {
            error "$layer rectangle is empty in $axis: $low to $high"
        }
    }
    $backend paint $layer [to_internal $x1] [to_internal $y1] [to_internal $x2] [to_internal $y2]
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
    return [list $x1 $y1 $x2 $y2]
}

proc ::whisk::paint::begin {name sites} {
    variable backend
    variable cell
    variable width
    variable shapes
    variable labels
    variable texts
    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell $name: $sites is not a number of sites"
    }
    set cell [get library]__$name
    set width [format %.3f [expr {$sites * [get site_width]}]]
    set shapes {}
    set labels {}
    set texts {}
    $backend begin $cell
    return $cell
}

# RAILS AND WELLS

proc ::whisk::paint::rails {} {
    variable width
    set height [get row_height]
    set metal [expr {[get rail_met1] / 2.0}]
    set local [expr {[get rail_li1] / 2.0}]
    set via [rule ct.1]
    foreach y [list 0 $height] {
        rect metal1 0 [expr {$y - $metal}] $width [expr {$y + $metal}]
        rect locali 0 [expr {$y - $local}] $width [expr {$y + $local}]
        for {set x [get pin_x0]} {$x < $width} {set x [expr {$x + [get site_width]}]} {
            rect viali [expr {$x - $via / 2}] [expr {$y - $via / 2}] \
                [expr {$x + $via / 2}] [expr {$y + $via / 2}]
        }
    }
}

proc ::whisk::paint::wells {} {
    variable backend
    variable width
    variable scale
    set overhang [get well_overhang]
    lassign [get nwell] low high
    rect nwell [expr {-$overhang}] $low [expr {$width + $overhang}] $high

    # pwell carries the VNB label only; Magic writes no GDS layer for it
    lassign [get nband] band_low band_high
    rect pwell 0 [expr {-[get rail_li1] / 2.0}] $width [expr {$low - [rule diff/tap.9]}]

    # Implants, the hvt marker and the poly-contact cut as whole-width bands, so abutting cells
    # and taps see one edge height and no narrow gaps at the cell ends
    foreach {hint key} {MASKHINTS_NSDM nsdm MASKHINTS_PSDM psdm MASKHINTS_HVTP hvtp MASKHINTS_NPC npc} {
        lassign [get $key] y1 y2
        $backend property $hint "0 [to_internal $y1] [to_internal $width] [to_internal $y2]"
    }
}

proc ::whisk::paint::finish {} {
    variable backend
    variable width
    $backend property FIXED_BBOX "0 0 [to_internal $width] [to_internal [get row_height]]"
    $backend property LEFclass CORE
    $backend property LEFsite [get site]
    $backend property LEFsymmetry "X Y R90"
}

# DEVICES

proc ::whisk::paint::band {kind} {
    switch -- $kind {
        n { return [get nband] }
        p { return [get pband] }
        default { error "device kind $kind is not n or p" }
    }
}

# X of each column of a diffusion run that starts at x0, packed at the
# rule spacings. Pattern holds c (contact) and g (gate); the result is
# the run's left edge, each column's left edge and the run's right edge.
proc ::whisk::paint::columns {x0 length pattern} {
    set result [list $x0]
    set x $x0
    set previous ""
    foreach column $pattern {
        switch -- $column {
            c {
                set space [expr {$previous eq "g" ? [rule licon.11] : [rule licon.5a]}]
                set size [rule licon.1]
            }
            g {
                switch -- $previous {
                    c { set space [rule licon.11] }
                    g { set space [rule poly.2] }
                    default { set space [rule poly.7] }
                }
                set size $length
            }
            default {
                error "column kind $column is not c or g"
            }
        }
        set x [format %.3f [expr {$x + $space}]]
        lappend result $x
        set x [format %.3f [expr {$x + $size}]]
        set previous $column
    }
    if {$previous eq ""} {
        error "a diffusion run needs at least one column"
    }
    set end [expr {$previous eq "c" ? [rule licon.5a] : [rule poly.7]}]
    lappend result [format %.3f [expr {$x + $end}]]
    return $result
}

# A diffusion run of width w, against the band's outer edge, or from
# bottom up where the run must sit elsewhere in its band
proc ::whisk::paint::diffusion {kind x1 x2 w {bottom ""}} {
    variable wmin
    lassign [band $kind] low high
    grid_steps $w [get width_grid] "$kind width"
    if {$w < $wmin - 1e-9} {
        error "$kind width $w is under $wmin, where the kit has no model bin"
    }
    if {$w > $high - $low + 1e-9} {
        error "$kind width $w does not fit the band {$low $high}"
    }
    if {$bottom ne ""} {
        set y1 $bottom
        set y2 [format %.3f [expr {$bottom + $w}]]
        if {$y1 < $low - 1e-9 || $y2 > $high + 1e-9} {
            error "$kind run from $y1 to $y2 leaves the band {$low $high}"
        }
    } elseif {$kind eq "n"} {
        set y1 $low
        set y2 [format %.3f [expr {$low + $w}]]
    } else {
        set y1 [format %.3f [expr {$high - $w}]]
        set y2 $high
    }
    return [rect ${kind}diffusion $x1 $y1 $x2 $y2]
}

# A gate column needs poly.7 of its run on either side
proc ::whisk::paint::gate_room {x x2 diff} {
    lassign $diff dx1 dy1 dx2 dy2
    if {$x - $dx1 < [rule poly.7] - 1e-9 || $dx2 - $x2 < [rule poly.7] - 1e-9} {
        error "gate at $x: diffusion {$diff} extends less than [rule poly.7] um past it (poly.7)"
    }
}

proc ::whisk::paint::run_kind {diff} {
    return [expr {[lindex $diff 1] < [lindex [get nwell] 0] ? "n" : "p"}]
}

# A poly column over both runs, with the gate layers where it crosses them
proc ::whisk::paint::gate {x length ndiff pdiff} {
    set x2 [format %.3f [expr {$x + $length}]]
    set overhang [rule poly.8]
    set bottom [format %.3f [expr {[lindex $ndiff 1] - $overhang}]]
    set top [format %.3f [expr {[lindex $pdiff 3] + $overhang}]]
    foreach diff [list $ndiff $pdiff] {
        gate_room $x $x2 $diff
    }
    rect poly $x $bottom $x2 $top
    rect [get nmos_layer] $x [lindex $ndiff 1] $x2 [lindex $ndiff 3]
    rect [get pmos_layer] $x [lindex $pdiff 1] $x2 [lindex $pdiff 3]
    return [list $x $bottom $x2 $top]
}

# A poly column over one run only, from its end cap on the rail side into
# the gap as far as reach, where a gate contact or a poly bar meets it
proc ::whisk::paint::band_gate {x length diff reach} {
    set x2 [format %.3f [expr {$x + $length}]]
    set overhang [rule poly.8]
    gate_room $x $x2 $diff
    lassign $diff dx1 dy1 dx2 dy2
    if {[run_kind $diff] eq "n"} {
        set bottom [format %.3f [expr {$dy1 - $overhang}]]
        set top $reach
        set layer [get nmos_layer]
        set short [expr {$reach < $dy2 + $overhang - 1e-9}]
    } else {
        set bottom $reach
        set top [format %.3f [expr {$dy2 + $overhang}]]
        set layer [get pmos_layer]
        set short [expr {$reach > $dy1 - $overhang + 1e-9}]
    }
    if {$short} {
        error "gate at $x: poly to $reach ends less than $overhang um past diffusion {$diff} (poly.8)"
    }
    rect poly $x $bottom $x2 $top
    rect $layer $x $dy1 $x2 $dy2
    return [list $x $bottom $x2 $top]
}

# LABELS THAT ARE NOT PORTS

# The schematic's name of the device whose gate is at x in a run, as a
# gate attribute label (name^), so extraction names the device alike. The
# label is a point in the gate, because Magic makes no port of a label box
# that holds another label.
proc ::whisk::paint::device {name x length diff} {
    variable backend
    set layer [get [run_kind $diff]mos_layer]
    set x [to_internal [snap_down [expr {$x + $length / 2.0}]]]
    set y [to_internal [snap_down [expr {([lindex $diff 1] + [lindex $diff 3]) / 2.0}]]]
    $backend text $layer $x $y $x $y $name^
}

# An inner net named as in the schematic, on a rectangle of its layer
proc ::whisk::paint::net {name layer box} {
    variable backend
    lassign $box x1 y1 x2 y2
    $backend text $layer [to_internal $x1] [to_internal $y1] [to_internal $x2] [to_internal $y2] $name
}

# Edges of the rail li1 that faces a band: the top of VGND's for the nMOS
# band, the bottom of VPWR's for the pMOS band
proc ::whisk::paint::rail_edge {kind} {
    set half [expr {[get rail_li1] / 2.0}]
    switch -- $kind {
        n { return [format %.3f $half] }
        p { return [format %.3f [expr {[get row_height] - $half}]] }
        default { error "device kind $kind is not n or p" }
    }
}

# A column of diffusion contacts at x, as many as fit, centred on the run
# where they can be. Its li1 encloses the column by li.5 at the ends (y) or
# at the sides (x). A column given -rail has its li1 carried on to the rail
# of its band. Any other column keeps its li1 li.3 from that rail's li1, so
# it may hold fewer contacts or sit off the centre of the run. -above and
# -below bound the column's li1 in y, where a trunk or a gate pad must
# pass its end.
proc ::whisk::paint::contacts {x diff args} {
    set enclose y
    set to_rail 0
    set above {}
    set below {}
    for {set index 0} {$index < [llength $args]} {incr index} {
        switch -- [lindex $args $index] {
            -enclose { set enclose [lindex $args [incr index]] }
            -rail { set to_rail 1 }
            -above { set above [lindex $args [incr index]] }
            -below { set below [lindex $args [incr index]] }
            default { error "contact at $x: unknown option [lindex $args $index]" }
        }
    }
    foreach bound [list $above $below] {
        if {$bound ne "" && ![string is double -strict $bound]} {
            error "contact at $x: li1 bound $bound is not a number"
        }
    }
    if {$enclose ni {x y}} {
        error "contact at $x: enclosure direction $enclose is not x or y"
    }
    lassign $diff dx1 dy1 dx2 dy2
    set kind [run_kind $diff]
    set layer ${kind}diffc
    set what "$layer column at $x"
    set size [rule licon.1]
    set space [rule licon.2]
    set end [rule licon.5c]
    set side [rule licon.5a]
    set li [rule li.5]
    set x2 [format %.3f [expr {$x + $size}]]
    if {$x - $dx1 < $side - 1e-9 || $dx2 - $x2 < $side - 1e-9} {
        error "$what: diffusion {$diff} encloses it by less than $side um (licon.5a)"
    }

    # Room for the contacts, less the rail spacing of a column off the rail
    set low [expr {$dy1 + $end}]
    set high [expr {$dy2 - $end}]
    set li_end [expr {$enclose eq "y" ? $li : 0}]
    set rail [rail_edge $kind]
    if {!$to_rail} {
        set keep [expr {[rule li.3] + $li_end}]
        if {$kind eq "n"} {
            set low [expr {max($low, $rail + $keep)}]
        } else {
            set high [expr {min($high, $rail - $keep)}]
        }
    }
    if {$above ne ""} {
        set low [expr {max($low, $above + $li_end)}]
    }
    if {$below ne ""} {
        set high [expr {min($high, $below - $li_end)}]
    }
    if {$dy2 - $dy1 - 2 * $end < $size - 1e-9} {
        error "$what: no room in a run of width [format %.3f [expr {$dy2 - $dy1}]]"
    }
    set count [expr {int(floor(($high - $low + $space) / ($size + $space) + 1e-6))}]
    if {$count < 1} {
        set bounds {}
        foreach side {above below} {
            if {[set $side] ne ""} {
                lappend bounds "$side [set $side]"
            }
        }
        if {[llength $bounds]} {
            error "$what: no contact fits with its li1 [join $bounds { and }]"
        }
        error "$what: no contact fits with its li1 [rule li.3] um (li.3) from the rail li1 at $rail"
    }
    set span [expr {$count * $size + ($count - 1) * $space}]
    set y [snap_down [expr {($dy1 + $dy2 - $span) / 2.0}]]
    if {$y < $low - 1e-9} {
        set y [format %.3f $low]
    } elseif {$y + $span > $high + 1e-9} {
        set y [format %.3f [expr {$high - $span}]]
    }

    set first $y
    for {set i 0} {$i < $count} {incr i} {
        rect $layer $x $y $x2 [format %.3f [expr {$y + $size}]]
        set y [format %.3f [expr {$y + $size + $space}]]
    }
    set last [format %.3f [expr {$y - $space}]]
    if {$enclose eq "y"} {
        set box [list $x [format %.3f [expr {$first - $li}]] $x2 [format %.3f [expr {$last + $li}]]]
    } else {
        set box [list [format %.3f [expr {$x - $li}]] $first [format %.3f [expr {$x2 + $li}]] $last]
    }
    if {$to_rail} {
        if {$kind eq "n"} {
            lset box 1 0
        } else {
            lset box 3 [get row_height]
        }
    }
    return [li {*}$box $what]
}

# A poly contact with its poly and li1 pads; the poly pad reaches the gate
# column at gate_x (the column's left or right edge, whichever is farther).
# The li1 pad encloses the contact at the sides (x) by default, or at the
# ends (y), which keeps it one contact wide so that a strap can pass.
proc ::whisk::paint::gate_contact {x y gate {enclose x}} {
    if {$enclose ni {x y}} {
        error "gate contact at $x: enclosure direction $enclose is not x or y"
    }
    set size [rule licon.1]
    set x2 [format %.3f [expr {$x + $size}]]
    set y2 [format %.3f [expr {$y + $size}]]
    lassign [get npc] npc_low npc_high
    set cut [rule npc.4]
    if {$y - $npc_low < $cut - 1e-9 || $npc_high - $y2 < $cut - 1e-9} {
        error "gate contact at $y: the npc band {$npc_low $npc_high} encloses it by less than $cut um (npc.4)"
    }
    set poly_side [rule licon.8]
    set poly_end [rule licon.8a]
    lassign $gate gx1 gy1 gx2 gy2
    set px1 [format %.3f [expr {min($x - $poly_side, $gx1)}]]
    set px2 [format %.3f [expr {max($x2 + $poly_side, $gx2)}]]
    rect poly $px1 [format %.3f [expr {$y - $poly_end}]] $px2 [format %.3f [expr {$y2 + $poly_end}]]
    rect polycont $x $y $x2 $y2
    set li [rule li.5]
    if {$enclose eq "y"} {
        return [li $x [format %.3f [expr {$y - $li}]] $x2 [format %.3f [expr {$y2 + $li}]] "gate contact at $x"]
    }
    return [li [format %.3f [expr {$x - $li}]] $y [format %.3f [expr {$x2 + $li}]] $y2 "gate contact at $x"]
}

# An mcon with its lower left corner at x y
proc ::whisk::paint::mcon {x y} {
    set size [rule ct.1]
    return [rect viali $x $y [format %.3f [expr {$x + $size}]] [format %.3f [expr {$y + $size}]]]
}

# li1 that either joins a rail's li1 or keeps li.3 from it
proc ::whisk::paint::li {x1 y1 x2 y2 {what li1}} {
    set space [rule li.3]
    set bottom [rail_edge n]
    set top [rail_edge p]
    if {$y1 > $bottom + 1e-9 && $y1 - $bottom < $space - 1e-9} {
        error "$what: li1 at y $y1 is [format %.3f [expr {$y1 - $bottom}]] um from the VGND rail li1, under $space um (li.3)"
    }
    if {$y2 < $top - 1e-9 && $top - $y2 < $space - 1e-9} {
        error "$what: li1 at y $y2 is [format %.3f [expr {$top - $y2}]] um from the VPWR rail li1, under $space um (li.3)"
    }
    return [rect locali $x1 $y1 $x2 $y2]
}

# PORTS

proc ::whisk::paint::set_ports {names} {
    variable ports
    set ports $names
}

proc ::whisk::paint::port_number {name} {
    variable ports
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "port $name is not in the cell's port list {$ports}"
    }
    return [expr {$index + 1}]
}

# A signal pin: li1 labels on the given rectangles of its net, one of
# which covers a point of the pin grid
proc ::whisk::paint::pin {name direction args} {
    variable backend
    variable width
    if {[llength $args] == 0} {
        error "pin $name has no rectangle"
    }
    set pitch_x [get site_width]
    set pitch_y [get track_pitch]
    set covered 0
    foreach box $args {
        if {[llength $box] != 4} {
            error "pin $name: {$box} is not a rectangle"
        }
        lassign $box x1 y1 x2 y2
        for {set x [get pin_x0]} {$x < $width} {set x [expr {$x + $pitch_x}]} {
            for {set y [get pin_y0]} {$y < [get row_height]} {set y [expr {$y + $pitch_y}]} {
                if {$x >= $x1 - 1e-9 && $x <= $x2 + 1e-9 && $y >= $y1 - 1e-9 && $y <= $y2 + 1e-9} {
                    set covered 1
                }
            }
        }
    }
    if {!$covered} {
        error "pin $name {$args} covers no point of the pin grid"
    }
    foreach box $args {
        lassign $box x1 y1 x2 y2
        $backend label locali [to_internal $x1] [to_internal $y1] [to_internal $x2] [to_internal $y2] \
            $name [port_number $name] $direction signal
    }
}

# Supply ports: rails labelled whole on met1, bodies on the wells
proc ::whisk::paint::supplies {} {
    variable backend
    variable width
    set height [get row_height]
    set metal [expr {[get rail_met1] / 2.0}]
    set via [expr {[rule ct.1] / 2.0}]
    set x [get pin_x0]
    set ports [list \
        VGND metal1 0 [expr {-$metal}] $width $metal ground \
        VNB pwell [expr {$x - $via}] [expr {-$via}] [expr {$x + $via}] $via ground \
        VPB nwell [expr {$x - $via}] [expr {$height - $via}] [expr {$x + $via}] [expr {$height + $via}] power \
        VPWR metal1 0 [expr {$height - $metal}] $width [expr {$height + $metal}] power]
    foreach {name layer x1 y1 x2 y2 use} $ports {
        $backend label $layer [to_internal $x1] [to_internal $y1] [to_internal $x2] [to_internal $y2] \
            $name [port_number $name] bidirectional $use
    }
}
