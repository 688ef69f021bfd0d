package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies domino.tcl]
set scratch [file join $root build studies dominosweep test]

proc sweep {name lines} {
    file mkdir $::scratch
    set path [file join $::scratch $name.rst]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# DIGEST

test dominosweep-inputs {the digest covers the source schematics, the dense rule with the scripts it reads and its templates, and every domino bench} -body {
    ::whisk::domino::inputs
} -result {cells/inv_1/inv_1.cdl cells/dclkdrv_1/dclkdrv_1.cdl cells/dinv_1/dinv_1.cdl\
cells/dnand2_1/dnand2_1.cdl whisk/schematic.tcl whisk/devices.tcl whisk/template.tcl\
templates/sc8t.tcl templates/sc7t.tcl\
benches/domino_arrival.sp benches/domino_chain.sp benches/domino_current.sp\
benches/domino_hold.sp benches/domino_one_input.sp benches/domino_oxide.sp}

test dominosweep-digest {the digest is sixteen hex digits and repeats} -body {
    set first [::whisk::domino::digest]
    list [regexp {^[0-9a-f]{16}$} $first] [expr {$first eq [::whisk::domino::digest]}]
} -result {1 1}

test dominosweep-keepers {a keeper entry of the cell table moves the digest} -body {
    set first [::whisk::domino::digest]
    rename ::whisk::domino::entry ::whisk::domino::saved_entry
    proc ::whisk::domino::entry {name} {
        set entry [::whisk::domino::saved_entry $name]
        if {$name eq "dnand2_1"} {
            dict set entry keepers {KE_n}
        }
        return $entry
    }
    try {
        set second [::whisk::domino::digest]
    } finally {
        rename ::whisk::domino::entry {}
        rename ::whisk::domino::saved_entry ::whisk::domino::entry
    }
    list [expr {$first ne $second}] [expr {$first eq [::whisk::domino::digest]}]
} -result {1 1}

# FRESHNESS

test dominosweep-fresh {a report of these inputs is fresh} -body {
    ::whisk::domino::fresh [sweep fresh [list ".. Generated" ".. Inputs: sha256 [::whisk::domino::digest]"]]
} -result {}

test dominosweep-stale {a report of other inputs is an offence} -body {
    ::whisk::domino::fresh [sweep stale {".. Generated" ".. Inputs: sha256 0123456789abcdef"}]
} -match glob -result {*stale.rst was made from other schematics or benches (digest 0123456789abcdef, now *}

test dominosweep-undigested {a report with no digest line is an offence} -body {
    ::whisk::domino::fresh [sweep undigested {".. Generated" "Domino supply sweep"}]
} -match glob -result {*undigested.rst gives no digest of its inputs}

test dominosweep-garbled {a garbled digest line is an offence} -body {
    ::whisk::domino::fresh [sweep garbled {".. Inputs: sha256"}]
} -match glob -result {*garbled.rst gives no digest of its inputs}

test dominosweep-missing {a missing report is an error} -body {
    ::whisk::domino::fresh [file join $scratch absent.rst]
} -returnCodes error -match glob -result {*absent.rst: no such file (run make domino-sweep*}

# A copy of the study's inputs, which the study reads for the script
proc copied {body} {
    set saved $::whisk::domino::root
    set copy [file join $::scratch root]
    file delete -force $copy
    foreach path [::whisk::domino::inputs] {
        file mkdir [file dirname [file join $copy $path]]
        file copy [file join $saved $path] [file join $copy $path]
    }
    set ::whisk::domino::root $copy
    try {
        uplevel 1 $body
    } finally {
        set ::whisk::domino::root $saved
    }
}

proc append_line {path} {
    set channel [open [file join $::whisk::domino::root $path] a]
    puts $channel "* changed"
    close $channel
}

test dominosweep-changed {a changed bench changes the digest} -body {
    copied {
        set before [::whisk::domino::digest]
        append_line benches/domino_hold.sp
        expr {$before ne [::whisk::domino::digest]}
    }
} -result 1

test dominosweep-changed-dense {a changed driver schematic, width rule or dense template changes the digest} -body {
    copied {
        lmap path {cells/dclkdrv_1/dclkdrv_1.cdl whisk/schematic.tcl templates/sc7t.tcl} {
            set before [::whisk::domino::digest]
            append_line $path
            expr {$before ne [::whisk::domino::digest]}
        }
    }
} -result {1 1 1}

test dominosweep-absent {a missing input is an error, not a digest} -body {
    copied {
        file delete [file join $::whisk::domino::root cells dclkdrv_1 dclkdrv_1.cdl]
        ::whisk::domino::digest
    }
} -returnCodes error -match glob -result {cannot take the digest of the study's inputs: *dclkdrv_1.cdl*}

# RUNS

test dominosweep-runs {the sweep runs every bench at every supply on both schematics, and the chain at every fanout at the chosen points} -body {
    set runs [::whisk::domino::sweepruns]
    set supplies [llength $::whisk::domino::sweep]
    set chosen [lrange [::whisk::domino::points] 0 end-1]
    set fanned [lsearch -all -inline $runs */fanout-*]
    list [expr {[llength $runs] - 2 * $supplies * 2 * 7}] [llength [lsort -unique $runs]] \
        [expr {[lsort [::whisk::domino::runs [::whisk::domino::sweeppoints]]]
            eq [lsort [lsearch -all -inline -not $runs */fanout-*]]}] \
        [expr {[lsort -unique [lmap run $fanned {lindex [split $run /] 0}]] eq [lsort $chosen]}] \
        [lsort -unique [lmap run $fanned {join [lrange [split $run /] 1 end] /}]]
} -result [list [expr {2 * 2 * [llength $::whisk::domino::fanouts]}] \
    [expr {2 * [llength $::whisk::domino::sweep] * 2 * 7 + 2 * 2 * [llength $::whisk::domino::fanouts]}] 1 1 \
    [lsort [concat {*}[lmap schematic {sc8t sc7t} {
        lmap count $::whisk::domino::fanouts {string cat $schematic/fanout-$count/chain}
    }]]]]

test dominosweep-points {every sweep point is a point of the domain, and the chosen supplies and the lowest are on the sweep} -body {
    set points [::whisk::domino::sweeppoints]
    list [llength $points] [lmap point $points {
        if {![catch {::whisk::domino::point $point}]} continue
        set point
    }] [lmap point [::whisk::domino::points] {
        if {$point in $points} continue
        set point
    }]
} -result [list [expr {2 * [llength $::whisk::domino::sweep]}] {} {}]

test dominosweep-valid {every run of the sweep is a run the study accepts} -body {
    lmap run [::whisk::domino::sweepruns] {
        if {![catch {::whisk::domino::split_run $run} message]} continue
        set message
    }
} -result {}

# FANOUT TABLE

# Figures of every run of the sweep. The chain at N gates falls by
# (100 - N) % of VDD and stands at 0.99 VDD. Changes are key path and value
# pairs.
proc swept {{changes {}}} {
    set values {}
    foreach run [::whisk::domino::sweepruns] {
        lassign [split $run /] point schematic variant bench
        foreach name [::whisk::domino::names $bench] {
            switch -glob -- $bench/$variant/$name {
                hold/keepers/* {set value 0.981}
                hold/bare/* {set value 0.412}
                current/keepers/* {set value 1e-10}
                current/bare/* {set value 1e-7}
                arrival/* {set value 0.012}
                oxide/*_fp {set value -0.102}
                oxide/* {set value 1.214}
                chain/fanout-*/*_fall {set value [expr {(100 - [string range $variant 7 end]) / 100.0}]}
                chain/*_fall {set value 0.987}
                chain/*_high {set value 0.99}
                default {error "no figure for $bench.$name"}
            }
            dict set values $point $schematic $variant $bench $name $value
        }
    }
    foreach {path value} $changes {
        dict set values {*}$path $value
    }
    return $values
}

# Columns of the report's table row that begins with the given words
proc row {text words} {
    set line [lsearch -inline -regexp [split $text \n] "^[join $words { +}] "]
    split [regsub -all { {2,}} $line \t] \t
}

test dominosweep-fanout {the fanout table gives each schematic, cell and corner fall / high at every step, in order} -body {
    set slow [lindex [::whisk::domino::points] 1]
    set past [::whisk::domino::beyond]
    set text [::whisk::domino::sweepreport [swept [list [list $slow sc7t fanout-$past chain dnand2_1_high] 0.874]]]
    list [row $text {schematic cell corner}] [row $text {sc7t dnand2_1 ss}] [row $text {sc8t dnand2_1 ss}]
} -result [list [concat {schematic cell corner} $::whisk::domino::fanouts] \
    [concat {sc7t dnand2_1 ss} [lmap count $::whisk::domino::fanouts {
        format "%.2f / %s" [expr {(100 - $count) / 100.0}] [expr {$count == [::whisk::domino::beyond] ? "0.87" : "0.99"}]
    }]] \
    [concat {sc8t dnand2_1 ss} [lmap count $::whisk::domino::fanouts {
        format "%.2f / 0.99" [expr {(100 - $count) / 100.0}]
    }]]]

test dominosweep-fanout-missing {a missing fanout run is an error} -body {
    set values [swept]
    set slow [lindex [::whisk::domino::points] 1]
    dict unset values $slow sc7t fanout-[lindex $::whisk::domino::fanouts end]
    ::whisk::domino::sweepreport $values
} -returnCodes error -result [list no chain.dinv_1_fall of [lindex [::whisk::domino::points] 1] sc7t\
    fanout-[lindex $::whisk::domino::fanouts end]]

cleanupTests
