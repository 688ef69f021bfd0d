package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies domino.tcl]
set scratch [file join $root build studies dominocheck]
set point [::whisk::domino::label tt [dict get $::whisk::domino::domain tt vdd]]

# The cell table's window, and the next arrival of the study's list
set window [dict get [::whisk::table::entry dinv_1] arrival]
set late [lindex $::whisk::domino::arrivals [expr {[lsearch -exact $::whisk::domino::arrivals $window] + 1}]]

# A second simulation of dinv_1 for the study's oxide, arrival, hold and
# chain figures, written here with absolute times and without the benches'
# own measures: one copy each with data at CLK rise, at the window and at
# the next arrival after it, and none, and a chain of two stages with data
# at CLK rise, on one transient from the operating point. CLK rises at 2 us.
proc deck {} {
    set point [::whisk::domino::point $::point]
    set vdd [dict get $point vdd]
    set lines [list "* second simulation of dinv_1 at $::point" \
        ".lib [::whisk::devices::library] [dict get $point process]" \
        ".temp [dict get $point temp]" \
        ".option gmin=1e-15" \
        [::whisk::domino::netlist keepers] \
        "Vpwr vpwr 0 $vdd" \
        "Vclk clk 0 pwl(0 0 2u 0 2.001u $vdd)" \
        "Vclkn clkn 0 pwl(0 $vdd 2u $vdd 2.001u 0)"]
    foreach {copy start} [list early 2e-6 inside [expr {2e-6 + $::window * 1e-9}] \
            outside [expr {2e-6 + $::late * 1e-9}] still {}] {
        if {$start eq ""} {
            lappend lines "Xd$copy 0 clk clkn 0 0 vpwr vpwr y$copy whisk_sc8t__dinv_1"
        } else {
            lappend lines "Vd$copy d$copy 0 pwl(0 0 $start 0 [expr {$start + 1e-9}] $vdd)" \
                "Xd$copy d$copy clk clkn 0 0 vpwr vpwr y$copy whisk_sc8t__dinv_1"
        }
        lappend lines "Xl$copy y$copy 0 0 vpwr vpwr l$copy whisk_sc8t__inv_1"
    }
    lappend lines "Xfirst dearly clk clkn 0 0 vpwr vpwr yfirst whisk_sc8t__dinv_1" \
        "Xmiddle yfirst 0 0 vpwr vpwr between whisk_sc8t__inv_1" \
        "Xsecond between clk clkn 0 0 vpwr vpwr ysecond whisk_sc8t__dinv_1" \
        "Xlast ysecond 0 0 vpwr vpwr end whisk_sc8t__inv_1"
    lappend lines .control "tran 10n 102u" \
        "meas tran fell when v(ysecond)=[expr {$vdd / 2}] fall=1" \
        "meas tran fnpeak max v(xdearly.fn) from=1u to=5u" \
        "meas tran fpfloor min v(xdearly.fp) from=1u to=5u" \
        "meas tran inside find v(yinside) at=[expr {3e-6 + $::window * 1e-9 - 1e-9}]" \
        "meas tran outside find v(youtside) at=[expr {3e-6 + $::late * 1e-9 - 1e-9}]" \
        "meas tran still min v(ystill) from=2u to=102u" \
        .endc .end
    return [join $lines \n]
}

proc second {} {
    if {![info exists ::second]} {
        lassign [::whisk::spice::simulate [file join $::scratch run] [deck]] output reason
        set ::second [::whisk::spice::parse $output {fell fnpeak fpfloor inside outside still} $reason]
    }
    return $::second
}

proc study {bench} {
    ::whisk::domino::recall $::point/keepers/$bench
}

# FIGURES AGAINST THE SECOND SIMULATION

# The largest oxide voltage is FN above the grounded body of E_n and C_i, or
# VPWR above FP across the gate of P_p. The study takes every gate against
# every terminal, so it may read a little more, never less.
test dominocheck-oxide {the oxide figure of dinv_1 is the higher of FN and VDD less FP, within 5%} -body {
    set vdd [dict get [::whisk::domino::point $point] vdd]
    set values [second]
    set expected [expr {max([dict get $values fnpeak], $vdd - [dict get $values fpfloor])}]
    set figure [dict get [study oxide] dinv_1]
    set ratio [expr {$figure / $expected}]
    puts [format "dominocheck: oxide %.4f V, second simulation %.4f V (%.4f)" $figure $expected $ratio]
    expr {$ratio >= 1.0 - 1e-3 && $ratio <= 1.05}
} -result 1

test dominocheck-fp {the lowest FP of dinv_1 is that of the second simulation, within 5%} -body {
    set figure [dict get [study oxide] dinv_1_fp]
    set expected [dict get [second] fpfloor]
    puts [format "dominocheck: lowest FP %.4f V, second simulation %.4f V" $figure $expected]
    expr {$expected < 0 && abs($figure / $expected - 1) <= 0.05}
} -result 1

# The cell must evaluate with data at the window of the cell table and hold
# Y with data at the next arrival of the list, as the study measured.
test dominocheck-arrival {dinv_1 evaluates with data at its window and not at the next arrival} -body {
    set vdd [dict get [::whisk::domino::point $point] vdd]
    set values [second]
    dict set figures $point keepers arrival [study arrival]
    set measured [::whisk::domino::window $figures $point dinv_1]
    puts [format "dominocheck: window %s ns, Y %.3f VDD at %s ns and %.3f VDD at %s ns" $measured \
        [expr {[dict get $values inside] / $vdd}] $window [expr {[dict get $values outside] / $vdd}] $late]
    list [expr {$measured == $window}] [expr {[dict get $values inside] / $vdd <= 0.1}] \
        [expr {[dict get $values outside] / $vdd > 0.1}]
} -result {1 1 1}

test dominocheck-hold {the hold figure of dinv_1 is the second simulation's least Y, within 1%} -body {
    set vdd [dict get [::whisk::domino::point $point] vdd]
    set expected [expr {[dict get [second] still] / $vdd}]
    set figure [dict get [study hold] dinv_1]
    puts [format "dominocheck: hold %.4f, second simulation %.4f" $figure $expected]
    expr {abs($figure / $expected - 1) <= 0.01}
} -result 1

# The bench takes the second of two cycles, after a precharge, and this
# deck the first, from the operating point, so the two may differ a little.
# A band of 0.8 to 1.25 takes that and fails on a factor of two.
test dominocheck-chain {the chain delay of dinv_1 is that of the second simulation, within 0.8 to 1.25} -body {
    set expected [expr {[dict get [second] fell] - 2e-6}]
    set figure [dict get [study chain] dinv_1_delay]
    set ratio [expr {$figure / $expected}]
    puts [format "dominocheck: chain delay %.4g s, second simulation %.4g s (%.3f)" $figure $expected $ratio]
    expr {$ratio >= 0.8 && $ratio <= 1.25}
} -result 1

cleanupTests
