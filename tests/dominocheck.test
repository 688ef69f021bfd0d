package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies domino.tcl]
set scratch [file join $root build studies dominocheck]
set point [::whisk::domino::label tt [dict get $::whisk::domino::domain tt vdd]]
set schematic sc8t

# The cell table's window, and the next arrival of the study's list
set window [dict get [::whisk::table::entry dinv_1] arrival]
set late [lindex $::whisk::domino::arrivals [expr {[lsearch -exact $::whisk::domino::arrivals $window] + 1}]]

# A second simulation of dinv_1 for the study's oxide, arrival, hold, chain
# and CLKN rise figures, written here with absolute times and without the benches'
# own measures, on transients from the operating point. CLK rises at 2 us.
# Each group has a dclkdrv_1 of its own with the cell table's fanout of
# dinv_1 gates on it, every one placed, where the benches place one and an
# F source for the rest. Every gate drives an inv_1, as in the benches.
#
# The groups are copies with data at CLK rise (early), at the window and at
# the next arrival after it, and with the inputs low (still), and a chain of
# two stages with data at CLK rise whose first stage is copied to make up
# the fanout. Three more groups watch one gate with its input low: beside
# copies whose data rises with CLK (busy) or 10 ns after it (behind), and
# alone on its driver (alone). FP falls lowest at the CLK fall after an
# evaluation with the inputs low, coupled through KP_p while CLKN rises
# slowly and R_n is still off, so one more group of copies with the inputs
# low has a clock of its own that falls 1 us after its rise, as the oxide
# bench's does.
#
# Each group is a deck of its own, and the decks run together. Steps are at
# most 0.5 ns, because at tt 0.62 V, where the steps were set, Y of a gate
# whose data came just after the window fell slowly and read 0.29 VDD after
# 1 us at 0.2 and 0.5 ns steps, but 0.23 to 0.25 at 1 ns and under 0.02 at
# 2 ns and above. The copies with the inputs low (still) take 10 ns steps
# over their 100 us, which moved their least Y by 0.2% against 2 ns steps.
set groups {
    early {3.5u 0.5n} inside {3.5u 0.5n} outside {3.5u 0.5n} fall {3.5u 0.5n}
    chain {3.5u 0.5n} still {102u 10n} busy {3.5u 0.5n} behind {3.5u 0.5n} alone {3.5u 0.5n}
}

proc deck {groups stop step} {
    set point [::whisk::domino::point $::point]
    set vdd [dict get $point vdd]
    set fanout [::whisk::domino::fanout]
    set lines [list "* second simulation of dinv_1 at $::point, $fanout gates on each dclkdrv_1" \
        ".lib [::whisk::devices::library] [dict get $point process]" \
        ".temp [dict get $point temp]" \
        ".option gmin=1e-15" \
        [::whisk::domino::netlist $::schematic keepers] \
        "Vpwr vpwr 0 $vdd" \
        "Vclk clk 0 pwl(0 0 2u 0 2.001u $vdd)"]
    set measures {}
    foreach group $groups {
        if {$group eq "chain"} {
            lappend lines "Vdchain dchain 0 pwl(0 0 2u 0 2.001u $vdd)" \
                "Xdrvchain clk 0 0 vpwr vpwr clknchain whisk_sc8t__dclkdrv_1" \
                "Xfirst dchain clk clknchain 0 0 vpwr vpwr yfirst whisk_sc8t__dinv_1" \
                "Xmiddle yfirst 0 0 vpwr vpwr between whisk_sc8t__inv_1" \
                "Xsecond between clk clknchain 0 0 vpwr vpwr ysecond whisk_sc8t__dinv_1" \
                "Xlast ysecond 0 0 vpwr vpwr end whisk_sc8t__inv_1"
            for {set copy 1} {$copy <= $fanout - 2} {incr copy} {
                lappend lines "Xfirst$copy dchain clk clknchain 0 0 vpwr vpwr yfirst$copy whisk_sc8t__dinv_1" \
                    "Xmiddle$copy yfirst$copy 0 0 vpwr vpwr between$copy whisk_sc8t__inv_1"
            }
            lappend measures "meas tran fell when v(ysecond)=[expr {$vdd / 2}] fall=1"
            continue
        }

        # One watched gate with its input low, and neighbours with data
        set neighbours [dict create busy 2e-6 behind 2.01e-6 alone ""]
        if {[dict exists $neighbours $group]} {
            set start [dict get $neighbours $group]
            lappend lines "Xdrv$group clk 0 0 vpwr vpwr clkn$group whisk_sc8t__dclkdrv_1" \
                "X${group}0 0 clk clkn$group 0 0 vpwr vpwr y${group}0 whisk_sc8t__dinv_1" \
                "Xl${group}0 y${group}0 0 0 vpwr vpwr l${group}0 whisk_sc8t__inv_1"
            if {$start ne ""} {
                lappend lines "Vd$group d$group 0 pwl(0 0 $start 0 [expr {$start + 1e-9}] $vdd)"
                for {set copy 1} {$copy < $fanout} {incr copy} {
                    set gate $group$copy
                    lappend lines "X$gate d$group clk clkn$group 0 0 vpwr vpwr y$gate whisk_sc8t__dinv_1" \
                        "Xl$gate y$gate 0 0 vpwr vpwr l$gate whisk_sc8t__inv_1"
                }
            }
            lappend measures "meas tran held$group min v(y${group}0) from=2u to=3.5u"
            continue
        }

        set clock clk
        set data 0
        set starts [list early 2e-6 inside [expr {2e-6 + $::window * 1e-9}] outside [expr {2e-6 + $::late * 1e-9}]]
        if {[dict exists $starts $group]} {
            set start [dict get $starts $group]
            set data d$group
            lappend lines "Vd$group d$group 0 pwl(0 0 $start 0 [expr {$start + 1e-9}] $vdd)"
        } elseif {$group eq "fall"} {
            set clock clkfall
            lappend lines "Vclkfall clkfall 0 pwl(0 0 2u 0 2.001u $vdd 3u $vdd 3.001u 0)"
            lappend measures "meas tran rise trig v(clknfall) val=[expr {0.2 * $vdd}] td=2.5u rise=1\
                targ v(clknfall) val=[expr {0.8 * $vdd}] td=2.5u rise=1"
        } elseif {$group ne "still"} {
            error "\"$group\" is not a group of the second simulation"
        }
        lappend lines "Xdrv$group $clock 0 0 vpwr vpwr clkn$group whisk_sc8t__dclkdrv_1"
        for {set copy 1} {$copy <= $fanout} {incr copy} {
            set gate $group$copy
            lappend lines "X$gate $data $clock clkn$group 0 0 vpwr vpwr y$gate whisk_sc8t__dinv_1" \
                "Xl$gate y$gate 0 0 vpwr vpwr l$gate whisk_sc8t__inv_1"
            switch -- $group {
                early {
                    lappend measures "meas tran fnpeak$copy max v(x$gate.fn) from=1u to=5u" \
                        "meas tran fpearly$copy min v(x$gate.fp) from=1u to=5u"
                }
                inside {
                    lappend measures "meas tran inside$copy find v(y$gate) at=[expr {3e-6 + $::window * 1e-9 - 1e-9}]"
                }
                outside {
                    lappend measures "meas tran outside$copy find v(y$gate) at=[expr {3e-6 + $::late * 1e-9 - 1e-9}]"
                }
                fall {
                    lappend measures "meas tran fpfall$copy min v(x$gate.fp) from=1u to=5u"
                }
                still {
                    lappend measures "meas tran still$copy min v(y$gate) from=2u to=102u"
                }
            }
        }
    }
    lappend lines .control "tran $step $stop" {*}$measures .endc .end
    return [join $lines \n]
}

# Runs every deck at once, each in its own folder, and returns the output
# and failure of each
proc simulate {decks} {
    set program [::whisk::devices::program]
    if {$program eq ""} {
        error "ngspice is not on PATH"
    }
    set ::results {}
    dict for {name text} $decks {
        set folder [file join $::scratch $name]
        file delete -force $folder
        file mkdir $folder
        ::whisk::devices::spiceinit $folder
        set channel [open [file join $folder deck.sp] w]
        puts $channel $text
        close $channel
        ::whisk::devices::spawn $program $folder deck.sp $::whisk::spice::timeout \
            [list apply {{name output reason} {dict set ::results $name [list $output $reason]}} $name]
    }
    while {[dict size $::results] < [dict size $decks]} {
        vwait ::results
    }
    dict for {name result} $::results {
        set channel [open [file join $::scratch $name output.log] w]
        puts -nonewline $channel [lindex $result 0]
        close $channel
    }
    return $::results
}

# Figures of the second simulation, each the worst over its copies: the
# highest FN and Y at the window, the lowest FP, Y at the next arrival and
# held Y
set picks {
    fnpeak {early max} fpearly {early min} fpfall {fall min}
    inside {inside max} outside {outside min} still {still min}
}

# The decks run once, and a failed run fails every test that needs it.
proc second {} {
    if {![info exists ::second]} {
        set ::second [list [catch {measure} result] $result]
    }
    lassign $::second code result
    if {$code} {
        error $result
    }
    return $result
}

proc measure {} {
    set fanout [::whisk::domino::fanout]
    set decks {}
    set expected {}
    dict for {group timing} $::groups {
        dict set decks $group [deck [list $group] {*}$timing]
        set names {}
        if {$group eq "chain"} {
            lappend names fell
        } elseif {$group eq "fall"} {
            lappend names rise
        } elseif {$group in {busy behind alone}} {
            lappend names held$group
        }
        dict for {figure source} $::picks {
            if {[lindex $source 0] eq $group} {
                for {set copy 1} {$copy <= $fanout} {incr copy} {
                    lappend names $figure$copy
                }
            }
        }
        dict set expected $group $names
    }
    set values {}
    set faults {}
    dict for {group result} [simulate $decks] {
        lassign $result output reason
        if {[catch {::whisk::spice::parse $output [dict get $expected $group] $reason} found]} {
            lappend faults "$group: $found"
        } else {
            set values [dict merge $values $found]
        }
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return [worst $values $fanout]
}

proc worst {values fanout} {
    set worst [dict create fell [dict get $values fell] rise [dict get $values rise]]
    foreach group {busy behind alone} {
        dict set worst held$group [dict get $values held$group]
    }
    dict for {figure source} $::picks {
        set found {}
        for {set copy 1} {$copy <= $fanout} {incr copy} {
            lappend found [dict get $values $figure$copy]
        }
        dict set worst $figure [::tcl::mathfunc::[lindex $source 1] {*}$found]
    }
    dict set worst fpfloor [expr {min([dict get $worst fpearly], [dict get $worst fpfall])}]
    dict set worst held [::tcl::mathfunc::min [dict get $worst still] [dict get $worst heldbusy] \
        [dict get $worst heldbehind] [dict get $worst heldalone]]
    return $worst
}

proc study {bench} {
    ::whisk::domino::recall $::point/$::schematic/keepers/$bench
}

# BANDS

# Figure over the second simulation's. The oxide figure may read a little
# more, never less, and the chain delay comes from another cycle (see below).
set bands {oxide {0.999 1.05} fp {0.95 1.05} hold {0.99 1.01} chain {0.8 1.25} rise {0.95 1.05}}

proc within {band figure expected} {
    if {$expected == 0 || $figure / $expected <= 0} {
        error "cannot compare $figure with $expected"
    }
    lassign [dict get $::bands $band] low high
    set ratio [expr {double($figure) / $expected}]
    return [expr {$ratio >= $low && $ratio <= $high}]
}

foreach band [dict keys $bands] {
    lassign [dict get $bands $band] low high
    test dominocheck-limits-$band "the $band band takes $low and $high and nothing past them" -body {
        lmap ratio [list [expr {0.999 * $low}] $low $high [expr {1.001 * $high}]] {
            expr {[within $band $ratio 1.0] ? "within" : "outside"}
        }
    } -result {outside within within outside}
}

test dominocheck-limits-sign {figures of opposite sign or against zero are refused} -body {
    lmap pair {{1 0} {-0.1 0.1} {0.1 -0.1}} {
        expr {[catch {within fp {*}$pair}] ? "refused" : "taken"}
    }
} -result {refused refused refused}

# Two copies with unequal figures, in both orders
test dominocheck-worst {the worst copy is taken whichever comes first} -body {
    set found {}
    foreach order {0 1} {
        set values {fell 1 rise 1 heldbusy 0.8 heldbehind 0.85 heldalone 0.9}
        if {$order} {
            set values {fell 1 rise 1 heldbusy 0.9 heldbehind 0.85 heldalone 0.8}
        }
        foreach {figure low high} {fnpeak 0.9 1.0 fpearly -0.2 -0.1 fpfall -0.3 -0.15
                inside 0.01 0.02 outside 0.5 0.6 still 0.95 0.97} {
            set pair [expr {$order ? [list $high $low] : [list $low $high]}]
            dict set values ${figure}1 [lindex $pair 0]
            dict set values ${figure}2 [lindex $pair 1]
        }
        if {$order} {
            dict set values fpearly1 -0.4
        }
        set picked [worst $values 2]
        lappend found [lmap figure {fnpeak fpearly fpfall inside outside still fpfloor held} {
            dict get $picked $figure
        }]
    }
    set found
} -result {{1.0 -0.2 -0.3 0.02 0.5 0.95 -0.3 0.8} {1.0 -0.4 -0.3 0.02 0.5 0.95 -0.4 0.8}}

test dominocheck-held {the held figure is the least of the alike copies and the three watched gates} -body {
    lmap low {still heldbusy heldbehind heldalone} {
        set values {fell 1 rise 1 heldbusy 0.9 heldbehind 0.9 heldalone 0.9}
        foreach {figure value} {fnpeak 1 fpearly -0.2 fpfall -0.2 inside 0.01 outside 0.5 still 0.9} {
            dict set values ${figure}1 $value
        }
        dict set values [expr {$low eq "still" ? "still1" : $low}] 0.7
        dict get [worst $values 1] held
    }
} -result {0.7 0.7 0.7 0.7}

# FIGURES AGAINST THE SECOND SIMULATION

# The largest oxide voltage is FN above the grounded body of E_n and C_i, or
# VPWR above FP across the gate of P_p. The study takes every gate against
# every terminal, so it may read a little more, never less.
test dominocheck-oxide {the oxide figure of dinv_1 is the higher of FN and VDD less FP, within 5%} -body {
    set vdd [dict get [::whisk::domino::point $point] vdd]
    set values [second]
    set expected [expr {max([dict get $values fnpeak], $vdd - [dict get $values fpfloor])}]
    set figure [dict get [study oxide] dinv_1]
    puts [format "dominocheck: oxide %.4f V, second simulation %.4f V (%.4f)" $figure $expected \
        [expr {$figure / $expected}]]
    within oxide $figure $expected
} -result 1

test dominocheck-fp {the lowest FP of dinv_1 is that of the second simulation, within 5%} -body {
    set figure [dict get [study oxide] dinv_1_fp]
    set expected [dict get [second] fpfloor]
    puts [format "dominocheck: lowest FP %.4f V, second simulation %.4f V (%.4f V at CLK rise with data,\
        %.4f V at CLK fall with the inputs low)" $figure $expected [dict get [second] fpearly] [dict get [second] fpfall]]
    expr {$expected < 0 && [within fp $figure $expected]}
} -result 1

# The cell must evaluate with data at the window of the cell table and hold
# Y with data at the next arrival of the list, as the study measured.
test dominocheck-arrival {dinv_1 evaluates with data at its window and not at the next arrival} -body {
    set vdd [dict get [::whisk::domino::point $point] vdd]
    set values [second]
    dict set figures $point $schematic keepers arrival [study arrival]
    set measured [::whisk::domino::window $figures $point $schematic dinv_1]
    puts [format "dominocheck: window %s ns, Y %.3f VDD at %s ns and %.3f VDD at %s ns" $measured \
        [expr {[dict get $values inside] / $vdd}] $window [expr {[dict get $values outside] / $vdd}] $late]
    list [expr {$measured == $window}] [expr {[dict get $values inside] / $vdd <= 0.1}] \
        [expr {[dict get $values outside] / $vdd > 0.1}]
} -result {1 1 1}

test dominocheck-hold {the hold figure of dinv_1 is the second simulation's least Y, within 1%} -body {
    set vdd [dict get [::whisk::domino::point $point] vdd]
    set expected [expr {[dict get [second] held] / $vdd}]
    set figure [dict get [study hold] dinv_1]
    puts [format "dominocheck: hold %.4f, second simulation %.4f" $figure $expected]
    within hold $figure $expected
} -result 1

# The bench takes the second of two cycles, after a precharge, and this
# deck the first, from the operating point, so the two may differ a little.
# A band of 0.8 to 1.25 takes that and fails on a factor of two.
test dominocheck-chain {the chain delay of dinv_1 is that of the second simulation, within 0.8 to 1.25} -body {
    set expected [expr {[dict get [second] fell] - 2e-6}]
    set figure [dict get [study chain] dinv_1_delay]
    puts [format "dominocheck: chain delay %.4g s, second simulation %.4g s (%.3f)" $figure $expected \
        [expr {$figure / $expected}]]
    within chain $figure $expected
} -result 1

# CLK of the copies with the inputs low falls 1 us after its rise, into the
# state the chain bench's third cycle leaves: Y high and FN drained to
# CLKN. The bench's F source stands in for every gate past the two stages,
# so the two must agree closely. One gate more on the driver (F drawing
# fanout-1 times the first stage's current) reads 1.09.
test dominocheck-rise {the CLKN rise of the dinv_1 chain is that of the second simulation, within 5%} -body {
    set expected [dict get [second] rise]
    set figure [dict get [study chain] dinv_1_rise]
    puts [format "dominocheck: CLKN rise %.4g s, second simulation %.4g s (%.4f)" $figure $expected \
        [expr {$figure / $expected}]]
    within rise $figure $expected
} -result 1

cleanupTests
