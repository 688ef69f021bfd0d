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

test dominosweep-inputs {the digest covers the schematics and every bench of the study} -body {
    ::whisk::domino::inputs
} -result {cells/inv_1/inv_1.cdl cells/dinv_1/dinv_1.cdl cells/dnand2_1/dnand2_1.cdl\
benches/domino_arrival.sp benches/domino_chain.sp benches/domino_current.sp\
benches/domino_hold.sp benches/domino_oxide.sp}

test dominosweep-digest {the digest is sixteen hex digits and repeats} -body {
    set first [::whisk::domino::digest]
    list [regexp {^[0-9a-f]{16}$} $first] [expr {$first eq [::whisk::domino::digest]}]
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

test dominosweep-changed {a changed bench changes the digest} -setup {
    set saved $::whisk::domino::root
    set copy [file join $scratch root]
    file delete -force $copy
    foreach path [::whisk::domino::inputs] {
        file mkdir [file dirname [file join $copy $path]]
        file copy [file join $saved $path] [file join $copy $path]
    }
    set ::whisk::domino::root $copy
} -body {
    set before [::whisk::domino::digest]
    set channel [open [file join $copy benches domino_hold.sp] a]
    puts $channel "* changed"
    close $channel
    expr {$before ne [::whisk::domino::digest]}
} -cleanup {
    set ::whisk::domino::root $saved
} -result 1

cleanupTests
