package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies domino.tcl]
set cases [file join $root tests cases dominohand]
set scratch [file join $root build studies dominohand]

# The typical corner of the domino domain at its chosen supply
set corner [::whisk::domino::point [::whisk::domino::label tt [dict get $::whisk::domino::domain tt vdd]]]
dict set corner name [::whisk::domino::label tt [dict get $corner vdd]]

# The bench averages the tenth millisecond of evaluation, once FP has
# recovered from the CLKN edge that coupled it below ground, and there it
# reads 0.98 to 1.01 of the hand figures at tt. A band of 0.8 to 1.25 takes
# that with room for the junction and gmin currents the hand leaves out,
# while a current or a ratio twice or half as large reads at least 1.98 or
# at most 0.53.
set bands {current {0.8 1.25} ratio {0.8 1.25}}

# Chains that carry the settled current, each from the supply to ground
# and listed as its state and devices. With the keepers, FN sits at CLKN
# (0 V) and Y at VDD, so R_p, E_n and KP_p leak with VDD across them. FP
# floats between KP_p and R_n at a few tens of mV, which moves KP_p's
# current by less than 1%. Bare, FN stays near VDD and E_n holds Y within
# 40 mV of ground against P_p, which conducts with its gate on FP at 0 V.
set chains {
    dinv_1 {
        keepers {{off MR_p} {off ME_n} {off MKP_p}}
        bare {{on MP_p}}
    }
    dnand2_1 {
        keepers {{off MR_pA} {off MR_pB} {off ME_nA ME_nB} {off MKP_p}}
        bare {{on MP_p}}
    }
}

# FIGURES

# Figures of the current bench as the study wrote them, or a case put where
# the study keeps them, both read by the study's own reader
proc current {variant {case ""}} {
    set run [dict get $::corner name]/$variant/current
    if {$case eq ""} {
        return [::whisk::domino::recall $run]
    }
    set folder [file join $::scratch cases]
    file mkdir [file join $folder $run]
    file copy -force [file join $::cases $case] [file join $folder $run figures.txt]
    set saved $::whisk::domino::folder
    set ::whisk::domino::folder $folder
    try {
        return [::whisk::domino::recall $run]
    } finally {
        set ::whisk::domino::folder $saved
    }
}

proc judge {bench hand band} {
    if {$bench <= 0 || $hand <= 0} {
        error "cannot compare $bench with $hand"
    }
    lassign $band low high
    set ratio [expr {double($bench) / $hand}]
    if {$ratio < $low || $ratio > $high} {
        error [format "bench %.4g, hand %.4g, %.3f of it, outside %s" $bench $hand $ratio $band]
    }
    return $ratio
}

# Settled figures of a cell against the hand figures, each within its band
proc compare {cell keepers bare hand} {
    global bands
    set with [dict get $keepers ${cell}_settled]
    set without [dict get $bare ${cell}_settled]
    set own [dict get $hand $cell]
    set faults {}
    set found {}
    foreach {label bench figure band} [list \
            keepers $with [dict get $own keepers] current \
            bare $without [dict get $own bare] current \
            ratio [expr {$without / $with}] [expr {[dict get $own bare] / [dict get $own keepers]}] ratio] {
        if {[catch {judge $bench $figure [dict get $bands $band]} result]} {
            lappend faults "$cell $label: $result"
        } else {
            lappend found [format "%s bench %.4g hand %.4g (%.3f)" $label $bench $figure $result]
        }
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return [join $found {, }]
}

# HAND

proc device {path name} {
    set found {}
    foreach device [::whisk::devices::parse $path] {
        if {[lindex [dict get $device source] end] eq $name} {
            lappend found $device
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] devices $name, not one"
    }
    return [lindex $found 0]
}

# A chain of p-devices runs from VDD down to its ammeter and one of
# n-devices from its ammeter down to ground, gates at VDD when on for n and
# off for p.
proc chain {index state devices} {
    set kinds [lsort -unique [lmap device $devices {::whisk::devices::kind [dict get $device model]}]]
    if {[llength $kinds] != 1} {
        error "chain $index mixes n- and p-devices"
    }
    if {$state ni {on off}} {
        error "chain $index is \"$state\", not on or off"
    }
    set kind [lindex $kinds 0]
    set gate [expr {($kind eq "n") == ($state eq "on") ? "vdd" : 0}]
    if {$kind eq "n"} {
        set lines [list "Va$index vdd a$index 0"]
        set nodes [list a$index]
        set body 0
    } else {
        set lines [list "Va$index a$index 0 0"]
        set nodes [list vdd]
        set body vdd
    }
    set count [llength $devices]
    for {set step 1} {$step < $count} {incr step} {
        lappend nodes c${index}_$step
    }
    lappend nodes [expr {$kind eq "n" ? 0 : "a$index"}]

    set step 0
    foreach device $devices {
        set size "w=[dict get $device w] l=[dict get $device l]"
        if {[dict get $device nf] != 1} {
            append size " nf=[dict get $device nf]"
        }
        lassign [lrange $nodes $step $step+1] upper lower
        if {$kind eq "n"} {
            set terminals "$upper $gate $lower $body"
        } else {
            set terminals "$lower $gate $upper $body"
        }
        lappend lines "X${index}_$step $terminals [dict get $device model] $size"
        incr step
    }
    return $lines
}

# Currents of every chain in one operating point, summed for each cell and
# state
proc currents {} {
    global chains corner root scratch
    set lines [list \
        "* domino keeper hand figures, [dict get $corner name]" \
        ".lib [::whisk::devices::library] [dict get $corner process]" \
        ".option gmin=1e-15" \
        ".temp [dict get $corner temp]" \
        "Vsupply vdd 0 [dict get $corner vdd]"]
    set prints {}
    set owners {}
    set index 0
    dict for {cell states} $chains {
        set path [file join $root cells $cell $cell.cdl]
        dict for {state list} $states {
            foreach item $list {
                set devices [lmap name [lrange $item 1 end] {device $path $name}]
                lappend lines "* $cell $state: $item" {*}[chain $index [lindex $item 0] $devices]
                lappend prints "let chain$index = i(va$index)" "print chain$index"
                dict set owners chain$index [list $cell $state]
                incr index
            }
        }
    }
    lappend lines .control op {*}$prints .endc .end

    lassign [::whisk::spice::simulate [file join $scratch hand] [join $lines \n]] output reason
    set values [::whisk::spice::parse $output [dict keys $owners] $reason]
    set sums {}
    dict for {name owner} $owners {
        set value [dict get $values $name]
        if {$value <= 0} {
            error "$name of [join $owner { }] carries $value A"
        }
        dict set sums {*}$owner [expr {([dict exists $sums {*}$owner] ? [dict get $sums {*}$owner] : 0) + $value}]
    }
    dict for {cell states} $sums {
        puts [format "dominohand: %s hand, keepers %.4g A, bare %.4g A" $cell \
            [dict get $states keepers] [dict get $states bare]]
    }
    return $sums
}

# The run is made once, and a failed run fails every test that needs it.
proc hand {} {
    global outcome
    if {![info exists outcome]} {
        set outcome [list [catch {currents} result] $result]
    }
    lassign $outcome code result
    if {$code} {
        error $result
    }
    return $result
}

# LIMITS

foreach band [dict keys $bands] {
    lassign [dict get $bands $band] low high
    test dominohand-limits-$band "the $band band takes $low and $high and nothing past them" -body {
        set found {}
        foreach bench [list [expr {0.999 * $low}] $low $high [expr {1.001 * $high}]] {
            lappend found [expr {[catch {judge $bench 1.0 [dict get $bands $band]}] ? "outside" : "within"}]
        }
        set found
    } -result {outside within within outside}
}

test dominohand-limits-sign {a current of zero or below is no figure} -body {
    lmap pair {{0 1e-14} {1e-14 0} {-1e-14 1e-14}} {
        expr {[catch {judge {*}$pair {0.5 2}}] ? "refused" : "taken"}
    }
} -result {refused refused refused}

# HAND AGAINST BENCH

foreach cell [dict keys $chains] {
    test dominohand-$cell "settled currents of $cell at [dict get $corner name] lie within the hand bands" -body {
        set found [compare $cell [current keepers] [current bare] [hand]]
        puts "dominohand: $cell at [dict get $corner name]: $found"
        set found within
    } -result within
}

# The measured case holds the current bench's figures at tt 0.62 V with its
# tenth-millisecond window, and each moved case has one of them twice or
# half as large.
foreach cell [dict keys $chains] {
    test dominohand-case-$cell "the measured case of $cell lies within the hand bands" -body {
        compare $cell [current keepers keepers.txt] [current bare bare.txt] [hand]
        set found within
    } -result within
}

foreach {name keepers bare cell message} {
    keepers-doubled keepers_doubled.txt bare.txt dinv_1 {dinv_1 keepers: *outside*dinv_1 ratio: *outside*}
    keepers-halved keepers_halved.txt bare.txt dinv_1 {dinv_1 keepers: *outside*dinv_1 ratio: *outside*}
    bare-doubled keepers.txt bare_doubled.txt dnand2_1 {dnand2_1 bare: *outside*dnand2_1 ratio: *outside*}
    bare-halved keepers.txt bare_halved.txt dnand2_1 {dnand2_1 bare: *outside*dnand2_1 ratio: *outside*}
} {
    test dominohand-case-$name "$cell fails with its figure in $name" -body {
        compare $cell [current keepers $keepers] [current bare $bare] [hand]
    } -returnCodes error -match glob -result $message
}

cleanupTests
