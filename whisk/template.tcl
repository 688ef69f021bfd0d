source [file join [file dirname [info script]] kitrules.tcl]

namespace eval ::whisk::template {
    variable keys {
        name library grid width_grid site site_width row_height track_pitch
        pin_x0 pin_y0 rail_met1 rail_li1 nband pband nwell well_overhang
        nsdm psdm hvtp npc nmos pmos nmos_layer pmos_layer
    }
    variable lengths {
        grid width_grid site_width row_height track_pitch pin_x0 pin_y0
        rail_met1 rail_li1 nband pband nwell well_overhang nsdm psdm hvtp npc
    }
}

# Multiple of a grid step, to 1e-6 um
proc ::whisk::template::on_grid {value step} {
    set steps [expr {$value / $step}]
    return [expr {abs($steps - round($steps)) < 1e-6 / $step}]
}

proc ::whisk::template::load {path} {
    if {![file readable $path]} {
        error "template $path: cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Evaluate in a safe interpreter so a template can only set values
    set sandbox [interp create -safe]
    set failed [catch {
        $sandbox eval $text
        $sandbox eval {set template}
    } result]
    interp delete $sandbox
    if {$failed} {
        error "template $path: $result"
    }
    check $path $result
    return $result
}

proc ::whisk::template::check {path template} {
    variable keys
    variable lengths

    if {[catch {dict size $template}]} {
        error "template $path: not a list of key and value pairs"
    }
    foreach key $keys {
        if {![dict exists $template $key]} {
            error "template $path: missing $key"
        }
    }
    foreach key [dict keys $template] {
        if {$key ni $keys} {
            error "template $path: unknown key $key"
        }
    }

    # LENGTHS
    set grid [dict get $template grid]
    if {![string is double -strict $grid] || $grid <= 0} {
        error "template $path: grid $grid is not a positive length"
    }
    foreach key $lengths {
        set values [dict get $template $key]
        set count [expr {$key in {nband pband nwell nsdm psdm hvtp npc} ? 2 : 1}]
        if {[llength $values] != $count} {
            error "template $path: $key needs $count values, has {$values}"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "template $path: $key value $value is not a number"
            }
            if {![on_grid $value $grid]} {
                error "template $path: $key value $value is off the $grid um grid"
            }
        }
        if {$count == 2 && [lindex $values 0] >= [lindex $values 1]} {
            error "template $path: $key {$values} is empty"
        }
    }

    # ROW
    dict with template {
        if {![on_grid $row_height $track_pitch]} {
            error "template $path: row height $row_height is not a whole number of $track_pitch um tracks"
        }
        if {![on_grid $width_grid $grid]} {
            error "template $path: width grid $width_grid is off the $grid um grid"
        }
        lassign $nband n_low n_high
        lassign $pband p_low p_high
        lassign $nwell well_low well_high
        set rail_edge [expr {$rail_li1 / 2.0}]
        if {$n_low <= $rail_edge + 1e-9} {
            error "template $path: nMOS band starts at $n_low, under the VGND rail"
        }
        if {$p_high >= $row_height - $rail_edge - 1e-9} {
            error "template $path: pMOS band ends at $p_high, under the VPWR rail"
        }
        if {$n_high >= $p_low} {
            error "template $path: nMOS band {$nband} reaches the pMOS band {$pband}"
        }
        set rules [::whisk::kitrules::get]
        set well_to_ndiff [dict get $rules diff/tap.9]
        set well_over_pdiff [dict get $rules diff/tap.8]
        if {$well_low - $n_high < $well_to_ndiff - 1e-9} {
            error "template $path: nwell edge $well_low is closer than $well_to_ndiff um to the nMOS band (diff/tap.9)"
        }
        if {$p_low - $well_low < $well_over_pdiff - 1e-9} {
            error "template $path: nwell edge $well_low encloses the pMOS band by less than $well_over_pdiff um (diff/tap.8)"
        }
        if {$well_high - $p_high < $well_over_pdiff - 1e-9} {
            error "template $path: nwell top $well_high encloses the pMOS band by less than $well_over_pdiff um (diff/tap.8)"
        }
        if {[lindex $npc 0] < $n_high || [lindex $npc 1] > $p_low} {
            error "template $path: npc {$npc} reaches into a diffusion band"
        }
        if {[lindex $nsdm 1] > [lindex $psdm 0]} {
            error "template $path: nsdm {$nsdm} overlaps psdm {$psdm}"
        }
    }
    return $template
}
