#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] whisk table.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] whisk spice.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] whisk schematic.tcl]
source [file join [file dirname [file normalize [info script]]] drive.tcl]

namespace eval ::whisk::domino {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build studies domino]
    variable reports [file join $root build reports]
    variable sweepreport [file join $root reports domino_sweep.rst]
    variable pending [file join $root signoff pending]

    # DOMAIN
    # The supply chosen by the study at each corner of the domino domain
    variable domain {
        tt {process tt temp 25 vdd 0.75}
        ss {process ss temp 100 vdd 0.68}
    }
    variable lowest {tt 0.30}           ;# where the reference study's sweeps run
    # 10 mV steps where the chain and hold criteria meet, 50 mV elsewhere
    variable sweep {
        0.30 0.35 0.40 0.45
        0.50 0.51 0.52 0.53 0.54 0.55 0.56 0.57 0.58 0.59 0.60
        0.61 0.62 0.63 0.64 0.65 0.66 0.67 0.68 0.69 0.70
        0.71 0.72 0.73 0.74 0.75 0.76 0.77 0.78 0.79 0.80
        0.85 0.90 0.95 1.00
    }

    # CELLS AND BENCHES
    variable cells {dinv_1 dnand2_1}
    variable inverter inv_1
    variable driver dclkdrv_1
    variable schematics {sc8t sc7t}     ;# source and width-rule dense
    variable fanouts {2 4 6 8 10 12 16 20 24 32} ;# gates on one driver, in the sweep
    variable benches {
        hold    {keepers bare}
        current {keepers bare}
        arrival {keepers}
        chain   {keepers}
        oxide   {keepers}
    }
    variable lowbenches {hold arrival chain}
    variable arrivals {0 1 2 5 10 20 50 100 200 500 1000}    ;# ns after CLK rise

    # CRITERIA
    variable oxide 1.8                  ;# V across any gate oxide
    variable low 0.1                    ;# of VDD, an evaluated Y
    variable fall 0.9                   ;# of VDD, the fall of an evaluated chain
    variable high 0.9                   ;# of VDD, a held or precharged Y
    variable ratio 100                  ;# supply current, bare over keepers

    namespace import ::whisk::table::* ::whisk::spice::*
}

# POINTS

# A point is a corner of the domain and a supply, named as tt-0.62
proc ::whisk::domino::point {name} {
    variable domain
    if {![regexp {^([a-z]+)-([0-9]\.[0-9]{2})$} $name -> corner supply]} {
        error "\"$name\" is not a point (CORNER-SUPPLY, such as tt-0.62)"
    }
    if {![dict exists $domain $corner]} {
        error "$corner is not a corner of the domino domain ([dict keys $domain])"
    }
    return [dict merge [dict get $domain $corner] [dict create name $corner vdd $supply]]
}

proc ::whisk::domino::label {corner supply} {
    return [format %s-%.2f $corner $supply]
}

# The chosen supply at each corner, then the lowest supply
proc ::whisk::domino::points {} {
    variable domain
    variable lowest
    set names {}
    dict for {corner settings} $domain {
        lappend names [label $corner [dict get $settings vdd]]
    }
    lappend names [label {*}$lowest]
    return $names
}

proc ::whisk::domino::sweeppoints {} {
    variable domain
    variable sweep
    set names {}
    foreach corner [dict keys $domain] {
        foreach supply $sweep {
            lappend names [label $corner $supply]
        }
    }
    return $names
}

# Every (point, schematic, variant, bench) the points run, as run names,
# for every bench or those given
proc ::whisk::domino::runs {points {only ""}} {
    variable benches
    variable schematics
    set names {}
    foreach point $points {
        foreach schematic $schematics {
            dict for {bench variants} $benches {
                if {$only ne "" && $bench ni $only} {
                    continue
                }
                foreach variant $variants {
                    lappend names $point/$schematic/$variant/$bench
                }
            }
        }
    }
    return $names
}

# Chain runs at other numbers of gates on one driver
proc ::whisk::domino::fanoutruns {points counts} {
    variable schematics
    set names {}
    foreach point $points {
        foreach schematic $schematics {
            foreach count $counts {
                lappend names $point/$schematic/fanout-$count/chain
            }
        }
    }
    return $names
}

# The number of gates on one dclkdrv_1 that the cell table states
proc ::whisk::domino::fanout {} {
    variable driver
    set entry [entry $driver]
    if {![dict exists $entry fanout] || ![regexp {^[1-9][0-9]*$} [dict get $entry fanout]]
            || [dict get $entry fanout] < 2} {
        error "the cell table gives $driver no fanout of 2 or more"
    }
    return [dict get $entry fanout]
}

# The step of the fanout list after the stated fanout
proc ::whisk::domino::beyond {} {
    variable fanouts
    set stated [fanout]
    foreach count [lsort -integer $fanouts] {
        if {$count > $stated} {
            return $count
        }
    }
    error "the fanout list ($fanouts) has no step above the stated $stated"
}

# The study's own runs: every bench at the chosen supplies, the benches of
# criterion 5 at the lowest, and the chain one fanout step past the stated
proc ::whisk::domino::studyruns {} {
    variable lowbenches
    set chosen [lrange [points] 0 end-1]
    set names [runs $chosen]
    set lowest [lindex [points] end]
    if {$lowest ni $chosen} {
        lappend names {*}[runs [list $lowest] $lowbenches]
    }
    lappend names {*}[fanoutruns $chosen [list [beyond]]]
    return $names
}

proc ::whisk::domino::sweepruns {} {
    variable fanouts
    return [concat [runs [sweeppoints]] [fanoutruns [lrange [points] 0 end-1] $fanouts]]
}

# NETLISTS

# The cells' schematics as signoff hands them to a bench: M lines become
# instances of the kit's subcircuits. The bare variant drops every device
# whose name begins with a keeper of the cell table, so the same bench sees
# the cell without its keepers.
proc ::whisk::domino::netlist {schematic variant} {
    variable root
    variable cells
    variable inverter
    variable driver
    variable schematics
    if {$variant ni {keepers bare}} {
        error "\"$variant\" is not a variant (keepers or bare)"
    }
    if {$schematic ni $schematics} {
        error "\"$schematic\" is not a schematic of the study ($schematics)"
    }
    set lines {}
    foreach cell [concat $inverter $driver $cells] {
        set keepers {}
        if {$variant eq "bare" && [dict exists [entry $cell] keepers]} {
            set keepers [dict get [entry $cell] keepers]
        }
        set path [file join $root cells $cell $cell.cdl]
        set dropped [dict create]

        # Continuation lines are joined first, so a dropped device leaves
        # none of its parameters behind
        if {$schematic eq "sc8t"} {
            set text [contents $path]
        } else {
            set text [::whisk::schematic::dense $path]
        }
        set text [regsub -all {\n\+} $text " "]
        foreach line [split $text \n] {
            if {[regexp {^[Mm](\S+)\s} $line -> device]} {
                foreach name $keepers {
                    if {[string match $name* $device]} {
                        dict incr dropped $name
                        set line ""
                        break
                    }
                }
                if {$line eq ""} {
                    continue
                }
                set line X$line
            }
            lappend lines $line
        }
        foreach name $keepers {
            if {![dict exists $dropped $name]} {
                error "[relative $path] has no device $name, which the cell table names as a keeper"
            }
        }
    }
    return [join $lines \n]
}

# The bench with the models, corner and cells before its body, as signoff
# supplies them
# A fanout-N variant is the chain with its cells and keepers at N gates on
# one driver. Every bench must state the cell table's fanout, and the dense
# schematic's benches place the whisk_sc7t cells.
proc ::whisk::domino::deck {bench point schematic variant} {
    variable root
    set path [file join $root benches domino_$bench.sp]
    set text [contents $path]
    set title [lindex [split $text \n] 0]
    if {![string match {\*?*} $title]} {
        error "[relative $path] has no title line"
    }
    set body [join [lrange [split $text \n] 1 end] \n]

    # ngspice takes .param in any case, spacing and company, so every
    # assignment of fanout counts, and the one there is must be plain
    set given 0
    foreach line [split [regsub -all {\n\+} $body " "] \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            incr given [regexp -all -nocase {(?:^|[\s,])fanout\s*=} $line]
        }
    }
    set stated [regexp -all -inline -line {^\.param fanout=(\S*)$} $body]
    if {$given != 1 || [llength $stated] != 2} {
        error "[relative $path] must state the fanout once (.param fanout=N)"
    }
    if {[lindex $stated 1] ne [fanout]} {
        error "[relative $path] states fanout [lindex $stated 1], and the cell table [fanout]"
    }
    set cells $variant
    if {[regexp {^fanout-([1-9][0-9]*)$} $variant -> count]} {
        set cells keepers
        regsub -line {^\.param fanout=\S*$} $body ".param fanout=$count" body
    }
    if {$schematic eq "sc7t"} {
        set body [string map {whisk_sc8t__ whisk_sc7t__} $body]
    }

    set lines [list $title \
        ".lib [::whisk::devices::library] [dict get $point process]" \
        ".temp [dict get $point temp]" \
        ".param vdd=[dict get $point vdd]" \
        [netlist $schematic $cells] \
        $body]
    return [join $lines \n]
}

# FIGURES

# The names each bench prints for a cell; a chain delay is printed only
# where the second stage fell
proc ::whisk::domino::names {bench} {
    variable cells
    variable arrivals
    set names {}
    foreach cell $cells {
        switch -- $bench {
            hold {
                lappend names $cell
            }
            oxide {
                lappend names $cell ${cell}_fp
            }
            current {
                lappend names $cell ${cell}_settled ${cell}_evaluated ${cell}_precharge
                foreach state {held evaluated precharge} {
                    foreach source {vpwr clk clkn inputs} {
                        lappend names ${cell}_${state}_$source
                    }
                }
            }
            arrival {
                foreach delay $arrivals {
                    lappend names ${cell}_${delay}ns
                }
            }
            chain {
                lappend names ${cell}_fall ${cell}_high
            }
            default {
                error "\"$bench\" is not a bench of the study"
            }
        }
    }
    return $names
}

proc ::whisk::domino::split_run {run} {
    variable benches
    variable schematics
    set parts [split $run /]
    if {[llength $parts] != 4} {
        error "\"$run\" is not a run (POINT/SCHEMATIC/VARIANT/BENCH)"
    }
    lassign $parts name schematic variant bench
    set point [point $name]
    if {$schematic ni $schematics} {
        error "\"$schematic\" is not a schematic of the study ($schematics)"
    }
    if {![dict exists $benches $bench]} {
        error "\"$bench\" is not a bench of the study ([dict keys $benches])"
    }
    if {[regexp {^fanout-([0-9]+)$} $variant -> count]} {
        if {$bench ne "chain" || ![regexp {^[1-9][0-9]*$} $count] || $count < 2} {
            error "\"$variant\" runs only the chain, at 2 gates or more"
        }
    } elseif {$variant ni [dict get $benches $bench]} {
        error "the $bench bench does not run $variant"
    }
    return [list $point $schematic $variant $bench]
}

proc ::whisk::domino::run {run} {
    variable folder
    variable cells
    lassign [split_run $run] point schematic variant bench
    set where [file join $folder $run]

    # The last run's figures go first, so a deck or PATH fault before
    # ngspice starts cannot leave them for the report
    file delete [file join $where figures.txt]

    set started [clock milliseconds]
    lassign [simulate $where [deck $bench $point $schematic $variant]] output reason
    set values [parse $output [names $bench] $reason]

    # A chain that precharged and fell must say how long it took. CLKN's
    # rise is printed where CLKN reached 80% of VDD.
    if {$bench eq "chain"} {
        foreach cell $cells {
            foreach name [list ${cell}_delay ${cell}_rise] {
                set found [lsearch -all -inline -regexp [split $output \n] "^\\s*${name}(\\s|=|\$)"]
                if {[llength $found] > 1} {
                    error "$run: $name printed twice"
                }
                if {[llength $found]} {
                    set values [dict merge $values [parse [lindex $found 0] [list $name]]]
                } elseif {$name eq "${cell}_delay" && [dict get $values ${cell}_fall] > 0.5
                        && [dict get $values ${cell}_high] > 0.5} {
                    error "$run: the second $cell stage precharged and fell and printed no $name"
                }
            }
        }
    }

    set lines {}
    foreach name [lsort [dict keys $values]] {
        lappend lines "$bench.$name [dict get $values $name]"
    }
    set channel [open [file join $where figures.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}

# Figures of one run as written by run, every name of its bench present
proc ::whisk::domino::recall {run} {
    variable folder
    variable cells
    lassign [split_run $run] point schematic variant bench
    set path [file join $folder $run figures.txt]
    set text [contents $path "run make domino"]
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+)\.(\w+) (\S+)$} $line -> prefix name text] || $prefix ne $bench
                || [catch {::whisk::devices::number $text} value]} {
            error "[relative $path]:$number: cannot read \"$line\""
        }
        if {[dict exists $values $name]} {
            error "[relative $path]:$number: $name given twice"
        }
        dict set values $name $value
    }
    set expected [names $bench]
    if {$bench eq "chain"} {
        foreach cell $cells {
            if {[dict exists $values ${cell}_fall] && [dict get $values ${cell}_fall] > 0.5
                    && [dict exists $values ${cell}_high] && [dict get $values ${cell}_high] > 0.5} {
                lappend expected ${cell}_delay
            }
        }
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            error "[relative $path]: no $name"
        }
    }
    set known [names $bench]
    if {$bench eq "chain"} {
        foreach cell $cells {
            lappend known ${cell}_delay ${cell}_rise
        }
    }
    foreach name [dict keys $values] {
        if {$name ni $known} {
            error "[relative $path]: $name is not a figure of the $bench bench"
        }
    }
    return $values
}

# Every figure of the runs as a dict of point, schematic, variant, bench
# and name
proc ::whisk::domino::gather {runs} {
    set values {}
    foreach run $runs {
        lassign [split $run /] point schematic variant bench
        dict set values $point $schematic $variant $bench [recall $run]
    }
    return $values
}

# CRITERIA

proc ::whisk::domino::figure {values point schematic variant bench name} {
    if {![dict exists $values $point $schematic $variant $bench $name]} {
        error "no $bench.$name of $point $schematic $variant"
    }
    return [dict get $values $point $schematic $variant $bench $name]
}

# The latest arrival on the list before the first one that leaves Y above
# the evaluated level, in ns, or -1 when data at CLK rise does not evaluate
proc ::whisk::domino::window {values point schematic cell} {
    variable arrivals
    variable low
    set latest -1
    foreach delay $arrivals {
        if {[figure $values $point $schematic keepers arrival ${cell}_${delay}ns] > $low} {
            break
        }
        set latest $delay
    }
    return $latest
}

# One row a criterion, schematic, cell and corner: name, schematic, cell,
# corner, figure, bound and pass. The keeperless hold must fail at one
# corner or more, so its rows pass together.
proc ::whisk::domino::criteria {values} {
    variable domain
    variable cells
    variable schematics
    variable oxide
    variable fall
    variable high
    variable ratio
    set rows {}
    foreach schematic $schematics {
        foreach cell $cells {
            set bare {}
            dict for {corner settings} $domain {
                set point [label $corner [dict get $settings vdd]]
                set across [figure $values $point $schematic keepers oxide $cell]
                lappend rows [list oxide $schematic $cell $corner [format %.3f $across] "<= $oxide V" \
                    [expr {$across <= $oxide}]]

                set fallen [figure $values $point $schematic keepers chain ${cell}_fall]
                set held [figure $values $point $schematic keepers chain ${cell}_high]
                lappend rows [list "chain evaluates" $schematic $cell $corner [fraction $fallen] \
                    ">= $fall VDD" [expr {$fallen >= $fall}]]
                lappend rows [list "chain precharges" $schematic $cell $corner [fraction $held] \
                    ">= $high VDD" [expr {$held >= $high}]]

                set kept [figure $values $point $schematic keepers current $cell]
                set drawn [figure $values $point $schematic bare current $cell]
                if {$kept <= 0} {
                    error "$point $schematic: the current of $cell with its keepers is $kept A, not above zero"
                }
                set cut [expr {$drawn / $kept}]
                lappend rows [list "keeper current cut" $schematic $cell $corner [format %.0f $cut] \
                    ">= $ratio" [expr {$cut >= $ratio}]]

                set hold [figure $values $point $schematic keepers hold $cell]
                lappend rows [list hold $schematic $cell $corner [format %.3f $hold] ">= $high VDD" \
                    [expr {$hold >= $high}]]
                dict set bare $corner [figure $values $point $schematic bare hold $cell]
            }
            set failing 0
            dict for {corner hold} $bare {
                if {$hold < $high} {
                    set failing 1
                }
            }
            dict for {corner hold} $bare {
                lappend rows [list "hold fails bare" $schematic $cell $corner [format %.3f $hold] \
                    "< $high VDD at one corner" $failing]
            }
        }
    }
    return $rows
}

# The chain at the next fanout step must miss criterion 2 somewhere, or the
# stated fanout is not the largest. One row a schematic, cell and corner,
# passing together.
proc ::whisk::domino::beyondrows {values} {
    variable domain
    variable cells
    variable schematics
    variable fall
    variable high
    set variant fanout-[beyond]
    set rows {}
    set failing 0
    foreach schematic $schematics {
        foreach cell $cells {
            dict for {corner settings} $domain {
                set point [label $corner [dict get $settings vdd]]
                set fallen [figure $values $point $schematic $variant chain ${cell}_fall]
                set held [figure $values $point $schematic $variant chain ${cell}_high]
                if {$fallen < $fall || $held < $high} {
                    set failing 1
                }
                lappend rows [list $schematic $cell $corner $fallen $held]
            }
        }
    }
    return [lmap row $rows {
        lassign $row schematic cell corner fallen held
        list "chain at fanout [beyond]" $schematic $cell $corner \
            "[fraction $fallen] / [fraction $held]" "fall or high < 0.9 VDD once" $failing
    }]
}

# A failing row may stand as a listed miss under its key in signoff/pending,
# and every domino: row there must still name a failing row. Returns one
# line for each offence.
proc ::whisk::domino::key {row} {
    lassign $row name schematic cell corner
    return domino:$schematic:$cell:$corner:[string map {" " _} $name]
}

proc ::whisk::domino::gate {rows listed} {
    set offences {}
    set failing {}
    foreach row $rows {
        lassign $row name schematic cell corner value bound pass
        set key [key $row]
        if {!$pass} {
            dict set failing $key 1
            if {![dict exists $listed $key]} {
                lappend offences "$cell $schematic at $corner: $name is $value, against $bound\
                    (no row $key in signoff/pending)"
            }
        }
    }
    foreach key [dict keys $listed] {
        if {![dict exists $failing $key]} {
            lappend offences "$key names no failing row of the study (stale row in signoff/pending)"
        }
    }
    return $offences
}

# The cell table's arrival must be the least window over the corners and
# schematics
proc ::whisk::domino::arrivals {values} {
    variable domain
    variable cells
    variable schematics
    set offences {}
    foreach cell $cells {
        set least {}
        foreach schematic $schematics {
            dict for {corner settings} $domain {
                set latest [window $values [label $corner [dict get $settings vdd]] $schematic $cell]
                if {$least eq "" || $latest < $least} {
                    set least $latest
                }
            }
        }
        set stated [dict get [entry $cell] arrival]
        if {$stated ne $least} {
            lappend offences "$cell: the cell table gives arrival \"$stated\", and the study measured $least ns"
        }
    }
    return $offences
}

# SWEEP INPUTS

# The schematics and benches that every figure of the study comes from
proc ::whisk::domino::inputs {} {
    variable root
    variable cells
    variable inverter
    variable driver
    set paths {}
    foreach cell [concat $inverter $driver $cells] {
        lappend paths cells/$cell/$cell.cdl
    }
    lappend paths whisk/schematic.tcl whisk/devices.tcl whisk/template.tcl templates/sc8t.tcl templates/sc7t.tcl
    foreach path [lsort [glob -nocomplain -directory [file join $root benches] domino_*.sp]] {
        lappend paths benches/[file tail $path]
    }
    return $paths
}

proc ::whisk::domino::digest {} {
    variable root
    variable cells
    variable inverter
    variable driver
    set previous [pwd]
    cd $root
    # The keepers of the cell table decide the bare netlists
    set keepers [lmap cell [concat $inverter $driver $cells] {
        set entry [entry $cell]
        list $cell [expr {[dict exists $entry keepers] ? [dict get $entry keepers] : ""}]
    }]
    try {
        set sums [exec sha256sum {*}[inputs]]
        set digest [lindex [exec sha256sum << "$sums\nkeepers $keepers"] 0]
    } on error message {
        error "cannot take the digest of the study's inputs: $message"
    } finally {
        cd $previous
    }
    return [string range $digest 0 15]
}

# The committed sweep must come from the schematics and benches of this
# checkout, because CI does not run it again
proc ::whisk::domino::fresh {path} {
    if {![file isfile $path]} {
        error "[relative $path]: no such file (run make domino-sweep and copy its report into reports/)"
    }
    set text [contents $path]
    if {![regexp -line {^\.\. Inputs: sha256 (\S+)$} $text -> recorded]} {
        return "[relative $path] gives no digest of its inputs"
    }
    set digest [digest]
    if {$recorded ne $digest} {
        return "[relative $path] was made from other schematics or benches\
            (digest $recorded, now $digest); run make domino-sweep and copy its report into reports/"
    }
    return ""
}

# REPORT

# A fraction of VDD, with a rounded negative zero printed as zero
proc ::whisk::domino::fraction {value {digits 3}} {
    set text [format %.${digits}f $value]
    if {[string match -* $text] && $text == 0} {
        set text [string range $text 1 end]
    }
    return $text
}

proc ::whisk::domino::amps {value} {
    foreach {scale unit} {1e-6 uA 1e-9 nA 1e-12 pA 1e-15 fA} {
        if {abs($value) >= $scale} {
            return "[format %.3g [expr {$value / $scale}]] $unit"
        }
    }
    return "[format %.3g [expr {$value / 1e-15}]] fA"
}

proc ::whisk::domino::seconds {value} {
    if {$value >= 1e-6} {
        return "[format %.3g [expr {$value * 1e6}]] us"
    }
    return "[format %.3g [expr {$value * 1e9}]] ns"
}

proc ::whisk::domino::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

proc ::whisk::domino::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::whisk::domino::report {values rows} {
    variable domain
    variable cells
    variable schematics
    variable lowest
    variable arrivals

    set parts [list \
        ".. Generated by make domino (studies/domino.tcl) at commit [::whisk::drive::commit]; do not edit." \
        [heading "Domino operating point" =] \
        "The schematics of [join $cells { and }] on the benches of benches/, with the\
models of sky130.lib.spice, gmin 1e-15 and one thread a run. sc8t is the\
source schematic (cells/CELL/CELL.cdl) and sc7t its dense schematic from\
whisk/schematic.tcl. CLK comes from an ideal source and CLKN from dclkdrv_1\
with [fanout] gates on it. Bare is the same netlist with the keeper devices\
removed."]

    set table {}
    foreach row $rows {
        lassign $row name schematic cell corner value bound pass
        lappend table [list $name $schematic $cell $corner $value $bound [expr {$pass ? "pass" : "FAIL"}]]
    }
    set supplies [join [lmap {corner settings} $domain {
        string cat "$corner [format %.2f [dict get $settings vdd]] V [dict get $settings temp] C"
    }] ", "]
    lappend parts [heading Criteria -] "At $supplies. The last rows are the chain at the\
next step of the fanout list, which must miss criterion 2 at one corner or\
schematic at least (fall / high)." \
        [::whisk::drive::table_text {criterion schematic cell corner figure bound result} $table]

    set table {}
    foreach schematic $schematics {
        foreach cell $cells {
            dict for {corner settings} $domain {
                set point [label $corner [dict get $settings vdd]]
                set delay -
                if {[dict exists $values $point $schematic keepers chain ${cell}_delay]} {
                    set delay [seconds [dict get $values $point $schematic keepers chain ${cell}_delay]]
                }
                set kept [figure $values $point $schematic keepers current $cell]
                set drawn [figure $values $point $schematic bare current $cell]
                set settled [figure $values $point $schematic keepers current ${cell}_settled]
                set bare [figure $values $point $schematic bare current ${cell}_settled]
                if {$settled <= 0} {
                    error "$point $schematic: the settled current of $cell with its keepers is $settled A, not above zero"
                }
                lappend table [list $schematic $cell $corner $delay \
                    [seconds [figure $values $point $schematic keepers chain ${cell}_rise]] \
                    "[format %.3f [figure $values $point $schematic keepers oxide ${cell}_fp]] V" \
                    [amps $kept] [amps $drawn] [amps $settled] [amps $bare] \
                    [format %.3g [expr {$bare / $settled}]]]
            }
        }
    }
    lappend parts [heading "Delay and current" -] \
        "Chain delay is CLK rise to the fall of the second stage. CLKN rise is 20% to\
80% of VDD at the precharge after the third cycle. Lowest FP is the pull-up\
gate's least voltage over the oxide bench. Current is the total from every\
source with the inputs low, averaged over 100 us of evaluation and over its\
tenth millisecond (settled)." \
        [::whisk::drive::table_text {schematic cell corner "chain delay" "CLKN rise" "lowest FP" \
            "100 us, keepers" "100 us, bare" "settled, keepers" "settled, bare" "settled ratio"} $table]

    set table {}
    foreach schematic $schematics {
        foreach cell $cells {
            dict for {corner settings} $domain {
                set point [label $corner [dict get $settings vdd]]
                foreach state {held evaluated precharge} {
                    foreach variant {keepers bare} {
                        set row [list $schematic $cell $corner $state $variant]
                        foreach source {vpwr clk clkn inputs} {
                            lappend row [amps [figure $values $point $schematic $variant current \
                                ${cell}_${state}_$source]]
                        }
                        set total [expr {$state eq "held" ? "${cell}_settled" : "${cell}_$state"}]
                        lappend row [amps [figure $values $point $schematic $variant current $total]]
                        lappend table $row
                    }
                }
            }
        }
    }
    lappend parts [heading "Leakage by state and source" -] \
        "Settled current into each pin of the cell, reached through precharge, CLK\
rise and, for the evaluated state, data rising 10 ns after CLK. Held and\
evaluated are averaged over the tenth millisecond of evaluation, precharge\
over the second 100 us after CLK falls on the copy that evaluated. The total\
is the power of all pins over VDD, so a pin near ground adds nothing to it." \
        [::whisk::drive::table_text {schematic cell corner state variant VPWR CLK CLKN inputs total} $table]

    set table {}
    set header [list schematic cell corner]
    foreach delay $arrivals {
        lappend header "$delay ns"
    }
    lappend header window
    foreach schematic $schematics {
        foreach cell $cells {
            dict for {corner settings} $domain {
                set point [label $corner [dict get $settings vdd]]
                set row [list $schematic $cell $corner]
                foreach delay $arrivals {
                    lappend row [fraction [figure $values $point $schematic keepers arrival ${cell}_${delay}ns] 2]
                }
                set latest [window $values $point $schematic $cell]
                lappend row [expr {$latest < 0 ? "none" : "$latest ns"}]
                lappend table $row
            }
        }
    }
    lappend parts [heading Arrival -] \
        "Y over VDD 1 us after data rises, for each delay from CLK rise. The window\
is the latest delay before the first that leaves Y above 0.1 VDD." \
        [::whisk::drive::table_text $header $table]

    lassign $lowest corner supply
    set point [label $corner $supply]
    set table {}
    foreach schematic $schematics {
        foreach cell $cells {
            lappend table [list $schematic $cell \
                [fraction [figure $values $point $schematic keepers chain ${cell}_fall]] \
                [fraction [figure $values $point $schematic keepers chain ${cell}_high]] \
                [fraction [figure $values $point $schematic keepers arrival ${cell}_0ns] 2] \
                [format %.3f [figure $values $point $schematic keepers hold $cell]] \
                [format %.3f [figure $values $point $schematic bare hold $cell]]]
        }
    }
    lappend parts [heading "At [format %.2f $supply] V" -] \
        "Figures over VDD at $corner [format %.2f $supply] V and [dict get $domain $corner temp] C." \
        [::whisk::drive::table_text {schematic cell "chain fall" "chain high" "Y, data at 0 ns" "hold" "hold, bare"} $table]

    return "[join $parts \n\n]\n"
}

proc ::whisk::domino::sweepreport {values} {
    variable domain
    variable cells
    variable schematics
    variable sweep
    variable fanouts
    variable high
    set parts [list \
        ".. Generated by make domino-sweep (studies/domino.tcl) at commit [::whisk::drive::commit]; do not edit.\n.. Inputs: sha256 [digest]" \
        [heading "Domino supply sweep" =] \
        "Every bench of the operating-point study at each supply, on the source\
(sc8t) and dense (sc7t) schematics of [join $cells { and }], with CLK from an\
ideal source and CLKN from dclkdrv_1 with [fanout] gates on it. Chain figures\
are shares of VDD: how far the second stage's Y fell by the end of\
evaluation, and how high it stood after precharge and with data low. The\
current ratio is bare over keepers, averaged over 100 us of evaluation, and\
is left out where the current with the keepers is not above zero. The window\
is left out where the hold bench's least Y is under $high VDD, which includes\
its gate beside evaluating gates and alone on a driver."]
    foreach cell $cells {
        set table {}
        foreach schematic $schematics {
            dict for {corner settings} $domain {
                foreach supply $sweep {
                    set point [label $corner $supply]
                    set kept [figure $values $point $schematic keepers current $cell]
                    set drawn [figure $values $point $schematic bare current $cell]
                    set latest [window $values $point $schematic $cell]
                    set hold [figure $values $point $schematic keepers hold $cell]
                    set cut -
                    if {$kept > 0} {
                        set cut [format %.3g [expr {$drawn / $kept}]]
                    }
                    set open -
                    if {$hold >= $high} {
                        set open [expr {$latest < 0 ? "none" : "$latest ns"}]
                    }
                    lappend table [list $schematic $corner [format %.2f $supply] \
                        [format %.3f [figure $values $point $schematic keepers oxide $cell]] \
                        [fraction [figure $values $point $schematic keepers chain ${cell}_fall]] \
                        [fraction [figure $values $point $schematic keepers chain ${cell}_high]] \
                        [format %.3f $hold] \
                        [format %.3f [figure $values $point $schematic bare hold $cell]] \
                        $cut $open]
                }
            }
        }
        lappend parts [heading $cell -] [::whisk::drive::table_text \
            {schematic corner "VDD, V" "oxide, V" "chain fall" "chain high" hold "hold, bare" "current ratio" window} \
            $table]
    }

    set table {}
    foreach schematic $schematics {
        foreach cell $cells {
            dict for {corner settings} $domain {
                set point [label $corner [dict get $settings vdd]]
                set row [list $schematic $cell $corner]
                foreach count $fanouts {
                    set fallen [figure $values $point $schematic fanout-$count chain ${cell}_fall]
                    set held [figure $values $point $schematic fanout-$count chain ${cell}_high]
                    lappend row "[fraction $fallen 2] / [fraction $held 2]"
                }
                lappend table $row
            }
        }
    }
    set supplies [join [lmap {corner settings} $domain {
        string cat "$corner [format %.2f [dict get $settings vdd]] V"
    }] " and "]
    lappend parts [heading Fanout -] \
        "The chain with each number of gates on one dclkdrv_1, at $supplies, as\
fall / high over VDD. The gates past the two stages switch as the first\
stage does." \
        [::whisk::drive::table_text [concat {schematic cell corner} $fanouts] $table]
    return "[join $parts \n\n]\n"
}

# MAIN

proc ::whisk::domino::main {arguments} {
    variable reports
    variable sweepreport
    variable pending
    set command [lindex $arguments 0]
    switch -- $command {
        points {
            puts [points]
        }
        inputs {
            puts [inputs]
        }
        runs {
            set which [lindex $arguments 1]
            puts [expr {$which eq "sweep" ? [sweepruns] : [studyruns]}]
        }
        run {
            if {[llength $arguments] != 2} {
                error "usage: tclsh studies/domino.tcl run POINT/SCHEMATIC/VARIANT/BENCH"
            }
            set seconds [run [lindex $arguments 1]]
            puts "domino: [lindex $arguments 1], [format %.1f $seconds] s"
        }
        report {
            set values [gather [studyruns]]
            set rows [concat [criteria $values] [beyondrows $values]]
            set path [file join $reports domino.rst]
            write $path [report $values $rows]
            puts "domino: wrote [relative $path]"
            set offences [arrivals $values]
            set stale [fresh $sweepreport]
            if {$stale ne ""} {
                lappend offences $stale
            }
            set listed [::whisk::drive::rows $pending domino]
            lappend offences {*}[gate $rows $listed]
            dict for {key reason} $listed {
                puts "domino: listed miss $key"
            }
            foreach line $offences {
                puts "domino: $line"
            }
            return [expr {[llength $offences] > 0}]
        }
        sweep-report {
            set path [file join $reports domino_sweep.rst]
            write $path [sweepreport [gather [sweepruns]]]
            puts "domino: wrote [relative $path]"
        }
        default {
            error "usage: tclsh studies/domino.tcl points | inputs | runs \[sweep\] | run POINT/SCHEMATIC/VARIANT/BENCH | report | sweep-report"
        }
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::whisk::domino::main $::argv} status]} {
        puts stderr "domino: $status"
        exit 1
    }
    exit $status
}
