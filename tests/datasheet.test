package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char datasheet.tcl]
set cases [file join $root tests cases datasheet]

proc figures {file {corner tt}} {
    set source [::whisk::datasheet::corner whisk_sc8t $corner [file join $::cases $file]]
    return [::whisk::datasheet::figures whisk_sc8t nand2_1 $source]
}

proc arc {figures pin} {
    foreach arc [dict get $figures arcs] {
        if {[dict get $arc pin] eq $pin} {
            return $arc
        }
    }
    error "no arc from $pin"
}

# LEAKAGE PICKS

test datasheet-extremes {the worst and least states are picked in either order} -body {
    list [::whisk::table::extremes {{A 0 B 0} 4e-3 {A 0 B 1} 9e-3 {A 1 B 0} 1e-3 {A 1 B 1} 2e-3}] \
        [::whisk::table::extremes {{A 1 B 1} 2e-3 {A 1 B 0} 1e-3 {A 0 B 1} 9e-3 {A 0 B 0} 4e-3}]
} -result {{worst {{A 0 B 1} 9e-3} least {{A 1 B 0} 1e-3}} {worst {{A 0 B 1} 9e-3} least {{A 1 B 0} 1e-3}}}

test datasheet-extremes-none {no state fails} -body {
    ::whisk::table::extremes {}
} -returnCodes error -result {no values to pick from}

test datasheet-leakage {the Liberty's states are picked with their vectors, in both file orders} -body {
    set tt [figures tt.lib]
    set ss [figures ss.lib ss]
    list [dict get $tt worst] [dict get $tt least] [dict get $ss worst] [dict get $ss least]
} -result {{{A 1 B 0} 0.009} {{A 1 B 1} 0.001} {{A 1 B 0} 0.009} {{A 1 B 1} 0.001}}

test datasheet-when {a when is read into a vector in pin order} -body {
    ::whisk::liberty::vector {B & !A} {A B}
} -result {A 0 B 1}

test datasheet-when-garbled {a when that names another pin or leaves one out fails} -body {
    list [catch {::whisk::liberty::vector {A&C} {A B}} message] $message \
        [catch {::whisk::liberty::vector {!A} {A B}} message] $message
} -result {1 {when "A&C": cannot read "C"} 1 {when "!A" leaves B out}}

test datasheet-states-missing {leakage for three of four vectors fails} -body {
    figures three_states.lib
} -returnCodes error -result {whisk_sc8t__nand2_1: 3 leakage states, not 4}

# STATED POINT

test datasheet-point {every figure is the entry at the second slew and second load} -body {
    set figures [figures tt.lib]
    set arc [arc $figures B]
    list [dict get $figures slew] [dict get $figures load] \
        [dict get $arc cell_rise] [dict get $arc cell_fall] \
        [dict get $arc rise_transition] [dict get $arc fall_transition] \
        [dict get $arc rise_power] [dict get $arc fall_power]
} -result {0.05 0.004 0.611000 0.711000 0.811000 0.911000 0.011110 0.004110}

test datasheet-point-sample {the point is the characteriser's sample, the Verilog entry} -body {
    list $::whisk::char::sample $::whisk::verilog::entry
} -result {{1 1} {1 1}}

test datasheet-point-differs {tables at another point fail} -body {
    figures two_points.lib
} -returnCodes error -match glob -result {whisk_sc8t__nand2_1: cell_rise of B to Y is at slew 0.06 and load 0.004,*}

test datasheet-capacitance {input capacitance is read for each pin} -body {
    set figures [figures tt.lib]
    lmap pin {A B} {dict get $figures pins $pin rise}
} -result {0.0024 0.0021}

# INPUT ENERGY

# The tt case with one pattern replaced, from a scratch copy
proc altered {pattern replacement} {
    set text [::whisk::table::contents [file join $::cases tt.lib]]
    if {![regsub -- $pattern $text $replacement text]} {
        error "tt.lib holds no $pattern"
    }
    set folder [file join $::root build datasheet test]
    file mkdir $folder
    set path [file join $folder tt.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [::whisk::datasheet::figures whisk_sc8t nand2_1 [::whisk::datasheet::corner whisk_sc8t tt $path]]
}

test datasheet-energy {each input energy is the entry at the second slew, by pin and side vector} -body {
    dict get [figures tt.lib] energies
} -result {{pin A vector {B 0} rise_power -0.003090 fall_power 0.004110}\
    {pin B vector {A 0} rise_power -0.003190 fall_power 0.004210}}

foreach {name pattern replacement message} {
    missing {internal_power \(\) \{[^\}]*\}[^\}]*\}\s*when : "!A";\s*\}} {}
        {whisk_sc8t__nand2_1: pin B has no internal_power when !A}
    moving {when : "!A";} {when : "A";}
        {whisk_sc8t__nand2_1: pin B has internal_power when A, and only side vectors that keep the output still may have one}
    unconditioned {when : "!A";} {}
        {whisk_sc8t__nand2_1: pin B has internal_power without when, and only side vectors that keep the output still may have one}
    garbled {-0.003190,} {-0.0031x0,}
        {whisk_sc8t__nand2_1: pin B: rise_power values holds "-0.0031x0"}
    edge {rise_power \("power_3"\) \{[^\}]*\}\s*when : "!A"} {when : "!A"}
        {whisk_sc8t__nand2_1: pin B: 0 groups rise_power  in internal_power (), not one}
    slew {"0.01, 0.05, 0.4"\);\s*values \("-0.003200} {"0.01, 0.06, 0.4"); values ("-0.003200}
        {whisk_sc8t__nand2_1: rise_power of B when !A is at slew 0.06, the arcs at 0.05}
} {
    test datasheet-energy-$name "a missing or garbled input energy fails ($name)" -body {
        altered $pattern $replacement
    } -returnCodes error -result $message
}

# FAILURES

test datasheet-missing-liberty {a missing Liberty fails} -body {
    figures absent.lib
} -returnCodes error -match glob -result {*absent.lib: no such file}

test datasheet-missing-cell {a cell missing from the Liberty fails} -body {
    set source [::whisk::datasheet::corner whisk_sc8t tt [file join $cases tt.lib]]
    ::whisk::datasheet::figures whisk_sc8t inv_1 $source
} -returnCodes error -match glob -result {0 groups cell (whisk_sc8t__inv_1) in library *, not one}

test datasheet-garbled {a garbled Liberty fails} -body {
    figures garbled.lib
} -returnCodes error -match glob -result {*garbled.lib: expected "\}"*}

test datasheet-no-arc {a cell with no arc fails} -body {
    figures no_arc.lib
} -returnCodes error -result {whisk_sc8t__nand2_1: the Liberty has no arc}

test datasheet-no-leakage {a cell with no leakage fails} -body {
    figures no_leakage.lib
} -returnCodes error -result {whisk_sc8t__nand2_1: the Liberty has no leakage state}

test datasheet-units {a Liberty in other units fails} -body {
    figures picoseconds.lib
} -returnCodes error -match glob -result {*picoseconds.lib: time_unit is 1ps, not 1ns}

test datasheet-corner {a Liberty of another corner fails} -body {
    figures tt.lib ss
} -returnCodes error -match glob -result {*tt.lib: holds library whisk_sc8t__tt_025C_1v80, not whisk_sc8t__ss_100C_1v60}

test datasheet-domain {a domain without corners fails} -body {
    ::whisk::datasheet::write whisk_sc8t domino {inv_1}
} -returnCodes error -match glob -result {the domino domain has no corners yet*}

# TEXT

test datasheet-figure {figures keep four significant digits in the datasheet's units} -body {
    lmap value {0.04724321 2.101444e-05 -0.000764742 1.020866 0.1355 0} {
        ::whisk::datasheet::figure $value
    }
} -result {47.24 0.02101 -0.7647 1021 135.5 0}

test datasheet-bare {only brackets round the whole function are taken off} -body {
    lmap function {(!A) (!(A&B)) (A)|(B) !A} {::whisk::datasheet::bare $function}
} -result {!A !(A&B) (A)|(B) !A}

test datasheet-text {the tables name their sources and hold the figures at the point} -body {
    set source [::whisk::datasheet::corner whisk_sc8t tt [file join $cases tt.lib]]
    dict set source figures [::whisk::datasheet::figures whisk_sc8t nand2_1 $source]
    set text [::whisk::datasheet::text whisk_sc8t nand2_1 static [list $source] \
        {width 1.38 height 2.72 sites 3 site unithd site_width 0.46 template templates/sc8t.tcl
            target sc8t source build/whisk_sc8t/lef/whisk_sc8t__nand2_1.lef}]
    set lines [split $text \n]
    list [lindex $lines 0] \
        [lsearch -inline -glob $lines {.. table:: Arcs at tt*}] \
        [lsearch -all -inline -regexp $lines {^   (tt|B to Y|A    B=0|B    A=0) }]
} -match glob -result {{.. Generated by make datasheet (char/datasheet.tcl)*}\
    {.. table:: Arcs at tt (1.80 V, 25 C), from make char, tests/cases/datasheet/tt.lib}\
    {{   tt      1.80        25               50.00            4.000}\
    {   B to Y  negative unate  611.0            711.0            811.0                 911.0                 11.11             4.110}\
    {   A    B=0          tt      -3.090     4.110}\
    {   B    A=0          tt      -3.190     4.210}\
    {   tt      A=1 B=0       9.000       A=1 B=1       1.000}}}

test datasheet-text-area {an area that is not the LEF's fails} -body {
    set source [::whisk::datasheet::corner whisk_sc8t tt [file join $cases tt.lib]]
    dict set source figures [::whisk::datasheet::figures whisk_sc8t nand2_1 $source]
    ::whisk::datasheet::text whisk_sc8t nand2_1 static [list $source] \
        {width 1.84 height 2.72 sites 4 site unithd site_width 0.46 template templates/sc8t.tcl
            target sc8t source build/whisk_sc8t/lef/whisk_sc8t__nand2_1.lef}
} -returnCodes error -result {whisk_sc8t__nand2_1: Liberty area 3.7536 um2, LEF 1.84 by 2.72 um}

cleanupTests
