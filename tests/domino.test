package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies domino.tcl]
set cases [file join $root tests cases domino]
set scratch [file join $root build studies domino test]
file mkdir $scratch

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc save {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a script with the study reading and writing figures and the report
# under the given folder
set digest [::whisk::domino::digest]

# The committed sweep report is taken as fresh there, with the digest of
# the inputs as they stand
proc within {folder body} {
    set saved [list $::whisk::domino::folder $::whisk::domino::reports $::whisk::domino::sweepreport]
    set ::whisk::domino::folder $folder
    set ::whisk::domino::reports [file join $folder reports]
    set ::whisk::domino::sweepreport [file join $folder domino_sweep.rst]
    file mkdir $folder
    set channel [open $::whisk::domino::sweepreport w]
    puts $channel ".. Inputs: sha256 $::digest"
    close $channel
    try {
        uplevel 1 $body
    } finally {
        lassign $saved ::whisk::domino::folder ::whisk::domino::reports ::whisk::domino::sweepreport
    }
}

# A copy of the study's cells and benches under build/, for tests that edit
# one of them
proc copied {} {
    set folder [file join $::scratch root]
    file delete -force $folder
    foreach cell {inv_1 dinv_1 dnand2_1} {
        file mkdir [file join $folder cells $cell]
        file copy [file join $::root cells $cell $cell.cdl] [file join $folder cells $cell]
    }
    file mkdir [file join $folder benches]
    foreach path [glob -directory [file join $::root benches] domino_*.sp] {
        file copy $path [file join $folder benches]
    }
    return $folder
}

proc rooted {folder body} {
    set saved $::whisk::domino::root
    set ::whisk::domino::root $folder
    try {
        uplevel 1 $body
    } finally {
        set ::whisk::domino::root $saved
    }
}

# POINTS

test domino-point-good {a point takes the process and temperature of its corner} -body {
    list [::whisk::domino::point tt-0.62] [::whisk::domino::point ss-0.45]
} -result {{process tt temp 25 vdd 0.62 name tt} {process ss temp 100 vdd 0.45 name ss}}

test domino-point-corner {a corner outside the domino domain is refused} -body {
    ::whisk::domino::point nokit-0.60
} -returnCodes error -result {nokit is not a corner of the domino domain (tt ss)}

test domino-point-garbled {a name that is not CORNER-SUPPLY is refused} -body {
    lmap name {tt_0.60 tt-60 TT-0.60 tt-0.62V tt-0.6 tt-0.620} {
        catch {::whisk::domino::point $name} message
        set message
    }
} -result [lmap name {tt_0.60 tt-60 TT-0.60 tt-0.62V tt-0.6 tt-0.620} {
    string cat "\"$name\" is not a point (CORNER-SUPPLY, such as tt-0.62)"
}]

test domino-points {make domino runs the chosen supplies and the lowest, seven runs a point} -body {
    set runs [::whisk::domino::runs [::whisk::domino::points]]
    list [::whisk::domino::points] [llength $runs] [lrange $runs 0 6]
} -result {{tt-0.62 ss-0.56 tt-0.30} 21 {tt-0.62/keepers/hold tt-0.62/bare/hold\
    tt-0.62/keepers/current tt-0.62/bare/current tt-0.62/keepers/arrival\
    tt-0.62/keepers/chain tt-0.62/keepers/oxide}}

test domino-run-bench {a run of a bench the study does not have is refused} -body {
    ::whisk::domino::run tt-0.62/keepers/leakage
} -returnCodes error -result {"leakage" is not a bench of the study (hold current arrival chain oxide)}

test domino-run-variant {a run of a variant its bench does not have is refused} -body {
    list [catch {::whisk::domino::run tt-0.62/bare/chain} message] $message \
        [catch {::whisk::domino::run tt-0.62/weak/hold} message] $message
} -result {1 {the chain bench does not run bare} 1 {the hold bench does not run weak}}

test domino-run-garbled {a run name of other than three parts, or of a bad point, is refused} -body {
    list [catch {::whisk::domino::run tt-0.62/hold} message] $message \
        [catch {::whisk::domino::run nokit-0.60/keepers/hold} message] $message
} -result {1 {"tt-0.62/hold" is not a run (POINT/VARIANT/BENCH)}\
    1 {nokit is not a corner of the domino domain (tt ss)}}

# NETLIST

# Device names of each subcircuit, from the X lines of a netlist
proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\.SUBCKT whisk_sc8t__(\S+)} $line -> cell]} {
            dict set found $cell {}
        } elseif {[regexp {^XM(\S+)} $line -> name]} {
            dict lappend found $cell $name
        }
    }
    return $found
}

test domino-netlist-keepers {the keepers variant is the three CDLs with every M line made an instance} -body {
    set expected [lmap cell {inv_1 dinv_1 dnand2_1} {
        regsub -all -line {^M} [contents [file join $root cells $cell $cell.cdl]] XM
    }]
    set text [::whisk::domino::netlist keepers]
    list [expr {$text eq [join $expected \n]}] \
        [dict map {cell names} [devices $text] {llength $names}]
} -result {1 {inv_1 2 dinv_1 10 dnand2_1 17}}

test domino-netlist-bare {the bare variant drops exactly the KE_n and KP_p devices of the domino cells} -body {
    set kept [::whisk::domino::netlist keepers]
    set bare [::whisk::domino::netlist bare]
    set left [devices $bare]
    set dropped [dict map {cell names} [devices $kept] {
        set remaining [dict get $left $cell]
        lmap name $names {
            if {$name in $remaining} continue
            set name
        }
    }]
    list $dropped [expr {[lsearch -all -inline -not -regexp [split $kept \n] {^XMK[EP]_}]
        eq [split $bare \n]}]
} -result {{inv_1 {} dinv_1 {KE_n1 KE_n2 KE_n3 KE_n4 KP_p}\
    dnand2_1 {KE_nA1 KE_nA2 KE_nA3 KE_nA4 KE_nB1 KE_nB2 KE_nB3 KE_nB4 KP_p}} 1}

test domino-netlist-variant {a variant other than keepers or bare is refused} -body {
    ::whisk::domino::netlist weak
} -returnCodes error -result {"weak" is not a variant (keepers or bare)}

test domino-netlist-nokeeper {a keeper of the cell table that matches no device is an error} -body {
    set folder [copied]
    set path [file join $folder cells dinv_1 dinv_1.cdl]
    save $path [regsub -line {^MKP_p } [contents $path] {MHP_p }]
    rooted $folder {
        list [dict size [devices [::whisk::domino::netlist keepers]]] \
            [catch {::whisk::domino::netlist bare} message] $message
    }
} -result {3 1 {build/studies/domino/test/root/cells/dinv_1/dinv_1.cdl has no device KP_p,\
    which the cell table names as a keeper}}

test domino-netlist-lowercase {a keeper written as an m line is dropped too} -body {
    set folder [copied]
    set path [file join $folder cells dinv_1 dinv_1.cdl]
    save $path [regsub -line {^MKE_n4 } [contents $path] {mKE_n4 }]
    rooted $folder {
        lsearch -all -inline -regexp [split [::whisk::domino::netlist bare] \n] {KE_n}
    }
} -result {}

test domino-netlist-continued {a dropped device leaves no continuation line behind} -body {
    set folder [copied]
    set path [file join $folder cells dinv_1 dinv_1.cdl]
    save $path [regsub -line {^(MKP_p .*) l=0.15$} [contents $path] "\\1\n+ l=0.15 m=1"]
    rooted $folder {
        list [lsearch -all -inline -regexp [split [::whisk::domino::netlist bare] \n] {^\+|m=1}] \
            [lsearch -all -inline -regexp [split [::whisk::domino::netlist keepers] \n] {^XMKP_p .* l=0.15 m=1$}]
    }
} -match glob -result {{} {{XMKP_p FP Y CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 * l=0.15 m=1}}}

# DECK

test domino-deck-point {a deck opens with its title, then the models, temperature and supply of the point} -body {
    set lines [split [::whisk::domino::deck hold [::whisk::domino::point ss-0.56] keepers] \n]
    set models [lindex $lines 1]
    list [lindex $lines 0] [expr {$models eq ".lib [::whisk::devices::library] ss"}] \
        [file tail [lindex $models 1]] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4]
} -result {{* domino hold: Y of dinv_1 and dnand2_1 over 100 us of evaluation with the inputs low}\
    1 sky130.lib.spice {.temp 100} {.param vdd=0.56} {* inv_1: Y = !A}}

test domino-deck-tt {the typical point runs the tt models at 25 C} -body {
    lrange [split [::whisk::domino::deck chain [::whisk::domino::point tt-0.30] keepers] \n] 2 3
} -result {{.temp 25} {.param vdd=0.30}}

test domino-deck-gmin {every deck of the study sets gmin once} -body {
    dict map {bench variants} $::whisk::domino::benches {
        set lines [split [::whisk::domino::deck $bench [::whisk::domino::point tt-0.62] \
            [lindex $variants end]] \n]
        llength [lsearch -all -regexp $lines {^\.option gmin=1e-15( |$)}]
    }
} -result {hold 1 current 1 arrival 1 chain 1 oxide 1}

test domino-deck-title {a bench whose first line is not a title is an error} -body {
    set folder [copied]
    set path [file join $folder benches domino_hold.sp]
    save $path [join [lrange [split [contents $path] \n] 1 end] \n]
    rooted $folder {
        ::whisk::domino::deck hold [::whisk::domino::point tt-0.62] keepers
    }
} -returnCodes error -result {build/studies/domino/test/root/benches/domino_hold.sp has no title line}

# RECALL

# Reads a case as the figures.txt of a run
proc recalled {name run} {
    set folder [file join $::scratch recall]
    file delete -force $folder
    file mkdir [file join $folder $run]
    if {$name ne ""} {
        file copy [file join $::cases $name] [file join $folder $run figures.txt]
    }
    within $folder {
        ::whisk::domino::recall $run
    }
}

test domino-recall-good {every figure of the bench is read} -body {
    recalled hold.txt ss-0.56/bare/hold
} -result {dinv_1 0.9871 dnand2_1 0.9795}

test domino-recall-missing-file {a run without figures.txt fails} -body {
    recalled "" tt-0.62/keepers/hold
} -returnCodes error -match glob -result {*/recall/tt-0.62/keepers/hold/figures.txt: no such file (run make domino)}

test domino-recall-garbled {a line that does not parse fails, quoting it} -body {
    recalled garbled.txt tt-0.62/keepers/hold
} -returnCodes error -match glob -result {*/figures.txt:2: cannot read "hold.dnand2_1 0.97#95"}

test domino-recall-other {a line of another bench fails} -body {
    recalled other.txt tt-0.62/keepers/hold
} -returnCodes error -match glob -result {*/figures.txt:2: cannot read "oxide.dnand2_1 1.214"}

test domino-recall-twice {a name given twice fails} -body {
    recalled twice.txt tt-0.62/keepers/hold
} -returnCodes error -match glob -result {*/figures.txt:3: dinv_1 given twice}

test domino-recall-name {a missing name fails} -body {
    recalled missing.txt tt-0.62/keepers/hold
} -returnCodes error -match glob -result {*/figures.txt: no dnand2_1}

test domino-recall-fell {a chain that fell is read with its delays} -body {
    format %.3e [dict get [recalled chain_fell.txt tt-0.62/keepers/chain] dinv_1_delay]
} -result 2.315e-08

test domino-recall-delay {a chain fall of 0.501 without its delay fails} -body {
    recalled chain_nodelay.txt tt-0.62/keepers/chain
} -returnCodes error -match glob -result {*/figures.txt: no dinv_1_delay}

test domino-recall-held {a chain fall of 0.5 needs no delay} -body {
    dict keys [recalled chain_held.txt tt-0.62/keepers/chain]
} -result {dinv_1_fall dinv_1_high dnand2_1_delay dnand2_1_fall dnand2_1_high}

test domino-recall-stray {a name that is not a figure of the bench fails} -body {
    recalled stray.txt tt-0.62/keepers/hold
} -returnCodes error -match glob -result {*/figures.txt: dinv_2 is not a figure of the hold bench}

# FIGURES

# Arrival figures of one cell, Y over VDD below the evaluated
# level up to the window and above it after
proc arrival {cell window} {
    set values {}
    foreach delay $::whisk::domino::arrivals {
        dict set values ${cell}_${delay}ns [expr {$delay <= $window ? 0.012 : 0.962}]
    }
    return $values
}

# Figures of the three points that meet every criterion, with the bare hold
# failing everywhere and every window at 50 ns. Changes are key path and
# value pairs.
proc figures {{changes {}}} {
    set values {}
    foreach point [::whisk::domino::points] {
        foreach cell {dinv_1 dnand2_1} {
            dict set values $point keepers hold $cell 0.981
            dict set values $point bare hold $cell 0.412
            dict set values $point keepers current $cell 1e-10
            dict set values $point keepers current ${cell}_settled 1.2e-10
            dict set values $point bare current $cell 1e-7
            dict set values $point bare current ${cell}_settled 2.4e-7
            dict set values $point keepers chain ${cell}_fall 0.987
            dict set values $point keepers chain ${cell}_high 0.996
            dict set values $point keepers chain ${cell}_delay 2.3e-8
            dict set values $point keepers oxide $cell 1.214
            dict set values $point keepers oxide ${cell}_fp -0.102
        }
        dict set values $point keepers arrival [dict merge [arrival dinv_1 50] [arrival dnand2_1 50]]
    }
    foreach {path value} $changes {
        dict set values {*}$path $value
    }
    return $values
}

proc verdict {values criterion cell corner} {
    foreach row [::whisk::domino::criteria $values] {
        lassign $row name at where figure bound pass
        if {$name eq $criterion && $at eq $cell && $where eq $corner} {
            return $pass
        }
    }
    error "no row $criterion $cell $corner"
}

# WINDOW

proc window {fractions} {
    set values {}
    foreach delay $::whisk::domino::arrivals fraction $fractions {
        dict set values tt-0.62 keepers arrival dinv_1_${delay}ns $fraction
    }
    ::whisk::domino::window $values tt-0.62 dinv_1
}

test domino-window-latest {the window is the latest arrival before the first miss} -body {
    window {0.01 0.01 0.01 0.01 0.01 0.02 0.03 0.95 0.97 0.98 0.98}
} -result 50

test domino-window-bound {a Y of exactly 0.1 VDD evaluates and 0.101 misses} -body {
    list [window {0.01 0.01 0.01 0.01 0.01 0.02 0.1 0.95 0.97 0.98 0.98}] \
        [window {0.01 0.01 0.01 0.01 0.01 0.02 0.101 0.95 0.97 0.98 0.98}]
} -result {50 20}

test domino-window-again {an arrival that evaluates again after a miss does not extend the window} -body {
    window {0.01 0.01 0.01 0.01 0.01 0.62 0.03 0.04 0.97 0.98 0.98}
} -result 10

test domino-window-none {data at CLK rise that does not evaluate gives -1} -body {
    window {0.5 0.01 0.01 0.01 0.01 0.01 0.01 0.01 0.01 0.01 0.01}
} -result -1

test domino-window-missing {a missing arrival figure is an error} -body {
    ::whisk::domino::window [dict remove [figures] ss-0.56] ss-0.56 dinv_1
} -returnCodes error -result {no arrival.dinv_1_0ns of ss-0.56 keepers}

# CRITERIA

test domino-criteria-good {every row passes on figures within every bound} -body {
    set rows [::whisk::domino::criteria [figures]]
    list [llength $rows] [lsort -unique [lmap row $rows {lindex $row end}]]
} -result {24 1}

test domino-criteria-oxide {an oxide figure of 1.8 V passes and 1.801 V fails} -body {
    lmap value {1.8 1.801} {
        verdict [figures [list {ss-0.56 keepers oxide dnand2_1} $value]] oxide dnand2_1 ss
    }
} -result {1 0}

test domino-criteria-fall {a chain fall of 0.9 VDD passes and 0.899 fails} -body {
    lmap value {0.9 0.899} {
        verdict [figures [list {tt-0.62 keepers chain dinv_1_fall} $value]] "chain evaluates" dinv_1 tt
    }
} -result {1 0}

test domino-criteria-high {a chain high of 0.9 VDD passes and 0.899 fails} -body {
    lmap value {0.9 0.899} {
        verdict [figures [list {ss-0.56 keepers chain dinv_1_high} $value]] "chain precharges" dinv_1 ss
    }
} -result {1 0}

test domino-criteria-cut {a keeper current cut of 100 passes and 99.9 fails} -body {
    lmap value {1e-8 9.99e-9} {
        verdict [figures [list {tt-0.62 bare current dnand2_1} $value]] "keeper current cut" dnand2_1 tt
    }
} -result {1 0}

test domino-criteria-hold {a hold of 0.9 VDD passes and 0.899 fails} -body {
    lmap value {0.9 0.899} {
        verdict [figures [list {ss-0.56 keepers hold dinv_1} $value]] hold dinv_1 ss
    }
} -result {1 0}

# The verdicts of the bare hold rows of dinv_1 at tt and ss
proc bare {tt ss} {
    set values [figures [list {tt-0.62 bare hold dinv_1} $tt {ss-0.56 bare hold dinv_1} $ss]]
    list [verdict $values "hold fails bare" dinv_1 tt] [verdict $values "hold fails bare" dinv_1 ss]
}

test domino-criteria-bare {a bare hold that fails at tt only, or at ss only, passes at both corners} -body {
    list [bare 0.899 0.95] [bare 0.95 0.899]
} -result {{1 1} {1 1}}

test domino-criteria-kept {a bare hold of 0.9 VDD or more at both corners fails at both} -body {
    list [bare 0.95 0.95] [bare 0.9 0.9]
} -result {{0 0} {0 0}}

test domino-criteria-current {a keeper current of zero or below is an error} -body {
    lmap value {0 -1e-12} {
        catch {::whisk::domino::criteria [figures [list {ss-0.56 keepers current dinv_1} $value]]} message
        set message
    }
} -result {{ss-0.56: the current of dinv_1 with its keepers is 0 A, not above zero}\
    {ss-0.56: the current of dinv_1 with its keepers is -1e-12 A, not above zero}}

test domino-criteria-missing {a missing figure is an error} -body {
    set values [figures]
    dict unset values tt-0.62 bare hold
    ::whisk::domino::criteria $values
} -returnCodes error -result {no hold.dinv_1 of tt-0.62 bare}

# ARRIVALS

# Figures with the given windows of dinv_1 at tt and ss
proc windows {tt ss} {
    set values [figures]
    foreach point {tt-0.62 ss-0.56} window [list $tt $ss] {
        dict for {name value} [arrival dinv_1 $window] {
            dict set values $point keepers arrival $name $value
        }
    }
    return $values
}

test domino-arrivals-least {the cell table's 50 ns equal to the least window passes, in either order} -body {
    list [::whisk::domino::arrivals [windows 50 100]] [::whisk::domino::arrivals [windows 100 50]]
} -result {{} {}}

test domino-arrivals-order {the least of unequal windows is taken, in either order} -body {
    list [::whisk::domino::arrivals [windows 20 50]] [::whisk::domino::arrivals [windows 50 20]]
} -result [lrepeat 2 {{dinv_1: the cell table gives arrival "50", and the study measured 20 ns}}]

test domino-arrivals-differ {a cell table arrival under the least window is an offence too} -body {
    ::whisk::domino::arrivals [windows 100 200]
} -result {{dinv_1: the cell table gives arrival "50", and the study measured 100 ns}}

test domino-arrivals-table {a cell table arrival that differs is an offence with the study's windows} -body {
    set saved [::whisk::table::table]
    dict set ::whisk::table::cache dnand2_1 arrival 20
    try {
        ::whisk::domino::arrivals [figures]
    } finally {
        set ::whisk::table::cache $saved
    }
} -result {{dnand2_1: the cell table gives arrival "20", and the study measured 50 ns}}

# RUNS WITH A STAND-IN NGSPICE

# The stand-in prints the case output named by STUB_LOG, unless STUB asks
# it to crash or stay silent. STUB absent leaves it and every other
# ngspice off PATH.
proc stub {} {
    set folder [file join $::scratch bin]
    set path [file join $folder ngspice]
    save $path {#!/bin/sh
case "$STUB" in
crash) kill -SEGV $$ ;;
silent) exit 0 ;;
esac
cat "$STUB_LOG"
}
    file attributes $path -permissions 0755
    return $folder
}

proc stubbed {mode log body} {
    set path $::env(PATH)
    set ::env(PATH) [stub]:$path
    if {$mode eq "absent"} {
        file mkdir [file join $::scratch empty]
        set ::env(PATH) [file join $::scratch empty]
    }
    set ::env(STUB) $mode
    set ::env(STUB_LOG) [file join $::cases $log]
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $path
        unset ::env(STUB) ::env(STUB_LOG)
    }
}

# Runs over a stale figures.txt and returns the error, empty on success,
# and whether a figures.txt is left
proc attempt {run mode log} {
    set folder [file join $::scratch runs]
    save [file join $folder $run figures.txt] "hold.dinv_1 0.5\n"
    stubbed $mode $log {
        within $folder {
            set message ""
            if {[catch {::whisk::domino::run $run} error]} {
                set message $error
            }
        }
    }
    list $message [file exists [file join $folder $run figures.txt]]
}

test domino-stub-clean {a clean run writes figures.txt, which recall reads back} -body {
    lassign [attempt tt-0.62/keepers/hold print hold.out] message written
    within [file join $scratch runs] {
        set values [::whisk::domino::recall tt-0.62/keepers/hold]
    }
    list $message $written $values [file exists [file join $scratch runs tt-0.62/keepers/hold deck.sp]]
} -result {{} 1 {dinv_1 0.9871 dnand2_1 0.9795333} 1}

test domino-stub-crash {a crashed run fails and writes no figures} -body {
    attempt tt-0.62/keepers/hold crash hold.out
} -result {{ngspice was killed by SIGSEGV
no result for dinv_1, dnand2_1} 0}

test domino-stub-error {an ngspice error line fails the run with every name printed} -body {
    attempt tt-0.62/keepers/hold print error.out
} -result {{ngspice: Error: no such vector v(ynand)
ngspice: meas tran nand_low min v(ynand) from=2u to=102u failed!} 0}

test domino-stub-silent {a run that prints nothing fails} -body {
    attempt tt-0.62/bare/hold silent hold.out
} -result {{no result for dinv_1, dnand2_1} 0}

test domino-stub-missing {a run without one of its names fails} -body {
    attempt ss-0.56/keepers/hold print missing.out
} -result {{no result for dnand2_1} 0}

test domino-stub-fell {a chain that fell keeps the delay it printed} -body {
    lassign [attempt tt-0.62/keepers/chain print chain_fell.out] message written
    within [file join $scratch runs] {
        set values [::whisk::domino::recall tt-0.62/keepers/chain]
    }
    list $message $written [format %.3e [dict get $values dinv_1_delay]] \
        [format %.3e [dict get $values dnand2_1_delay]]
} -result {{} 1 2.315e-08 3.102e-08}

test domino-stub-delay {a chain that fell without printing its delay fails} -body {
    attempt tt-0.62/keepers/chain print chain_nodelay.out
} -result {{tt-0.62/keepers/chain: the second dinv_1 stage fell and printed no dinv_1_delay} 0}

test domino-stub-deck {a run whose deck cannot be written leaves no figures} -body {
    set folder [copied]
    set path [file join $folder benches domino_hold.sp]
    save $path [join [lrange [split [contents $path] \n] 1 end] \n]
    rooted $folder {
        attempt tt-0.62/keepers/hold print hold.out
    }
} -result {{build/studies/domino/test/root/benches/domino_hold.sp has no title line} 0}

test domino-stub-path {a run without ngspice on PATH leaves no figures} -body {
    attempt tt-0.62/keepers/hold absent hold.out
} -result {{ngspice is not on PATH} 0}

# MAIN

# Writes figures.txt of every run in the values under the folder
proc written {folder values} {
    file delete -force $folder
    dict for {point variants} $values {
        dict for {variant benches} $variants {
            dict for {bench names} $benches {
                save [file join $folder $point $variant $bench figures.txt] [join [lmap {name value} $names {
                    string cat $bench.$name " " $value
                }] \n]\n
            }
        }
    }
}

test domino-main-pass {report writes the report and exits zero when every criterion is met} -body {
    set folder [file join $scratch main]
    written $folder [figures]
    within $folder {
        set status [::whisk::domino::main report]
    }
    list $status [string match "*\nDomino operating point\n*" [contents [file join $folder reports domino.rst]]]
} -result {0 1} -output "domino: wrote build/studies/domino/test/main/reports/domino.rst\n"

test domino-main-fail {report exits non-zero and names the unmet criterion} -body {
    set folder [file join $scratch main]
    written $folder [figures {{ss-0.56 keepers oxide dnand2_1} 1.801}]
    within $folder {
        set status [::whisk::domino::main report]
    }
    list $status [regexp {oxide +dnand2_1 +ss +1\.801 +<= 1\.8 V +FAIL} \
        [contents [file join $folder reports domino.rst]]]
} -result {1 1} -output "domino: wrote build/studies/domino/test/main/reports/domino.rst
domino: dnand2_1 at ss: oxide is 1.801, against <= 1.8 V\n"

test domino-main-missing {report stops when a run has no figures} -body {
    set folder [file join $scratch main]
    written $folder [figures]
    file delete [file join $folder ss-0.56 bare current figures.txt]
    within $folder {
        ::whisk::domino::main report
    }
} -returnCodes error -match glob -result {*/main/ss-0.56/bare/current/figures.txt: no such file (run make domino)}

test domino-main-settled {report stops on a settled keeper current of zero} -body {
    set folder [file join $scratch main]
    written $folder [figures {{tt-0.62 keepers current dnand2_1_settled} 0}]
    within $folder {
        ::whisk::domino::main report
    }
} -returnCodes error -result {tt-0.62: the settled current of dnand2_1 with its keepers is 0 A, not above zero}

cleanupTests
