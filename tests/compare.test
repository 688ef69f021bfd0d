package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies compare.tcl]
set cases [file join $root tests cases compare]

proc library {name} {
    ::whisk::liberty::read [file join $::cases $name]
}

proc view {file name} {
    ::whisk::compare::described [library $file] $name
}

# A 2 x 3 table with a different value at every entry
set table {index_1 {1e-11 3e-11} index_2 {1e-15 2e-15 4e-15} values {{10 20 40} {30 60 120}}}

# UNITS

test compare-scale {Liberty units are read to SI} -body {
    lmap {text unit} {1ns s 1nW W 1.0000000000pf F 1V V 10ps s} {
        format %g [::whisk::compare::scale $text $unit]
    }
} -result {1e-09 1e-09 1e-12 1 1e-11}

test compare-scale-garbled {a unit of another quantity or an unknown prefix is refused} -body {
    list [catch {::whisk::compare::scale 1ns W}] [catch {::whisk::compare::scale 1kohm s}] \
        [catch {::whisk::compare::scale 1Gs s}]
} -result {1 1 1}

test compare-units {a case library's units give energy as volts times its load unit} -body {
    dict map {key value} [::whisk::compare::units [library ours.lib]] {format %g $value}
} -result {time 1e-09 capacitance 1e-12 power 1e-09 energy 1e-12}

# TABLE POINTS

test compare-entry {a table point is found by value, wherever it stands} -body {
    list [::whisk::compare::exact $table 3e-11 1e-15] [::whisk::compare::exact $table 1e-11 4e-15]
} -result {30 40}

test compare-entry-off {a value that is not an index point is refused} -body {
    ::whisk::compare::exact $table 3e-11 3e-15
} -returnCodes error -result {3e-15 is not a point of the index (1e-15 2e-15 4e-15)}

test compare-entry-near {a value within a millionth of an index point is that point} -body {
    list [::whisk::compare::exact $table 3.0000001e-11 2e-15] \
        [catch {::whisk::compare::exact $table 3.00001e-11 2e-15}]
} -result {60 1}

test compare-interpolate-points {interpolation at an index point gives its entry} -body {
    list [::whisk::compare::interpolate $table 1e-11 1e-15] [::whisk::compare::interpolate $table 3e-11 4e-15]
} -result {10.0 120.0}

test compare-interpolate-between {interpolation is bilinear between the four entries} -body {
    list [format %.6g [::whisk::compare::interpolate $table 2e-11 3e-15]] \
        [format %.6g [::whisk::compare::interpolate $table 1.5e-11 1.5e-15]]
} -result {60 22.5}

foreach {name slew load} {
    slew-low 0.99e-11 2e-15
    slew-high 3.03e-11 2e-15
    load-low 2e-11 0.99e-15
    load-high 2e-11 4.04e-15
} {
    test compare-interpolate-$name {a point 1% past the index is refused} -body {
        ::whisk::compare::interpolate $table $slew $load
    } -returnCodes error -match glob -result {* lies outside the index *}
}

test compare-interpolate-short {an index of one point is refused} -body {
    ::whisk::compare::interpolate {index_1 {1e-11} index_2 {1e-15 2e-15} values {{1 2}}} 1e-11 1e-15
} -returnCodes error -result {an index of 1 points cannot be interpolated}

# A table over the slew alone
set series {index_1 {1e-11 3e-11 9e-11} values {10 20 40}}

test compare-slew-entry {a point of a table over the slew is found by value} -body {
    list [::whisk::compare::slew_entry $series 3e-11] [::whisk::compare::slew_entry $series 9.00000001e-11] \
        [catch {::whisk::compare::slew_entry $series 5e-11}]
} -result {20 40 1}

test compare-slew-interpolate {a table over the slew is interpolated linearly} -body {
    lmap slew {1e-11 2e-11 6e-11 9e-11} {format %.6g [::whisk::compare::slew_interpolate $series $slew]}
} -result {10 15 30 40}

test compare-slew-interpolate-past {a slew 1% past the index is refused} -body {
    list [catch {::whisk::compare::slew_interpolate $series 0.99e-11} message] $message \
        [catch {::whisk::compare::slew_interpolate $series 9.09e-11}]
} -result {1 {9.9e-12 lies outside the index (1e-11 3e-11 9e-11)} 1}

test compare-point {the stated point is the second slew and load of our grid} -body {
    ::whisk::compare::point [view ours.lib whisk_sc8t__inv_1]
} -result {3.500000000000001e-11 2e-15}

test compare-point-grids {tables on two grids have no one stated point} -body {
    set ours [view ours.lib whisk_sc8t__inv_1]
    dict set ours arcs {A Y} fall_power index_2 {5e-16 2e-15 9e-15}
    ::whisk::compare::point $ours
} -returnCodes error -result {the tables of the cell lie on 2 grids, not one}

# LEAKAGE

test compare-vector {a when is read in the order of the inputs} -body {
    list [::whisk::liberty::vector {A2&!B1&!A1} {A1 A2 B1}] [::whisk::liberty::vector !A {A}]
} -result {{A1 0 A2 1 B1 0} {A 0}}

foreach {name when} {short !A1&A2 unknown !A1&A2&C twice A1&A1&!B1 garbled A1|A2&B1} {
    test compare-vector-$name {a when that does not give each input once is refused} -body {
        ::whisk::liberty::vector $when {A1 A2 B1}
    } -returnCodes error -match glob -result {*when "*}
}

test compare-states-missing {a cell without every leakage state is refused} -body {
    ::whisk::compare::states {!A&B 1e-12 A&B 2e-12 A&!B 3e-12} {A B} case
} -returnCodes error -result {case: 3 leakage states, not 4}

test compare-extremes {the worst and least states are picked with the values in either order} -body {
    set first {A 0 B 0} ; set second {A 1 B 1}
    list [::whisk::table::extremes [list $first 2e-12 {A 0 B 1} 5e-12 $second 9e-12]] \
        [::whisk::table::extremes [list $second 2e-12 {A 0 B 1} 5e-12 $first 9e-12]]
} -result {{worst {{A 1 B 1} 9e-12} least {{A 0 B 0} 2e-12}} {worst {{A 0 B 0} 9e-12} least {{A 1 B 1} 2e-12}}}

test compare-extremes-tie {equal values go to the first vector in sorted order} -body {
    list [::whisk::table::extremes {{A 1} 3e-12 {A 0} 3e-12}] \
        [::whisk::table::extremes {{A 0} 3e-12 {A 1} 3e-12}]
} -result {{worst {{A 0} 3e-12} least {{A 0} 3e-12}} {worst {{A 0} 3e-12} least {{A 0} 3e-12}}}

# CELLS

test compare-cell {ours, the peer's table point and the kit's interpolated figure} -body {
    set result [::whisk::compare::cell inv_1 tt [view ours.lib whisk_sc8t__inv_1] \
        [view late.lib sky130_fd_sc_hd__inv_1] [view coarse.lib sky130_fd_sc_hd__inv_1]]
    set row [lindex [dict get $result rows] 0]
    list [dict get $row arc] [dict get $row figure] [dict get $row ours] [dict get $row peer] \
        [format %.4f [dict get $row ratio]] [format %.4g [dict get $row kit]] \
        [lmap pick [dict get $result leakage] {
            list [dict get $pick pick] [lmap side {ours peer kit} {
                lassign [dict get $pick $side] vector watts
                list $vector [format %.3g $watts]
            }]
        }]
} -result {{A Y} cell_rise 1.11e-10 1.132e-9 0.0981 3.107e-09 {{worst {{{A 1} 2.7e-12} {{A 1} 2.5e-12} {{A 1} 2.1e-12}}} {least {{{A 0} 2e-13} {{A 0} 3e-13} {{A 0} 1e-13}}}}}

test compare-cell-arc {a peer without one of our arcs is refused} -body {
    set peer [view late.lib sky130_fd_sc_hd__inv_1]
    dict set peer arcs [dict create {B Y} [dict get $peer arcs {A Y}]]
    ::whisk::compare::cell inv_1 tt [view ours.lib whisk_sc8t__inv_1] $peer \
        [view coarse.lib sky130_fd_sc_hd__inv_1]
} -returnCodes error -result {inv_1 at tt: the peer has no arc A Y}

test compare-cell-extra {a kit cell with an arc that ours has not is refused} -body {
    set kit [view coarse.lib sky130_fd_sc_hd__inv_1]
    dict set kit arcs {B Y} [dict get $kit arcs {A Y}]
    ::whisk::compare::cell inv_1 tt [view ours.lib whisk_sc8t__inv_1] \
        [view late.lib sky130_fd_sc_hd__inv_1] $kit
} -returnCodes error -result {inv_1 at tt: the kit has arcs that ours has not ({B Y})}

# Views of inv_1 with input energies set, ours and the peer's by the side
# vector and the kit's without one
proc energized {} {
    set ours [view ours.lib whisk_sc8t__inv_1]
    set peer [view late.lib sky130_fd_sc_hd__inv_1]
    set kit [view coarse.lib sky130_fd_sc_hd__inv_1]
    set slews {1e-11 3.5e-11 1.225e-10}
    dict set ours inputs [dict create {A {B 0}} [dict create \
        rise_power [dict create index_1 $slews values {-3e-15 -3.1e-15 -3.2e-15}] \
        fall_power [dict create index_1 $slews values {4e-15 4.1e-15 4.2e-15}]]]
    dict set peer inputs [dict create {A {B 0}} [dict create \
        rise_power [dict create index_1 $slews values {-2e-15 -2.5e-15 -2.6e-15}] \
        fall_power [dict create index_1 $slews values {5e-15 5.1e-15 5.2e-15}]]]
    dict set kit inputs [dict create {A {}} [dict create \
        rise_power [dict create index_1 {1e-11 6e-11} values {-4e-15 -5e-15}] \
        fall_power [dict create index_1 {1e-11 6e-11} values {6e-15 8e-15}]]]
    return [list $ours $peer $kit]
}

test compare-cell-inputs {input energies: ours and the peer's by when, the kit's one group interpolated} -body {
    lassign [energized] ours peer kit
    set result [::whisk::compare::cell inv_1 tt $ours $peer $kit]
    lmap row [dict get $result energies] {
        list [dict get $row pin] [dict get $row vector] [dict get $row figure] [dict get $row ours] \
            [dict get $row peer] [format %.4f [dict get $row ratio]] [format %.4g [dict get $row kit]]
    }
} -result {{A {B 0} rise_power -3.1e-15 -2.5e-15 1.2400 -4.5e-15} {A {B 0} fall_power 4.1e-15 5.1e-15 0.8039 7e-15}}

foreach {name script message} {
    peer-missing {dict set peer inputs {}}
        {inv_1 at tt: the peer has no input energy of A when !B}
    peer-other {dict set peer inputs [dict create {A {B 1}} [dict get $peer inputs {A {B 0}}]]}
        {inv_1 at tt: the peer has no input energy of A when !B}
    peer-extra {dict set peer inputs {A {B 1}} [dict get $peer inputs {A {B 0}}]}
        {inv_1 at tt: the peer has input energies that ours has not (A when B)}
    kit-missing {dict set kit inputs {}}
        {inv_1 at tt: the kit has no input energy of A without when}
    kit-extra {dict set kit inputs {C {}} [dict get $kit inputs {A {}}]}
        {inv_1 at tt: the kit has input energies that ours has not (C)}
} {
    test compare-cell-inputs-$name "input energies that do not pair fail ($name)" -body {
        lassign [energized] ours peer kit
        eval $script
        ::whisk::compare::cell inv_1 tt $ours $peer $kit
    } -returnCodes error -result $message
}

test compare-described-inputs {input energies are read from our Liberty by when and from the kit's without} -body {
    set ours [::whisk::liberty::excerpt [file join $root libs whisk_sc8t lib whisk_sc8t__tt_025C_1v80.lib] \
        whisk_sc8t__nand2_1]
    set kit [::whisk::liberty::excerpt [::whisk::compare::kitlib tt] sky130_fd_sc_hd__nand2_1]
    set mine [dict get [::whisk::compare::described $ours whisk_sc8t__nand2_1] inputs]
    set theirs [dict get [::whisk::compare::described $kit sky130_fd_sc_hd__nand2_1] inputs]
    list [dict keys $mine] [llength [dict get $mine {A {B 0}} rise_power values]] [dict keys $theirs] \
        [format %.5g [lindex [dict get $theirs {A {}} rise_power values] 0]] \
        [format %.5g [lindex [dict get $theirs {A {}} rise_power index_1] 0]]
} -result {{{A {B 0}} {B {A 0}}} 5 {{A {}} {B {}}} -3.8955e-15 1e-11}

proc without {pattern} {
    set text [::whisk::table::contents [file join $::cases late.lib]]
    if {![regsub $pattern $text {} text]} {
        error "late.lib holds no $pattern"
    }
    ::whisk::compare::described [::whisk::liberty::parse $text late.lib] sky130_fd_sc_hd__inv_1
}

test compare-cell-table {an internal_power group without one of its tables is refused} -body {
    without {rise_power \("delay"\) \{[^\}]*\}}
} -returnCodes error -result {0 groups rise_power  in internal_power (), not one}

test compare-cell-power {an arc without internal_power is refused} -body {
    without {internal_power \(\) \{.*?\n            \}}
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: the arc A Y has no rise_power table}

test compare-measured {a table file reads as a view on its own grid} -body {
    set view [::whisk::compare::measured {library sky130_fd_sc_hd cell nand2_1
        slews {1e-11 3.5e-11} loads {5e-16 2e-15}
        leakage {{{A 0 B 0} 1e-13} {{A 0 B 1} 2e-12} {{A 1 B 0} 3e-12} {{A 1 B 1} 4e-12}}
        arcs {{pin A output Y tables {cell_rise {{1 2} {3 4}} cell_fall {{1 2} {3 4}}
            rise_transition {{1 2} {3 4}} fall_transition {{1 2} {3 4}}
            rise_power {{1 2} {3 4}} fall_power {{1 2} {3 4}}}}}
        input_power {{pin A vector {B 0} rise_power {5 6} fall_power {7 8}}
            {pin B vector {A 0} rise_power {9 10} fall_power {11 12}}}}]
    list [dict get $view leakage] [::whisk::compare::exact [dict get $view arcs {A Y} cell_fall] 3.5e-11 5e-16] \
        [dict keys [dict get $view inputs]] [::whisk::compare::slew_entry [dict get $view inputs {B {A 0}} fall_power] 3.5e-11]
} -result {{!A&!B 1e-13 !A&B 2e-12 A&!B 3e-12 A&B 4e-12} 3 {{A {B 0}} {B {A 0}}} 12}

test compare-ratio-zero {a zero divisor fails} -body {
    ::whisk::compare::ratio 1e-12 0.0
} -returnCodes error -result {cannot divide 1e-12 by 0.0}

test compare-peer {each static cell names its hd peer} -body {
    lmap name {inv_1 nand2_1 aoi21_1} {::whisk::compare::peer $name}
} -result {inv_1 nand2_1 a21oi_1}

test compare-peer-domino {a domino cell is not compared yet} -body {
    ::whisk::compare::peer dinv_1
} -returnCodes error -match glob -result {dinv_1 is a domino cell*}

# FILES

test compare-excerpt {only the named cells are read, and a brace in a comment is not counted} -body {
    set library [::whisk::liberty::excerpt [file join $cases early.lib] sky130_fd_sc_hd__inv_1]
    list [dict get $library name] [llength [::whisk::liberty::find $library cell]] \
        [::whisk::liberty::attribute [::whisk::liberty::one $library cell sky130_fd_sc_hd__inv_1] area]
} -result {early 1 3.7536}

test compare-excerpt-missing {a cell that is not in the file fails} -body {
    ::whisk::liberty::excerpt [file join $cases early.lib] sky130_fd_sc_hd__inv_2
} -returnCodes error -match glob -result {*early.lib: 0 cells named sky130_fd_sc_hd__inv_2, not one}

test compare-excerpt-twice {a cell that is in the file twice fails} -body {
    ::whisk::liberty::excerpt [file join $cases twice.lib] sky130_fd_sc_hd__inv_1
} -returnCodes error -match glob -result {*twice.lib: 2 cells named sky130_fd_sc_hd__inv_1, not one}

test compare-excerpt-unclosed {a cell group that is not closed fails} -body {
    ::whisk::liberty::excerpt [file join $cases unclosed.lib] sky130_fd_sc_hd__inv_1
} -returnCodes error -match glob -result {*unclosed.lib: cell sky130_fd_sc_hd__inv_1 is not closed}

test compare-excerpt-garbled {a garbled group fails} -body {
    ::whisk::liberty::excerpt [file join $cases garbled.lib] sky130_fd_sc_hd__inv_1
} -returnCodes error -match glob -result {*garbled.lib: unexpected "\}"}

test compare-excerpt-absent {a missing file fails} -body {
    ::whisk::liberty::excerpt [file join $cases absent.lib] sky130_fd_sc_hd__inv_1
} -returnCodes error -match glob -result {*absent.lib: no such file}

test compare-macro {a macro's area is its SIZE} -body {
    list [::whisk::compare::macro [file join $cases macros.lef] sky130_fd_sc_hd__inv_1] \
        [::whisk::compare::macro [file join $cases macros.lef] sky130_fd_sc_hd__a21oi_1]
} -result {3.7536 5.0048}

test compare-macro-size {a macro without SIZE fails} -body {
    ::whisk::compare::macro [file join $cases macros.lef] sky130_fd_sc_hd__inv_2
} -returnCodes error -match glob -result {*macros.lef: MACRO sky130_fd_sc_hd__inv_2 has no SIZE line}

test compare-macro-missing {a macro that is not in the file fails} -body {
    ::whisk::compare::macro [file join $cases macros.lef] sky130_fd_sc_hd__nand2_1
} -returnCodes error -match glob -result {*macros.lef: no MACRO sky130_fd_sc_hd__nand2_1}

cleanupTests
