package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::tests::paint {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable real [file join $root templates sc8t.tcl]
    source [file join $root whisk paint.tcl]
    variable base [::whisk::template::load $real]

    # Empty three-site cell on the real template, recorded instead of painted
    proc fresh {} {
        variable base
        ::whisk::paint::use_template $base
        set ::whisk::paint::backend ::whisk::paint::record
        ::whisk::paint::set_ports {A VGND VNB VPB VPWR Y}
        ::whisk::paint::begin probe 3
        return
    }

    # Contacts in a column of a band-edge run, and the column's li1
    proc contact_column {kind width args} {
        set diff [::whisk::paint::diffusion $kind 0.28 0.96 $width]
        set box [::whisk::paint::contacts 0.32 $diff {*}$args]
        set count [llength [lsearch -all -index 0 -glob $::whisk::paint::shapes *diffc]]
        return [list $count {*}$box]
    }

    # Bottom and top of the contact column, from the li1 of a side-enclosed column
    proc column {diff} {
        lassign [::whisk::paint::contacts 0.32 $diff -enclose x] left bottom right top
        return [list $bottom $top]
    }

    # Lists of lengths match by value, so 0.68 matches 0.680
    proc same_lengths {expected actual} {
        if {[llength $expected] != [llength $actual]} {
            return 0
        }
        foreach want $expected got $actual {
            if {[string is double -strict $want] && [string is double -strict $got]} {
                if {abs($want - $got) > 1e-9} {
                    return 0
                }
            } elseif {$want ne $got} {
                return 0
            }
        }
        return 1
    }
    customMatch lengths [namespace current]::same_lengths

    # COORDINATES

    test paint-1.1 {a coordinate 0.001 um off the grid fails} -setup fresh -body {
        ::whisk::paint::rect locali 0.231 0 0.4 0.17
    } -returnCodes error -result {coordinate 0.231 is off the 0.005 um grid}

    test paint-1.2 {a y coordinate 0.001 um off the grid fails} -setup fresh -body {
        ::whisk::paint::rect locali 0.23 0 0.4 0.171
    } -returnCodes error -result {coordinate 0.171 is off the 0.005 um grid}

    test paint-1.3 {coordinates on the grid pass} -setup fresh -body {
        ::whisk::paint::rect locali 0.23 0 0.4 0.17
    } -match lengths -result {0.23 0 0.4 0.17}

    test paint-1.4 {an empty rectangle fails} -setup fresh -body {
        ::whisk::paint::rect locali 0.4 0 0.4 0.17
    } -returnCodes error -result {locali rectangle is empty in x: 0.4 to 0.4}

    test paint-1.5 {an inverted rectangle fails} -setup fresh -body {
        ::whisk::paint::rect locali 0 0.17 0.4 0.1
    } -returnCodes error -result {locali rectangle is empty in y: 0.17 to 0.1}

    test paint-1.6 {the record backend keeps shapes in um} -setup fresh -body {
        ::whisk::paint::rect locali 0 0 0.17 0.17
        lassign [lindex $::whisk::paint::shapes end] layer x1 y1 x2 y2
        list $layer [expr {$x2 == 0.17 && $y2 == 0.17}]
    } -result {locali 1}

    test paint-1.7 {the record backend keeps labels in um} -setup fresh -body {
        ::whisk::paint::pin A input {0.06 1.075 0.23 1.245}
        lassign [lindex $::whisk::paint::labels end] layer x1 y1 x2 y2
        list $layer [expr {$x2 == 0.23 && $y2 == 1.245}]
    } -result {locali 1}

    # DIFFUSION

    test paint-2.1 {an nMOS run wider than the band fails} -setup fresh -body {
        ::whisk::paint::diffusion n 0.28 0.96 0.66
    } -returnCodes error -result {n width 0.66 does not fit the band {0.235 0.885}}

    test paint-2.2 {an nMOS run as wide as the band passes} -setup fresh -body {
        ::whisk::paint::diffusion n 0.28 0.96 0.65
    } -match lengths -result {0.28 0.235 0.96 0.885}

    test paint-2.3 {a pMOS run wider than the band fails} -setup fresh -body {
        ::whisk::paint::diffusion p 0.28 0.96 1.01
    } -returnCodes error -result {p width 1.01 does not fit the band {1.485 2.485}}

    test paint-2.4 {a pMOS run as wide as the band passes} -setup fresh -body {
        ::whisk::paint::diffusion p 0.28 0.96 1.00
    } -match lengths -result {0.28 1.485 0.96 2.485}

    test paint-2.5 {a width under the narrowest bin fails} -setup fresh -body {
        ::whisk::paint::diffusion n 0.28 0.96 0.41
    } -returnCodes error -match glob -result {n width 0.41 is under 0.42, *}

    test paint-2.6 {a width at the narrowest bin passes} -setup fresh -body {
        ::whisk::paint::diffusion p 0.28 0.96 0.42
    } -match lengths -result {0.28 2.065 0.96 2.485}

    test paint-2.7 {a width off the 0.01 um grid fails} -setup fresh -body {
        ::whisk::paint::diffusion n 0.28 0.96 0.555
    } -returnCodes error -result {n width 0.555 is off the 0.01 um grid}

    test paint-2.9 {a run placed from its bottom edge inside the band passes} -setup fresh -body {
        ::whisk::paint::diffusion p 0.28 0.96 0.54 1.485
    } -match lengths -result {0.28 1.485 0.96 2.025}

    test paint-2.10 {a run placed one step below its band fails} -setup fresh -body {
        ::whisk::paint::diffusion n 0.28 0.96 0.52 0.23
    } -returnCodes error -result {n run from 0.23 to 0.750 leaves the band {0.235 0.885}}

    test paint-2.11 {a run placed one step past the top of its band fails} -setup fresh -body {
        ::whisk::paint::diffusion p 0.28 0.96 0.54 1.95
    } -returnCodes error -result {p run from 1.95 to 2.490 leaves the band {1.485 2.485}}

    test paint-2.12 {a run placed against the top of its band passes} -setup fresh -body {
        ::whisk::paint::diffusion p 0.28 0.96 0.54 1.945
    } -match lengths -result {0.28 1.945 0.96 2.485}

    test paint-2.8 {an unknown device kind fails} -setup fresh -body {
        ::whisk::paint::diffusion x 0.28 0.96 0.5
    } -returnCodes error -result {device kind x is not n or p}

    # GATES

    test paint-3.1 {a gate one step short of poly.7 from the run's left end fails} -setup fresh -body {
        set ndiff [::whisk::paint::diffusion n 0.28 0.96 0.65]
        set pdiff [::whisk::paint::diffusion p 0.28 0.96 1.00]
        ::whisk::paint::gate 0.525 0.15 $ndiff $pdiff
    } -returnCodes error -match glob -result {gate at 0.525: diffusion * extends less than 0.25 um past it (poly.7)}

    test paint-3.2 {a gate at poly.7 from the run's left end passes} -setup fresh -body {
        set ndiff [::whisk::paint::diffusion n 0.28 0.96 0.65]
        set pdiff [::whisk::paint::diffusion p 0.28 0.96 1.00]
        ::whisk::paint::gate 0.53 0.15 $ndiff $pdiff
    } -match lengths -result {0.53 0.105 0.68 2.615}

    test paint-3.3 {a gate one step short of poly.7 from the run's right end fails} -setup fresh -body {
        set ndiff [::whisk::paint::diffusion n 0.28 0.96 0.65]
        set pdiff [::whisk::paint::diffusion p 0.28 0.96 1.00]
        ::whisk::paint::gate 0.565 0.15 $ndiff $pdiff
    } -returnCodes error -match glob -result {gate at 0.565: * (poly.7)}

    test paint-3.4 {a gate at poly.7 from the run's right end passes} -setup fresh -body {
        set ndiff [::whisk::paint::diffusion n 0.28 0.96 0.65]
        set pdiff [::whisk::paint::diffusion p 0.28 0.96 1.00]
        ::whisk::paint::gate 0.56 0.15 $ndiff $pdiff
    } -match lengths -result {0.56 0.105 0.71 2.615}

    test paint-3.5 {an nMOS-only gate one step short of poly.8 past the run fails} -setup fresh -body {
        ::whisk::paint::band_gate 0.53 0.15 [::whisk::paint::diffusion n 0.28 0.96 0.65] 1.01
    } -returnCodes error -match glob -result {gate at 0.53: poly to 1.01 ends less than 0.13 um past diffusion * (poly.8)}

    test paint-3.6 {an nMOS-only gate reaching poly.8 past the run passes} -setup fresh -body {
        ::whisk::paint::band_gate 0.53 0.15 [::whisk::paint::diffusion n 0.28 0.96 0.65] 1.015
    } -match lengths -result {0.53 0.105 0.68 1.015}

    test paint-3.7 {a pMOS-only gate one step short of poly.8 below the run fails} -setup fresh -body {
        ::whisk::paint::band_gate 0.53 0.15 [::whisk::paint::diffusion p 0.28 0.96 1.00] 1.36
    } -returnCodes error -match glob -result {gate at 0.53: poly to 1.36 ends less than 0.13 um past diffusion * (poly.8)}

    test paint-3.8 {a pMOS-only gate reaching poly.8 below the run passes} -setup fresh -body {
        ::whisk::paint::band_gate 0.53 0.15 [::whisk::paint::diffusion p 0.28 0.96 1.00] 1.355
    } -match lengths -result {0.53 1.355 0.68 2.615}

    test paint-3.9 {a one-band gate keeps poly.7 from the run's end} -setup fresh -body {
        ::whisk::paint::band_gate 0.525 0.15 [::whisk::paint::diffusion n 0.28 0.96 0.65] 1.325
    } -returnCodes error -match glob -result {gate at 0.525: * (poly.7)}

    test paint-3.10 {a one-band gate paints the gate layer of its band only} -setup fresh -body {
        ::whisk::paint::band_gate 0.53 0.15 [::whisk::paint::diffusion p 0.28 0.96 1.00] 1.355
        lmap shape [lrange $::whisk::paint::shapes end-1 end] {lindex $shape 0}
    } -result {poly scpmoshvt}

    test paint-3.13 {an mcon is a contact-sized viali square at its corner} -setup fresh -body {
        ::whisk::paint::mcon 0.32 0.41
        lindex $::whisk::paint::shapes end
    } -match lengths -result {viali 0.32 0.41 0.49 0.58}

    # LABELS THAT ARE NOT PORTS

    test paint-3.11 {a device name is a gate attribute label at the middle of its gate} -setup fresh -body {
        ::whisk::paint::device MR_n 0.53 0.15 [::whisk::paint::diffusion n 0.28 0.96 0.52]
        ::whisk::paint::device MR_p 0.53 0.15 [::whisk::paint::diffusion p 0.28 0.96 0.54]
        list $::whisk::paint::texts $::whisk::paint::labels
    } -result {{{scnmos 0.605 0.495 0.605 0.495 MR_n^} {scpmoshvt 0.605 2.215 0.605 2.215 MR_p^}} {}}

    test paint-3.12 {an inner net label is no port} -setup fresh -body {
        ::whisk::paint::net FN locali {0.3 1.0 0.47 1.2}
        list $::whisk::paint::texts $::whisk::paint::labels
    } -result {{{locali 0.300 1.000 0.470 1.200 FN}} {}}

    # DIFFUSION CONTACTS

    test paint-4.1 {a contact one step short of licon.5a from the run's left end fails} -setup fresh -body {
        ::whisk::paint::contacts 0.315 [::whisk::paint::diffusion n 0.28 0.96 0.65] -rail
    } -returnCodes error -match glob -result {ndiffc column at 0.315: diffusion * encloses it by less than 0.04 um (licon.5a)}

    test paint-4.2 {a contact at licon.5a from the run's left end passes} -setup fresh -body {
        ::whisk::paint::contacts 0.32 [::whisk::paint::diffusion n 0.28 0.96 0.65] -rail
    } -match lengths -result {0.32 0 0.49 0.895}

    test paint-4.3 {a contact one step short of licon.5a from the run's right end fails} -setup fresh -body {
        ::whisk::paint::contacts 0.755 [::whisk::paint::diffusion n 0.28 0.96 0.65] -rail
    } -returnCodes error -match glob -result {ndiffc column at 0.755: * (licon.5a)}

    test paint-4.4 {contact counts of rail columns by run width} -body {
        lmap {kind width} {n 0.42 n 0.55 n 0.65 p 0.87 p 1.00} {
            fresh
            lindex [contact_column $kind $width -rail] 0
        }
    } -result {1 1 2 2 3}

    test paint-4.5 {a column is centred exactly when the centre is on the grid} -setup fresh -body {
        column [::whisk::paint::diffusion n 0.28 0.96 0.65]
    } -match lengths -result {0.305 0.815}

    test paint-4.6 {a column whose centre is off the grid moves down one half step} -setup fresh -body {
        column {0.28 0.235 0.96 0.79}
    } -match lengths -result {0.425 0.595}

    test paint-4.7 {an unknown enclosure direction fails} -setup fresh -body {
        ::whisk::paint::contacts 0.32 [::whisk::paint::diffusion n 0.28 0.96 0.65] -enclose z
    } -returnCodes error -result {contact at 0.32: enclosure direction z is not x or y}

    test paint-4.8 {an unknown option fails} -setup fresh -body {
        ::whisk::paint::contacts 0.32 [::whisk::paint::diffusion n 0.28 0.96 0.65] -join
    } -returnCodes error -result {contact at 0.32: unknown option -join}

    test paint-4.9 {a rail column bounded below the band's top keeps the contacts that fit} -setup fresh -body {
        contact_column n 0.65 -rail -below 0.545
    } -match lengths -result {1 0.32 0 0.49 0.545}

    test paint-4.10 {a rail column bounded one step short of one contact fails} -setup fresh -body {
        contact_column n 0.65 -rail -below 0.54
    } -returnCodes error -result {ndiffc column at 0.32: no contact fits with its li1 below 0.54}

    test paint-4.11 {a column bounded above starts at the bound} -setup fresh -body {
        contact_column p 1.00 -enclose x -above 1.835
    } -match lengths -result {2 0.24 1.835 0.57 2.345}

    test paint-4.12 {a column bounded above one step past its last contact fails} -setup fresh -body {
        contact_column p 1.00 -rail -above 2.35
    } -returnCodes error -result {pdiffc column at 0.32: no contact fits with its li1 above 2.35}

    test paint-4.13 {a bound that is not a number fails} -setup fresh -body {
        contact_column p 1.00 -above 1.8x
    } -returnCodes error -result {contact at 0.32: li1 bound 1.8x is not a number}

    # DEVICES THAT FILL THE BAND

    test paint-5.1 {a pMOS as wide as the band keeps three side-enclosed drain contacts, li.3 clear of VPWR} -setup fresh -body {
        contact_column p 1.00 -enclose x
    } -match lengths -result {3 0.24 1.56 0.57 2.41}

    test paint-5.2 {a pMOS 0.01 um wider than the band fails} -setup fresh -body {
        contact_column p 1.01 -enclose x
    } -returnCodes error -result {p width 1.01 does not fit the band {1.485 2.485}}

    test paint-5.3 {an end-enclosed pMOS drain drops to two contacts to keep li.3 from VPWR} -setup fresh -body {
        contact_column p 1.00
    } -match lengths -result {2 0.32 1.65 0.49 2.32}

    test paint-5.4 {an nMOS as wide as the band keeps two side-enclosed drain contacts} -setup fresh -body {
        contact_column n 0.65 -enclose x
    } -match lengths -result {2 0.24 0.305 0.57 0.815}

    test paint-5.5 {an end-enclosed nMOS drain drops to one contact, raised off VGND} -setup fresh -body {
        contact_column n 0.65
    } -match lengths -result {1 0.32 0.395 0.49 0.725}

    test paint-5.6 {a narrow drain moves down off the centre to keep li.3 from VPWR} -setup fresh -body {
        ::whisk::paint::contacts 0.32 {0.28 2.125 0.96 2.485}
    } -match lengths -result {0.32 2.135 0.49 2.465}

    test paint-5.7 {a pMOS rail column runs its li1 into VPWR} -setup fresh -body {
        contact_column p 1.00 -rail
    } -match lengths -result {3 0.32 1.48 0.49 2.72}

    test paint-5.8 {a column with no room for a contact clear of the rail names the column} -setup fresh -body {
        ::whisk::paint::contacts 0.32 {0.28 0.235 0.96 0.56}
    } -returnCodes error -result {ndiffc column at 0.32: no contact fits with its li1 0.17 um (li.3) from the rail li1 at 0.085}

    test paint-5.9 {a run too narrow for any contact fails} -setup fresh -body {
        ::whisk::paint::contacts 0.32 {0.28 1.5 0.96 1.78} -rail
    } -returnCodes error -result {pdiffc column at 0.32: no room in a run of width 0.280}

    # LI1 BESIDE THE RAILS

    test paint-6.1 {a strap one grid step inside li.3 of VPWR fails} -setup fresh -body {
        ::whisk::paint::li 0.6 1.5 0.77 2.47 "Y strap"
    } -returnCodes error -result {Y strap: li1 at y 2.47 is 0.165 um from the VPWR rail li1, under 0.17 um (li.3)}

    test paint-6.2 {a strap at li.3 from VPWR passes} -setup fresh -body {
        ::whisk::paint::li 0.6 1.5 0.77 2.465 "Y strap"
    } -match lengths -result {0.6 1.5 0.77 2.465}

    test paint-6.3 {a strap one grid step inside li.3 of VGND fails} -setup fresh -body {
        ::whisk::paint::li 0.6 0.25 0.77 0.9 "Y strap"
    } -returnCodes error -result {Y strap: li1 at y 0.25 is 0.165 um from the VGND rail li1, under 0.17 um (li.3)}

    test paint-6.4 {a strap at li.3 from VGND passes} -setup fresh -body {
        ::whisk::paint::li 0.6 0.255 0.77 0.9
    } -match lengths -result {0.6 0.255 0.77 0.9}

    test paint-6.5 {a strap that meets the rail li1 joins it} -setup fresh -body {
        list [::whisk::paint::li 0.6 1.5 0.77 2.635] [::whisk::paint::li 0.6 0.085 0.77 0.9]
    } -match lengths -result {{0.6 1.5 0.77 2.635} {0.6 0.085 0.77 0.9}}

    test paint-6.6 {a gate contact is held to li.3 as well} -setup fresh -body {
        set ::whisk::paint::template [dict replace $::whisk::paint::template npc {0.15 1.345}]
        ::whisk::paint::gate_contact 0.175 0.25 {0.53 0.105 0.68 2.615}
    } -returnCodes error -result {gate contact at 0.175: li1 at y 0.25 is 0.165 um from the VGND rail li1, under 0.17 um (li.3)}

    # GATE CONTACTS

    test paint-7.1 {a gate contact one step below the npc enclosure fails} -setup fresh -body {
        ::whisk::paint::gate_contact 0.175 1.07 {0.53 0.105 0.68 2.615}
    } -returnCodes error -result {gate contact at 1.07: the npc band {0.975 1.345} encloses it by less than 0.1 um (npc.4)}

    test paint-7.2 {a gate contact one step above the npc enclosure fails} -setup fresh -body {
        ::whisk::paint::gate_contact 0.175 1.08 {0.53 0.105 0.68 2.615}
    } -returnCodes error -match glob -result {gate contact at 1.08: * (npc.4)}

    test paint-7.3 {a gate contact enclosed by npc.4 passes} -setup fresh -body {
        ::whisk::paint::gate_contact 0.175 1.075 {0.53 0.105 0.68 2.615}
    } -match lengths -result {0.095 1.075 0.425 1.245}

    test paint-7.4 {an end-enclosed gate contact keeps its li1 one contact wide} -setup fresh -body {
        ::whisk::paint::gate_contact 0.81 1.075 {0.83 0.105 0.98 2.615} y
    } -match lengths -result {0.81 0.995 0.98 1.325}

    test paint-7.5 {an unknown gate contact enclosure fails} -setup fresh -body {
        ::whisk::paint::gate_contact 0.81 1.075 {0.83 0.105 0.98 2.615} z
    } -returnCodes error -result {gate contact at 0.81: enclosure direction z is not x or y}

    # PINS

    test paint-8.1 {a pin one step right of a grid point fails} -setup fresh -body {
        ::whisk::paint::pin A input {0.235 1.075 0.405 1.245}
    } -returnCodes error -match glob -result {pin A * covers no point of the pin grid}

    test paint-8.2 {a pin one step above a grid point fails} -setup fresh -body {
        ::whisk::paint::pin A input {0.06 1.195 0.23 1.365}
    } -returnCodes error -match glob -result {pin A * covers no point of the pin grid}

    test paint-8.3 {a pin whose edge touches a grid point passes} -setup fresh -body {
        ::whisk::paint::pin A input {0.06 1.075 0.23 1.245}
        lmap label $::whisk::paint::labels {lrange $label 5 end}
    } -result {{A 1 input signal}}

    test paint-8.4 {a pin that is not a port of the cell fails} -setup fresh -body {
        ::whisk::paint::pin Z input {0.06 1.075 0.23 1.245}
    } -returnCodes error -result {port Z is not in the cell's port list {A VGND VNB VPB VPWR Y}}

    test paint-8.5 {a pin without a rectangle fails} -setup fresh -body {
        ::whisk::paint::pin A input
    } -returnCodes error -result {pin A has no rectangle}

    # CELL SCRIPTS

    # Runs a script in its own interpreter, as build.tcl runs it, and compares
    # the labels as {name number} in number order with the cell's ports
    proc check_cell {name} {
        variable root
        variable real
        set child [interp create]
        try {
            $child eval [list source [file join $root whisk paint.tcl]]
            $child eval [list source [file join $root cells cells.tcl]]
            $child eval [list ::whisk::paint::use_template [::whisk::template::load $real]]
            $child eval {set ::whisk::paint::backend ::whisk::paint::record}
            set ports [$child eval [list cell_ports [$child eval {set cells}] $name]]
            $child eval [list ::whisk::paint::set_ports $ports]
            $child eval [list source [file join $root cells $name $name.tcl]]
            $child eval ::whisk::paint::finish
            set labels [$child eval {set ::whisk::paint::labels}]
        } finally {
            interp delete $child
        }
        set numbered [lsort -unique [lmap label $labels {lrange $label 5 6}]]
        set numbered [lsort -integer -index 1 $numbered]
        set expected {}
        set number 0
        foreach port $ports {
            lappend expected [list $port [incr number]]
        }
        if {$numbered ne $expected} {
            return "labels {$numbered}, ports {$expected}"
        }
        return ok
    }

    variable table [interp create]
    $table eval [list source [file join $root cells cells.tcl]]
    variable names [$table eval {dict keys $cells}]
    interp delete $table

    variable name
    foreach name $names {
        if {[file exists [file join $root cells $name $name.tcl]]} {
            test paint-9.$name "cell $name labels exactly its ports, in port order" -body {
                check_cell $name
            } -result ok
        }
    }

    cleanupTests
}
namespace delete ::tests::paint
