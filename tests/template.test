package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::tests::template {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root whisk kitrules.tcl]
    source [file join $root whisk template.tcl]

    variable cases [file join $root tests cases template]
    variable real [file join $root templates sc8t.tcl]
    variable base [::whisk::template::load $real]

    # LIMITS OF THE REAL TEMPLATE
    variable grid [dict get $base grid]
    variable rail_edge [expr {[dict get $base rail_li1] / 2.0}]
    variable height [dict get $base row_height]
    variable pitch [dict get $base track_pitch]
    variable well_to_ndiff [::whisk::kitrules::value diff/tap.9]
    variable well_over_pdiff [::whisk::kitrules::value diff/tap.8]
    lassign [dict get $base nband] n_low n_high
    lassign [dict get $base pband] p_low p_high
    lassign [dict get $base nwell] well_low well_high
    lassign [dict get $base npc] npc_low npc_high

    proc length {value} {
        return [format %.4f $value]
    }

    # The real template with some values replaced, checked
    proc variant {args} {
        variable base
        ::whisk::template::check variant [dict replace $base {*}$args]
        return
    }

    # LOADING

    test template-1.1 {the real template loads} -body {
        dict get [::whisk::template::load $real] library
    } -result whisk_sc8t

    test template-1.2 {a missing file fails} -body {
        ::whisk::template::load [file join $cases absent.tcl]
    } -returnCodes error -match glob -result {template *absent.tcl: cannot be read}

    test template-1.3 {an unbalanced brace fails} -body {
        ::whisk::template::load [file join $cases unbalanced.tcl]
    } -returnCodes error -match glob -result {template *unbalanced.tcl: missing close-brace*}

    test template-1.4 {a command the safe interpreter refuses fails} -body {
        ::whisk::template::load [file join $cases unsafe.tcl]
    } -returnCodes error -match glob -result {template *unsafe.tcl: invalid command name "exec"}

    test template-1.5 {a file without a template variable fails} -body {
        ::whisk::template::load [file join $cases no_template.tcl]
    } -returnCodes error -match glob -result {template *no_template.tcl: can't read "template"*}

    test template-1.6 {a template that is not a dictionary fails} -body {
        ::whisk::template::load [file join $cases odd_list.tcl]
    } -returnCodes error -match glob -result {template *odd_list.tcl: not a list of key and value pairs}

    test template-1.7 {a missing key fails} -body {
        ::whisk::template::check variant [dict remove $base site]
    } -returnCodes error -result {template variant: missing site}

    test template-1.8 {an unknown key fails} -body {
        variant colour red
    } -returnCodes error -result {template variant: unknown key colour}

    # The retargeter and the site writer read templates without the paint helpers
    test template-1.9 {template.tcl loads a template on its own} -setup {
        set child [interp create]
    } -body {
        $child eval [list source [file join $root whisk template.tcl]]
        dict get [$child eval [list ::whisk::template::load $real]] library
    } -cleanup {
        interp delete $child
    } -result whisk_sc8t

    # GRID

    test template-2.1 {a length off the grid fails} -body {
        variant nband [list 0.2351 $n_high]
    } -returnCodes error -result {template variant: nband value 0.2351 is off the 0.005 um grid}

    test template-2.2 {a length on the grid passes} -body {
        variant nband [list [length [expr {$n_low + $grid}]] $n_high]
    } -result {}

    test template-2.3 {a row height that is not a whole number of tracks fails} -body {
        variant row_height [length [expr {$height + $grid}]]
    } -returnCodes error -match glob -result {template variant: row height * is not a whole number of 0.34 um tracks}

    test template-2.4 {a row height one track taller passes} -body {
        variant row_height [length [expr {$height + $pitch}]]
    } -result {}

    # BANDS AND RAILS

    test template-3.1 {an nMOS band that reaches the VGND rail fails} -body {
        variant nband [list [length $rail_edge] $n_high]
    } -returnCodes error -match glob -result {template variant: nMOS band starts at *, under the VGND rail}

    test template-3.2 {an nMOS band one step clear of the VGND rail passes} -body {
        variant nband [list [length [expr {$rail_edge + $grid}]] $n_high]
    } -result {}

    # 2.72 - 0.085 is 2.6350000000000002 in doubles
    test template-3.3 {a pMOS band that reaches the VPWR rail fails} -body {
        variant pband [list $p_low [length [expr {$height - $rail_edge}]]]
    } -returnCodes error -match glob -result {template variant: pMOS band ends at *, under the VPWR rail}

    test template-3.4 {a pMOS band one step clear of the VPWR rail passes} -body {
        variant pband [list $p_low [length [expr {$height - $rail_edge - $grid}]]]
    } -result {}

    test template-3.5 {an nMOS band that reaches the pMOS band fails} -body {
        variant nband [list $n_low $p_low]
    } -returnCodes error -match glob -result {template variant: nMOS band * reaches the pMOS band *}

    # The nwell rules leave no template in which the bands come within one step
    # of each other, so the case below passes the band check and fails on diff/tap.9
    test template-3.6 {an nMOS band one step short of the pMOS band fails later} -body {
        variant nband [list $n_low [length [expr {$p_low - $grid}]]]
    } -returnCodes error -match glob -result {*(diff/tap.9)}

    # NWELL

    test template-4.1 {an nwell edge one step too close to the nMOS band fails} -body {
        variant nwell [list [length [expr {$n_high + $well_to_ndiff - $grid}]] $well_high]
    } -returnCodes error -match glob -result {template variant: nwell edge * is closer than 0.34 um to the nMOS band (diff/tap.9)}

    test template-4.2 {an nwell edge at diff/tap.9 from the nMOS band passes} -body {
        variant nwell [list [length [expr {$n_high + $well_to_ndiff}]] $well_high]
    } -result {}

    test template-4.3 {an nwell edge one step short of enclosing the pMOS band fails} -body {
        variant nwell [list [length [expr {$p_low - $well_over_pdiff + $grid}]] $well_high]
    } -returnCodes error -match glob -result {template variant: nwell edge * encloses the pMOS band by less than 0.18 um (diff/tap.8)}

    test template-4.4 {an nwell edge at diff/tap.8 below the pMOS band passes} -body {
        variant nwell [list [length [expr {$p_low - $well_over_pdiff}]] $well_high]
    } -result {}

    test template-4.5 {an nwell top one step short of enclosing the pMOS band fails} -body {
        variant nwell [list $well_low [length [expr {$p_high + $well_over_pdiff - $grid}]]]
    } -returnCodes error -match glob -result {template variant: nwell top * encloses the pMOS band by less than 0.18 um (diff/tap.8)}

    test template-4.6 {an nwell top at diff/tap.8 above the pMOS band passes} -body {
        variant nwell [list $well_low [length [expr {$p_high + $well_over_pdiff}]]]
    } -result {}

    # NPC

    test template-5.1 {an npc band one step into the nMOS band fails} -body {
        variant npc [list [length [expr {$n_high - $grid}]] $npc_high]
    } -returnCodes error -match glob -result {template variant: npc * reaches into a diffusion band}

    test template-5.2 {an npc band down to the nMOS band passes} -body {
        variant npc [list $n_high $npc_high]
    } -result {}

    test template-5.3 {an npc band one step into the pMOS band fails} -body {
        variant npc [list $npc_low [length [expr {$p_low + $grid}]]]
    } -returnCodes error -match glob -result {template variant: npc * reaches into a diffusion band}

    test template-5.4 {an npc band up to the pMOS band passes} -body {
        variant npc [list $npc_low $p_low]
    } -result {}

    # DENSE TEMPLATE

    variable dense_path [file join $root templates sc7t.tcl]
    variable dense [::whisk::template::load $dense_path]

    proc dense_variant {args} {
        variable dense
        ::whisk::template::check dense [dict replace $dense {*}$args]
        return
    }

    proc height {band} {
        return [length [expr {[lindex $band 1] - [lindex $band 0]}]]
    }

    test template-6.1 {the dense template loads} -body {
        set template [::whisk::template::load $dense_path]
        dict get $template library
    } -result whisk_sc7t

    test template-6.2 {the dense row is seven tracks on its own site} -body {
        dict with dense {
            list $site $site_width $row_height [expr {round($row_height / $track_pitch)}] $rail_met1 $rail_li1
        }
    } -result {unit7t 0.46 2.38 7 0.34 0.17}

    test template-6.3 {the dense bands, their heights and the gap between them} -body {
        dict with dense {
            list $nband $pband [height $nband] [height $pband] \
                [length [expr {[lindex $pband 0] - [lindex $nband 1]}]]
        }
    } -result {{0.235 0.765} {1.365 2.145} 0.5300 0.7800 0.6000}

    # The nMOS band loses 0.12 um from its top and the pMOS band 0.22 um, and
    # every other edge keeps its distance from the row edge or from the top
    # of the nMOS band, as in the source template
    test template-6.4 {every other edge of the dense template keeps its source margin} -body {
        set lines {}
        foreach {key index reference} {
            nband 0 bottom  pband 0 nband   pband 1 top
            nwell 0 nband   nwell 1 top     nsdm 0 bottom   nsdm 1 nband
            psdm 0 nband    psdm 1 top      hvtp 0 nband    hvtp 1 top
            npc 0 nband     npc 1 nband
        } {
            set margins {}
            foreach template [list $base $dense] {
                set edge [lindex [dict get $template $key] $index]
                switch -- $reference {
                    bottom {set from 0}
                    top {set from [dict get $template row_height]}
                    nband {set from [lindex [dict get $template nband] 1]}
                }
                lappend margins [length [expr {$edge - $from}]]
            }
            lappend lines [list $key $index $reference {*}[lsort -unique $margins]]
        }
        join $lines \n
    } -result [join {
        {nband 0 bottom 0.2350}
        {pband 0 nband 0.6000}
        {pband 1 top -0.2350}
        {nwell 0 nband 0.4200}
        {nwell 1 top 0.1900}
        {nsdm 0 bottom -0.1900}
        {nsdm 1 nband 0.1300}
        {psdm 0 nband 0.4700}
        {psdm 1 top 0.1900}
        {hvtp 0 nband 0.3650}
        {hvtp 1 top 0.0000}
        {npc 0 nband 0.0900}
        {npc 1 nband 0.4600}
    } \n]

    test template-6.5 {a dense nwell edge one step short of enclosing the pMOS band fails} -body {
        dense_variant nwell [list [length [expr {[lindex [dict get $dense pband] 0] - $well_over_pdiff + $grid}]] 2.57]
    } -returnCodes error -match glob -result {template dense: nwell edge * encloses the pMOS band by less than 0.18 um (diff/tap.8)}

    test template-6.6 {a dense npc band one step into the pMOS band fails} -body {
        dense_variant npc [list 0.855 [length [expr {[lindex [dict get $dense pband] 0] + $grid}]]]
    } -returnCodes error -match glob -result {template dense: npc * reaches into a diffusion band}

    test template-6.7 {a dense row one step over seven tracks fails} -body {
        dense_variant row_height [length [expr {[dict get $dense row_height] + $grid}]]
    } -returnCodes error -match glob -result {template dense: row height * is not a whole number of 0.34 um tracks}

    cleanupTests
}
namespace delete ::tests::template
