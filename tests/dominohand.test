package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies domino.tcl]
set cases [file join $root tests cases dominohand]
set scratch [file join $root build studies dominohand]

# The typical corner of the domino domain at its chosen supply, on the
# source schematic
set corner [::whisk::domino::point [::whisk::domino::label tt [dict get $::whisk::domino::domain tt vdd]]]
dict set corner name [::whisk::domino::label tt [dict get $corner vdd]]
set schematic sc8t

# BANDS

# Held: the bench averages the tenth millisecond of evaluation, once FP has
# recovered from the CLKN edge that coupled it below ground, and there it
# reads 0.93 to 0.99 of the hand figures at tt. A band of 0.8 to 1.25 takes
# that with room for the leakage of the nodes between devices, which the
# hand leaves out, while a current or a ratio twice or half as large reads
# at least 1.87 or at most 0.49.
#
# Evaluated: the bench reads 1.13 (dinv_1) and 1.18 (dnand2_1) of the hand
# figure. The hand leaves out FN, which R_p holds near VDD from VPWR
# against the leakage of the keeper stack and of its own diffusions, about
# 1e-14 A for each FN at tt. That only adds, so the band reaches to 1.5,
# and a current twice or half as large reads at least 2.25 or at most 0.59.
#
# Rise: the chain reads 0.99 (dinv_1) and 1.35 (dnand2_1) of the hand
# figure. Once R_p has raised FNB ahead of CLKN, E_nB conducts and CLKN
# also charges N1 of dnand2_1, which the hand leaves out. A band of 0.8 to
# 1.6 takes that, while a rise twice or half as long reads at least 1.98 or
# at most 0.68, and CLKN's fall through the driver's wide nMOS in place of
# its rise would read far under the band.
set bands {current {0.8 1.25} ratio {0.8 1.25} evaluated {0.8 1.5} rise {0.8 1.6}}

# HELD AND EVALUATED STATES

# Chains that carry the settled current of a state, each from the supply to
# ground and listed as its bias and devices. With the keepers, FN sits at
# CLKN (0 V) and Y at VDD, so R_p, E_n and KP_p leak with VDD across them.
# FP floats between KP_p and R_n a few tens of mV above ground, which moves
# KP_p's current by less than 1%. Bare, FN stays near VDD and E_n holds Y
# near ground against P_p, which conducts with its gate on FP at 0 V.
#
# Evaluated, Y is low and KP_p holds FP at CLK (VDD), so R_n leaks from CLK
# to VGND and P_p from VPWR into Y, and on through E_n into CLKN, each with
# VDD across it. The input holds C_i's source and drain at VDD over the
# grounded body (tied), and their leakage is the current into the input pin.
set chains {
    dinv_1 {
        keepers {{off MR_p} {off ME_n} {off MKP_p}}
        bare {{on MP_p}}
        evaluated {{off MR_n} {off MP_p} {tied MC_i}}
    }
    dnand2_1 {
        keepers {{off MR_pA} {off MR_pB} {off ME_nA ME_nB} {off MKP_p}}
        bare {{on MP_p}}
        evaluated {{off MR_n} {off MP_p} {tied MC_iA} {tied MC_iB}}
    }
}

# CLKN RISE

# Nodes while CLK falls after an evaluation with the inputs low: Y stays
# high, FP low, and FN and the keeper stack sit at CLKN's level (level).
# The device terminals on CLKN are moved by the AC source (clkn). The hand
# leaves out the charge that R_p brings to FN and that reaches CLKN through
# E_n and the keeper stack, the charge of N1 in dnand2_1, the 1 ns CLK edge
# and the driver's nMOS while it turns off.
set rising {
    gate {VPWR vdd VPB vdd Y vdd VGND 0 VNB 0 FP 0 A 0 B 0 CLK 0 CLKN clkn FN* level N1 level K* level}
    driver {VPWR vdd VPB vdd VGND 0 VNB 0 A 0 Y clkn}
}
set shares {0.2 0.5 0.8}                ;# of VDD, where CLKN is taken

# FIGURES

# Figures of a bench as the study wrote them, or a case put where the study
# keeps them, both read by the study's own reader
proc figures {variant bench {case ""}} {
    set run [dict get $::corner name]/$::schematic/$variant/$bench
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

# A figure of a bench against its hand figure within the band of that name
proc check {cell name band figures hand} {
    if {![dict exists $figures $name]} {
        error "$cell $band: no $name"
    }
    set bench [dict get $figures $name]
    if {[catch {judge $bench $hand [dict get $::bands $band]} result]} {
        error "$cell $band: $result"
    }
    return [format "%s bench %.4g hand %.4g (%.3f)" $band $bench $hand $result]
}

# HAND

# Devices of a CDL by name, each with its nodes in drain, gate, source and
# body order
proc devices {path} {
    set found {}
    foreach line [::whisk::devices::lines $path] {
        lassign $line number text
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
        if {![string match -nocase m* [lindex $words 0]]} {
            continue
        }
        if {[catch {::whisk::devices::device $words} device]} {
            error "$path:$number: cannot read device line ($device): $text"
        }
        if {[dict exists $found [lindex $words 0]]} {
            error "$path:$number: [lindex $words 0] given twice"
        }
        dict set device nodes [lrange $words 1 4]
        dict set found [lindex $words 0] $device
    }
    return $found
}

proc device {path name} {
    set found [devices $path]
    if {![dict exists $found $name]} {
        error "$path holds no device $name"
    }
    return [dict get $found $name]
}

proc size {device} {
    set text "w=[dict get $device w] l=[dict get $device l]"
    if {[dict get $device nf] != 1} {
        append text " nf=[dict get $device nf]"
    }
    return $text
}

# A chain of p-devices runs from VDD down to its ammeter and one of
# n-devices from its ammeter down to ground, gates at VDD when on for n and
# off for p. A tied n-device has its source and drain on the ammeter at
# VDD, its gate at VDD and its body at ground.
proc chain {index state devices} {
    set kinds [lsort -unique [lmap device $devices {::whisk::devices::kind [dict get $device model]}]]
    if {[llength $kinds] != 1} {
        error "chain $index mixes n- and p-devices"
    }
    if {$state ni {on off tied}} {
        error "chain $index is \"$state\", not on, off or tied"
    }
    set kind [lindex $kinds 0]
    if {$state eq "tied"} {
        if {$kind ne "n" || [llength $devices] != 1} {
            error "chain $index ties [llength $devices] devices of kind $kind, not one n-device"
        }
        set device [lindex $devices 0]
        return [list "Va$index vdd a$index 0" \
            "X${index}_0 a$index vdd a$index 0 [dict get $device model] [size $device]"]
    }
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
        lassign [lrange $nodes $step $step+1] upper lower
        if {$kind eq "n"} {
            set terminals "$upper $gate $lower $body"
        } else {
            set terminals "$lower $gate $upper $body"
        }
        lappend lines "X${index}_$step $terminals [dict get $device model] [size $device]"
        incr step
    }
    return $lines
}

proc header {title} {
    global corner
    return [list \
        "* $title, [dict get $corner name]" \
        ".lib [::whisk::devices::library] [dict get $corner process]" \
        ".option gmin=1e-15" \
        ".temp [dict get $corner temp]" \
        "Vsupply vdd 0 [dict get $corner vdd]"]
}

# Currents of every chain in one operating point, summed for each cell and
# state
proc currents {} {
    global chains root scratch
    set lines [header "domino leakage hand figures"]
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
        puts [format "dominohand: %s hand, keepers %.4g A, bare %.4g A, evaluated %.4g A" $cell \
            [dict get $states keepers] [dict get $states bare] [dict get $states evaluated]]
    }
    return $sums
}

# The level a node of a cell stands at, from the first pattern it matches
proc level {cell levels node} {
    foreach {pattern level} $levels {
        if {[string match $pattern $node]} {
            return $level
        }
    }
    error "$cell: node $node has no level while CLKN rises"
}

# Rise time of CLKN with the stated fanout of gates on one dclkdrv_1: the
# capacitance on CLKN over 0.6 VDD of swing, driven by the driver's pMOS.
# Each device with a terminal on CLKN is placed alone with that terminal on
# an AC source and its other terminals held at their levels. Capacitance is
# the imaginary part of the source current at 1 MHz, and current that of
# the pMOS into a held output, each averaged over the shares of VDD.
proc rises {} {
    global rising shares root scratch corner
    set driver $::whisk::domino::driver
    set vdd [dict get $corner vdd]
    set lines [header "domino CLKN rise hand figures"]
    set drives {}
    set caps {}
    set owners {}
    set index 0
    set point 0
    foreach share $shares {
        incr point
        set clkn [expr {$share * $vdd}]
        lappend lines "Vlevel$point level$point 0 $clkn"
        foreach cell [concat $driver $::whisk::domino::cells] {
            set levels [dict get $rising [expr {$cell eq $driver ? "driver" : "gate"}]]
            dict for {name device} [devices [file join $root cells $cell $cell.cdl]] {
                set nodes [lmap node [dict get $device nodes] {level $cell $levels $node}]
                if {"clkn" ni $nodes} {
                    continue
                }
                incr index
                set model [dict get $device model]
                set held [string map [list level level$point] $nodes]
                lappend lines "* $cell $name at $share VDD" \
                    "Vc$index c$index 0 dc $clkn ac 1" \
                    "Xc$index [string map [list clkn c$index] $held] $model [size $device]"
                lappend caps "let cap$index = -imag(i(vc$index)) / (2 * pi * 1e6)" "print cap$index"
                dict set owners cap$index [list $cell $share]
                if {$cell eq $driver && [::whisk::devices::kind $model] eq "p"} {
                    lappend lines "Vd$index o$index level$point 0" \
                        "Xd$index [string map [list clkn o$index] $held] $model [size $device]"
                    lappend drives "let drive$index = i(vd$index)" "print drive$index"
                    dict set owners drive$index [list $driver $share]
                }
            }
        }
    }
    lappend lines .control op {*}$drives "ac lin 1 1e6 1e6" {*}$caps .endc .end

    lassign [::whisk::spice::simulate [file join $scratch rise] [join $lines \n]] output reason
    set values [::whisk::spice::parse $output [dict keys $owners] $reason]
    set sums {}
    dict for {name owner} $owners {
        set value [dict get $values $name]
        if {$value <= 0} {
            error "$name of [lindex $owner 0] at [lindex $owner 1] VDD is $value"
        }
        set kind [expr {[string match cap* $name] ? "capacitance" : "current"}]
        dict set sums $kind {*}$owner [expr {([dict exists $sums $kind {*}$owner]
            ? [dict get $sums $kind {*}$owner] : 0) + $value}]
    }
    foreach kind {capacitance current} {
        if {![dict exists $sums $kind $driver]} {
            error "$driver has no [expr {$kind eq "current" ? "pMOS" : "device"}] on its output"
        }
    }

    set count [llength $shares]
    set fanout [::whisk::domino::fanout]
    set current [expr {[::tcl::mathop::+ {*}[dict values [dict get $sums current $driver]]] / $count}]
    set own [expr {[::tcl::mathop::+ {*}[dict values [dict get $sums capacitance $driver]]] / $count}]
    set swing [expr {([lindex $shares end] - [lindex $shares 0]) * $vdd}]
    set times {}
    foreach cell $::whisk::domino::cells {
        if {![dict exists $sums capacitance $cell]} {
            error "$cell has no device on CLKN"
        }
        set gate [expr {[::tcl::mathop::+ {*}[dict values [dict get $sums capacitance $cell]]] / $count}]
        set load [expr {$fanout * $gate + $own}]
        dict set times $cell [expr {$load * $swing / $current}]
        puts [format "dominohand: %s rise hand, %d gates of %.3g fF and the driver's %.3g fF,\
            %.3g nA, %.4g ns" $cell $fanout [expr {$gate * 1e15}] [expr {$own * 1e15}] \
            [expr {$current * 1e9}] [expr {[dict get $times $cell] * 1e9}]]
    }
    return $times
}

# Each hand deck runs once, and a failed run fails every test that needs it.
proc once {name} {
    global outcomes
    if {![info exists outcomes($name)]} {
        set outcomes($name) [list [catch {$name} result] $result]
    }
    lassign $outcomes($name) code result
    if {$code} {
        error $result
    }
    return $result
}

proc hand {} {
    return [once currents]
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

test dominohand-level-unknown {a node with no level fails the rise hand} -body {
    level dinv_1 [dict get $rising gate] XN
} -returnCodes error -result {dinv_1: node XN has no level while CLKN rises}

test dominohand-chain-tied {only a single n-device is tied} -body {
    set path [file join $root cells dinv_1 dinv_1.cdl]
    list [catch {chain 0 tied [list [device $path MP_p]]} message] $message \
        [catch {chain 0 tied [list [device $path MC_i] [device $path MR_n]]}]
} -result {1 {chain 0 ties 1 devices of kind p, not one n-device} 1}

# HAND AGAINST BENCH

foreach cell [dict keys $chains] {
    test dominohand-$cell "held currents of $cell at [dict get $corner name] lie within the hand bands" -body {
        set found [compare $cell [figures keepers current] [figures bare current] [hand]]
        puts "dominohand: $cell at [dict get $corner name]: $found"
        set found within
    } -result within

    test dominohand-evaluated-$cell "evaluated current of $cell at [dict get $corner name] lies within its band" -body {
        set found [check $cell ${cell}_evaluated evaluated [figures keepers current] \
            [dict get [hand] $cell evaluated]]
        puts "dominohand: $cell at [dict get $corner name]: $found"
        set found within
    } -result within

    test dominohand-rise-$cell "CLKN rise of the $cell chain at [dict get $corner name] lies within its band" -body {
        set found [check $cell ${cell}_rise rise [figures keepers chain] [dict get [once rises] $cell]]
        puts "dominohand: $cell at [dict get $corner name]: $found"
        set found within
    } -result within
}

# CASES

# The measured cases hold the current and chain figures at tt 0.75 V on the
# source schematic, and each moved case has one of them twice or half as
# large, left out or garbled.
foreach cell [dict keys $chains] {
    test dominohand-case-$cell "the measured case of $cell lies within the held bands" -body {
        compare $cell [figures keepers current keepers.txt] [figures bare current bare.txt] [hand]
        set found within
    } -result within

    test dominohand-case-evaluated-$cell "the measured case of $cell lies within the evaluated band" -body {
        check $cell ${cell}_evaluated evaluated [figures keepers current keepers.txt] \
            [dict get [hand] $cell evaluated]
        set found within
    } -result within

    test dominohand-case-rise-$cell "the measured case of $cell lies within the rise band" -body {
        check $cell ${cell}_rise rise [figures keepers chain chain.txt] [dict get [once rises] $cell]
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
        compare $cell [figures keepers current $keepers] [figures bare current $bare] [hand]
    } -returnCodes error -match glob -result $message
}

foreach {name case cell message} {
    doubled evaluated_doubled.txt dinv_1 {dinv_1 evaluated: bench *outside 0.8 1.5}
    halved evaluated_halved.txt dnand2_1 {dnand2_1 evaluated: bench *outside 0.8 1.5}
    missing evaluated_missing.txt dinv_1 {*/keepers/current/figures.txt: no dinv_1_evaluated}
    garbled evaluated_garbled.txt dnand2_1 {*/keepers/current/figures.txt:*: cannot read "current.dnand2_1_evaluated *,*"}
} {
    test dominohand-case-evaluated-$name "the evaluated check of $cell fails with its figure $name" -body {
        check $cell ${cell}_evaluated evaluated [figures keepers current $case] \
            [dict get [hand] $cell evaluated]
    } -returnCodes error -match glob -result $message
}

foreach {name case cell message} {
    doubled rise_doubled.txt dinv_1 {dinv_1 rise: bench *outside 0.8 1.6}
    halved rise_halved.txt dnand2_1 {dnand2_1 rise: bench *outside 0.8 1.6}
    missing rise_missing.txt dinv_1 {dinv_1 rise: no dinv_1_rise}
    garbled rise_garbled.txt dnand2_1 {*/keepers/chain/figures.txt:*: cannot read "chain.dnand2_1_rise *,*"}
} {
    test dominohand-case-rise-$name "the rise check of $cell fails with its figure $name" -body {
        check $cell ${cell}_rise rise [figures keepers chain $case] [dict get [once rises] $cell]
    } -returnCodes error -match glob -result $message
}

cleanupTests
