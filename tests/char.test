package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char verilog.tcl]
set cases [file join $root tests cases char]
set scratch [file join $root build char test]
file mkdir $scratch

proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ARCS

proc senses {name} {
    lmap arc [::whisk::char::arcs [::whisk::char::cell $name]] {
        list [dict get $arc pin] [dict get $arc sense] [llength [dict get $arc vectors]]
    }
}

test char-arcs-nand2 {each pin of nand2_1 is negative unate with one side vector} -body {
    senses nand2_1
} -result {{A negative_unate 1} {B negative_unate 1}}

test char-arcs-aoi21 {B1 of aoi21_1 has three side vectors} -body {
    senses aoi21_1
} -result {{A1 negative_unate 1} {A2 negative_unate 1} {B1 negative_unate 3}}

test char-arcs-buf {buf_2 is positive unate} -body {
    senses buf_2
} -result {{A positive_unate 1}}

test char-arcs-binate {a pin that is not unate is refused} -body {
    ::whisk::char::arc {function {Y = A ^ B} inputs {A B}} A Y
} -returnCodes error -result {A to Y is not unate, and the characteriser writes unate arcs only}

test char-cell-domino {a domino cell is refused until the domino bench exists} -body {
    ::whisk::char::cell dinv_1
} -returnCodes error -match glob -result {dinv_1 is a domino cell*}

# STILL BENCHES

proc stills {name} {
    lmap bench [::whisk::char::still_benches [::whisk::char::cell $name]] {
        list [dict get $bench pin] [dict get $bench vector] [dict get $bench levels]
    }
}

test char-still-nand2 {each pin of nand2_1 is still with the other pin low} -body {
    stills nand2_1
} -result {{A {B 0} {Y 1}} {B {A 0} {Y 1}}}

test char-still-aoi21 {A1 and A2 of aoi21_1 are still under three vectors, B1 under one} -body {
    stills aoi21_1
} -result {{A1 {A2 0 B1 0} {Y 1}} {A1 {A2 0 B1 1} {Y 0}} {A1 {A2 1 B1 1} {Y 0}}\
    {A2 {A1 0 B1 0} {Y 1}} {A2 {A1 0 B1 1} {Y 0}} {A2 {A1 1 B1 1} {Y 0}} {B1 {A1 1 A2 1} {Y 0}}}

test char-still-inv {every edge of inv_1's A moves Y, so it has no still bench} -body {
    stills inv_1
} -result {}

test char-still-outputs {a vector under which the pin moves any output is not still} -body {
    list [::whisk::table::still {Y = A & B, Z = A | B} {A B} {Y Z} A] \
        [::whisk::table::still {Y = A & B, Z = B} {A B} {Y Z} A] \
        [::whisk::table::still {Z = B, Y = A & B} {A B} {Z Y} A]
} -result {{} {{B 0}} {{B 0}}}

# KIT CELLS

test char-peer-of {a kit cell is run as the peer of the static cell that names it} -body {
    lmap name {a21oi_1 inv_1 nand2_1} {::whisk::char::counterpart sky130_fd_sc_hd $name}
} -result {aoi21_1 inv_1 nand2_1}

test char-peer-unknown {a cell that the kit does not have is refused} -body {
    ::whisk::char::counterpart sky130_fd_sc_hd nocell_1
} -returnCodes error -result {sky130_fd_sc_hd__nocell_1 is the peer of no cell in the cell table}

test char-peer-none {a kit cell that is no peer is refused} -body {
    ::whisk::char::counterpart sky130_fd_sc_hd nor3_1
} -returnCodes error -result {sky130_fd_sc_hd__nor3_1 is the peer of no cell in the cell table}

test char-peer-domino {a kit cell that only a domino cell names is refused} -body {
    ::whisk::char::counterpart sky130_fd_sc_hd clkinv_1
} -returnCodes error -result {sky130_fd_sc_hd__clkinv_1 is the peer of 0 static cells (dclkdrv_1 in all), not one}

test char-peer-two {a kit cell that two static cells name is refused} -body {
    set saved $::whisk::table::cache
    dict set ::whisk::table::cache nor2_1 peer sky130_fd_sc_hd__nand2_1
    try {
        ::whisk::char::counterpart sky130_fd_sc_hd nand2_1
    } finally {
        set ::whisk::table::cache $saved
    }
} -returnCodes error -result {sky130_fd_sc_hd__nand2_1 is the peer of 2 static cells (nand2_1, dnand2_1, nor2_1 in all), not one}

test char-peer-run {a kit cell that is no peer fails before any run} -body {
    ::whisk::char::run sky130_fd_sc_hd nor3_1 tt
} -returnCodes error -result {sky130_fd_sc_hd__nor3_1 is the peer of no cell in the cell table}

test char-peer-grid {a peer is run on its cell's grid, so it needs that cell's table file} -body {
    set saved $::whisk::char::root
    set ::whisk::char::root [file join $scratch empty]
    try {
        ::whisk::char::run sky130_fd_sc_hd a21oi_1 tt
    } finally {
        set ::whisk::char::root $saved
    }
} -returnCodes error -match glob -result {*/build/whisk_sc8t/char/tt/aoi21_1/tables.tcl: no such file (run make char)}

test char-borrow {the borrowed grid keeps the table file's points and limits} -body {
    ::whisk::char::borrow {cell aoi21_1 corner ss slews {1e-11 3.5e-11 1.5e-9} loads {5e-16 2e-15 1.2e-13}}
} -result {slews {1e-11 3.5e-11 1.5e-9} loads {5e-16 2e-15 1.2e-13} limits {1e-11 1.5e-9 5e-16 1.2e-13}}

test char-borrow-empty {a table file without a grid is refused} -body {
    ::whisk::char::borrow {cell aoi21_1 corner ss slews {} loads {}}
} -returnCodes error -result {aoi21_1 at ss has no grid}

# GRID

test char-geometric {the grid runs exactly from the least to the greatest value} -body {
    ::whisk::char::geometric 1e-11 1.5e-9 5
} -result {1e-11 3.5e-11 1.225e-10 4.286e-10 1.5e-09}

test char-floor4 {the largest load is rounded down to four digits} -body {
    list [::whisk::char::floor4 1.35579e-13] [::whisk::char::floor4 1.355e-13] \
        [::whisk::char::floor4 9.99999e-14]
} -result {1.355e-13 1.355e-13 9.999e-14}

set limits {1e-11 1.5e-9 5e-16 1.355e-13}

foreach {name slew load} {
    slew-low 0.99e-11 1e-15
    slew-high 1.515e-9 1e-15
    load-low 1e-10 0.495e-15
    load-high 1e-10 1.369e-13
} {
    test char-grid-$name "a point 1% past the grid's limit is refused" -body {
        ::whisk::char::inside $limits $slew $load
    } -returnCodes error -match glob -result {* lies outside the grid's *}
}

test char-grid-corners {the grid's own corner points are accepted} -body {
    foreach slew {1e-11 1.5e-9} {
        foreach load {5e-16 1.355e-13} {
            ::whisk::char::inside $limits $slew $load
        }
    }
} -result {}

test char-grid-deck {the deck writer refuses a point past the limits} -body {
    set cell [::whisk::char::cell inv_1]
    ::whisk::char::deck [::whisk::char::corner tt] whisk_sc8t__inv_1 \
        [file join $cases whisk_sc8t__inv_1.spice] $cell [::whisk::char::benches $cell] {} \
        {{1e-10 1.369e-13 1e-9 1e-12}} $limits
} -returnCodes error -result {load 1.369e-13 F lies outside the grid's 5e-16 to 1.355e-13 F}

test char-grid-largest {a largest load past the library's bound is refused} -body {
    ::whisk::char::grid 1.01e-12
} -returnCodes error -match glob -result {largest load 1.01e-12 F lies outside*}

# REACH

test char-fit {the largest load is where the fitted edge meets the ceiling} -body {
    ::whisk::char::fit 0.6e-9 2.1e-9
} -result {1.4e-13}

test char-fit-flat {an edge that does not grow with load is refused} -body {
    ::whisk::char::fit 2.1e-9 0.6e-9
} -returnCodes error -match glob -result {the slowest edge does not grow with load*}

test char-fit-far {a cell that reaches the ceiling past the bound is refused} -body {
    ::whisk::char::fit 0.1e-9 0.2e-9
} -returnCodes error -match glob -result {the slowest edge reaches 1.5e-9 s at 2.15e-12 F*}

test char-slowest {the slowest edge is picked over both edges and every bench} -body {
    set benches {{name b0} {name b1}}
    set values {b0_p0_slew_rise 3 b0_p0_slew_fall 5 b1_p0_slew_rise 4 b1_p0_slew_fall 1}
    set reversed {b0_p0_slew_rise 4 b0_p0_slew_fall 1 b1_p0_slew_rise 3 b1_p0_slew_fall 5}
    list [::whisk::char::slowest $values $benches 0] [::whisk::char::slowest $reversed $benches 0]
} -result {5 5}

test char-greatest {a table entry is the greatest over the side vectors} -body {
    set benches {{name b0} {name b1} {name b2}}
    list [::whisk::char::greatest {b0_p3_delay_rise 2e-11 b1_p3_delay_rise 7e-11 b2_p3_delay_rise 5e-11} \
            $benches 3 delay_rise] \
        [::whisk::char::greatest {b0_p3_delay_rise 7e-11 b1_p3_delay_rise 2e-11 b2_p3_delay_rise -5e-11} \
            $benches 3 delay_rise]
} -result {7e-11 7e-11}

# DECK

proc measured {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^meas tran (\S+)} $line -> name]} {
            lappend names $name
        }
        if {[regexp {^print (.+)$} $line -> list]} {
            lappend names {*}$list
        }
    }
    return $names
}

proc nand2 {} {
    set cell [::whisk::char::cell nand2_1]
    set benches [::whisk::char::benches $cell]
    set states [::whisk::char::states $cell]
    set points {}
    foreach slew {1e-11 1.5e-9} {
        foreach load {5e-16 1.355e-13} {
            lappend points [list $slew $load 1e-9 1e-12]
        }
    }
    set text [::whisk::char::deck [::whisk::char::corner ss] whisk_sc8t__nand2_1 \
        [file join $::cases whisk_sc8t__nand2_1.spice] $cell $benches $states $points $::limits]
    return [list $text [::whisk::char::names $benches $states [llength $points]]]
}

test char-deck-names {the deck measures or prints every figure the reader expects} -body {
    lassign [nand2] text expected
    set measured [measured $text]
    set missing [lmap name $expected {expr {$name in $measured ? [continue] : $name}}]
    list [llength $expected] $missing
} -result {84 {}}

test char-deck-once {the models are loaded once, with gmin 1e-15 and the corner's temperature} -body {
    lassign [nand2] text
    set lines [split $text \n]
    list [llength [lsearch -all $lines .lib*]] [lsearch -inline $lines .lib*] \
        [llength [lsearch -all $lines ".option gmin=1e-15"]] [lsearch -inline $lines .temp*] \
        [llength [lsearch -all $lines reset]] [llength [lsearch -all $lines tran*]]
} -match glob -result {1 {.lib */sky130A/libs.tech/combined/sky130.lib.spice ss} 1 {.temp 100} 4 4}

test char-deck-side {a side input is tied high, and each leakage state has its own sources} -body {
    lassign [nand2] text
    lsearch -all -inline -regexp [split $text \n] {^X(b|k)[0-9]}
} -result {{Xb0 a_b0 side 0 0 b_b0 p_b0 y_b0 whisk_sc8t__nand2_1}\
    {Xb1 side a_b1 0 0 b_b1 p_b1 y_b1 whisk_sc8t__nand2_1}\
    {Xk0 0 0 0 0 b_k0 p_k0 o_k0_Y whisk_sc8t__nand2_1}\
    {Xk1 0 h_k1 0 0 b_k1 p_k1 o_k1_Y whisk_sc8t__nand2_1}\
    {Xk2 h_k2 0 0 0 b_k2 p_k2 o_k2_Y whisk_sc8t__nand2_1}\
    {Xk3 h_k3 h_k3 0 0 b_k3 p_k3 o_k3_Y whisk_sc8t__nand2_1}}

proc stilldeck {name} {
    set cell [::whisk::char::cell $name]
    set benches [::whisk::char::still_benches $cell]
    set points {}
    foreach slew {1e-11 3.5e-11 1.5e-9} {
        lappend points [list $slew 5e-16 1e-9 1e-12]
    }
    set text [::whisk::char::still_deck [::whisk::char::corner tt] whisk_sc8t__$name \
        [file join $::cases whisk_sc8t__$name.spice] $cell $benches $points $::limits]
    return [list $text [::whisk::char::still_names $benches [llength $points]]]
}

test char-still-deck-names {the still deck measures or prints every figure the reader expects} -body {
    lassign [stilldeck nand2_1] text expected
    set measured [measured $text]
    set missing [lmap name $expected {expr {$name in $measured ? [continue] : $name}}]
    list [llength $expected] $missing
} -result {24 {}}

test char-still-deck-once {the still deck loads the models once and runs one transient a slew} -body {
    lassign [stilldeck nand2_1] text
    set lines [split $text \n]
    list [lindex $lines 0] [llength [lsearch -all $lines .lib*]] \
        [llength [lsearch -all $lines ".option gmin=1e-15"]] [llength [lsearch -all $lines tran*]] \
        [lsearch -all -inline $lines {alterparam slew=*}]
} -result {{* whisk_sc8t__nand2_1 still benches, tt 1.8 V 25 C} 1 1 3\
    {{alterparam slew=1e-11} {alterparam slew=3.5e-11} {alterparam slew=1.5e-9}}}

test char-still-deck-side {the other input is tied low, the pin is driven and the output loaded} -body {
    lassign [stilldeck nand2_1] text
    lsearch -all -inline -regexp [split $text \n] {^(X|Vi_|Cl_)s[0-9]}
} -result {{Vi_s0 in a_s0 0} {Xs0 a_s0 0 0 0 b_s0 p_s0 o_s0_Y whisk_sc8t__nand2_1} {Cl_s0_Y o_s0_Y 0 {load}}\
    {Vi_s1 in a_s1 0} {Xs1 0 a_s1 0 0 b_s1 p_s1 o_s1_Y whisk_sc8t__nand2_1} {Cl_s1_Y o_s1_Y 0 {load}}}

test char-still-deck-energy {each edge's energy is its half cycle's supply charge less leakage, with no load taken off} -body {
    lassign [stilldeck nand2_1] text
    lsearch -all -inline -regexp [split $text \n] {^let s0_p0_}
} -result {{let s0_p0_supply = i(vp_s0) + i(vb_s0)}\
    {let s0_p0_energy_rise = -1.8 * (s0_p0_q1 - s0_p0_i1 * 1e-09)}\
    {let s0_p0_energy_fall = -1.8 * (s0_p0_q2 - s0_p0_i2 * 1e-09)}}

test char-still-deck-grid {the still deck refuses a slew past the limits} -body {
    set cell [::whisk::char::cell nand2_1]
    ::whisk::char::still_deck [::whisk::char::corner tt] whisk_sc8t__nand2_1 \
        [file join $cases whisk_sc8t__nand2_1.spice] $cell [::whisk::char::still_benches $cell] \
        {{1.6e-9 5e-16 1e-9 1e-12}} $limits
} -returnCodes error -result {input slew 1.6e-9 s lies outside the grid's 1e-11 to 1.5e-9 s}

# READER

set cell [::whisk::char::cell inv_1]
set names [::whisk::char::names [::whisk::char::benches $cell] [::whisk::char::states $cell] 1]

test char-read-good {every figure of a clean run is read} -body {
    dict get [::whisk::char::figures [case good.out] "" $names 1.8] b0_p0_delay_rise
} -result {4.724321e-11}

test char-read-missing {a missing measurement fails} -body {
    ::whisk::char::figures [case missing.out] "" $names 1.8
} -returnCodes error -result {no result for b0_p0_slew_fall}

test char-read-garbled {a garbled line fails} -body {
    ::whisk::char::figures [case garbled.out] "" $names 1.8
} -returnCodes error -match glob -result {garbled result line "b0_p0_delay_rise    =  4.72#321e-11*"}

test char-read-failed {a failed run fails with every figure printed} -body {
    ::whisk::char::figures [case good.out] "ngspice exited with status 1" $names 1.8
} -returnCodes error -result {ngspice exited with status 1}

test char-read-error {an ngspice error line fails} -body {
    ::whisk::char::figures [case error.out] "" $names 1.8
} -returnCodes error -result {ngspice: Error: measure  b0_p0_q9  find(AT) : out of interval}

test char-read-unsettled {an output that has not settled at the end of a half cycle fails} -body {
    ::whisk::char::figures [case unsettled.out] "" $names 1.8
} -returnCodes error -result {b0_p0_end_low: the output ends a half cycle at 0.9 V}

test char-read-settled-limit {an output 1% of VDD from its rail still passes} -body {
    set text [string map {2.153757e-09 0.0179} [case good.out]]
    dict get [::whisk::char::figures $text "" $names 1.8] b0_p0_end_low
} -result {0.0179}

test char-read-negative {a slew that is not positive fails} -body {
    ::whisk::char::figures [case negative.out] "" $names 1.8
} -returnCodes error -result {b0_p0_slew_rise is -3.603134e-11}

set stillnames [::whisk::char::still_names [::whisk::char::still_benches [::whisk::char::cell nand2_1]] 1]

test char-still-read-good {every figure of a clean still run is read} -body {
    set values [::whisk::char::figures [case still_good.out] "" $stillnames 1.8]
    list [dict get $values s0_p0_energy_rise] [dict get $values s1_p0_energy_fall]
} -result {-3.35676e-15 3.244835e-15}

test char-still-read-missing {a missing still energy fails} -body {
    ::whisk::char::figures [case still_missing.out] "" $stillnames 1.8
} -returnCodes error -result {no result for s1_p0_energy_fall}

test char-still-read-garbled {a garbled still energy fails} -body {
    ::whisk::char::figures [case still_garbled.out] "" $stillnames 1.8
} -returnCodes error -result {garbled result line "s0_p0_energy_rise = -3.35#676e-15"}

test char-still-read-moved {an output that leaves its rail on a still bench fails} -body {
    ::whisk::char::figures [case still_moved.out] "" $stillnames 1.8
} -returnCodes error -result {s0_p0_y_rise_end_high: the output ends a half cycle at 0.9 V}

# LABELS AND TABLE FILES

test char-label {corners are named as the kit names its libraries} -body {
    list [::whisk::char::label {process tt vdd 1.8 temp 25}] \
        [::whisk::char::label {process ss vdd 1.6 temp 100}] \
        [::whisk::char::label {process ff vdd 1.95 temp -40}]
} -result {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}

test char-load-other {a table file of another cell is refused} -body {
    set saved $::whisk::char::root
    set ::whisk::char::root [file join $scratch root]
    file mkdir [file join $scratch root build whisk_sc8t char tt inv_1]
    set channel [open [file join $scratch root build whisk_sc8t char tt inv_1 tables.tcl] w]
    puts $channel {set tables {library whisk_sc8t cell nand2_1 corner tt label tt_025C_1v80 vdd 1.8
        temp 25 process tt slews {} loads {} pins {} arcs {} leakage {} input_power {}}}
    close $channel
    try {
        ::whisk::char::load whisk_sc8t inv_1 tt
    } finally {
        set ::whisk::char::root $saved
    }
} -returnCodes error -match glob -result {*tables.tcl: holds nand2_1 at tt}

# A table file of nand2_1 at tt under a scratch root, with its input
# energies changed by the script given, then read back
proc reload {script {library whisk_sc8t} {name nand2_1}} {
    set folder [file join $::scratch power build $library char tt $name]
    file mkdir $folder
    set energies [list \
        {pin A vector {B 0} rise_power {-3e-15 -3.1e-15 -3.2e-15} fall_power {4e-15 4.1e-15 4.2e-15}} \
        {pin B vector {A 0} rise_power {-5e-15 -5.1e-15 -5.2e-15} fall_power {6e-15 6.1e-15 6.2e-15}}]
    apply [list energies $script] $energies
    set channel [open [file join $folder tables.tcl] w]
    puts $channel [list set tables [dict create library $library cell $name corner tt \
        label tt_025C_1v80 vdd 1.8 temp 25 process tt slews {1e-11 3.5e-11 1.5e-9} \
        loads {5e-16 2e-15 1e-13} pins {} arcs {} leakage {} input_power [set ::energies]]]
    close $channel
    set saved $::whisk::char::root
    set ::whisk::char::root [file join $::scratch power]
    try {
        return [::whisk::char::load $library $name tt]
    } finally {
        set ::whisk::char::root $saved
    }
}

test char-load-power {a table file's input energies are read back} -body {
    set tables [reload {set ::energies $energies}]
    lmap entry [dict get $tables input_power] {list [dict get $entry pin] [lindex [dict get $entry fall_power] 2]}
} -result {{A 4.2e-15} {B 6.2e-15}}

test char-load-power-missing {a table file without the energy of a still bench fails} -body {
    reload {set ::energies [lrange $energies 0 0]}
} -returnCodes error -match glob -result {*tables.tcl: no input energy of B with A=0}

test char-load-power-order {energies of another pin or vector than the bench's fail} -body {
    list [catch {reload {set ::energies [lreverse $energies]}} message] $message \
        [catch {reload {set ::energies [lreplace $energies 0 0 [dict replace [lindex $energies 0] vector {B 1}]]}} message] \
        [string range $message [string last : $message] end]
} -match glob -result {1 {*tables.tcl: no input energy of A with B=0} 1 {: no input energy of A with B=0}}

test char-load-power-garbled {a garbled input energy fails} -body {
    reload {set ::energies [lreplace $energies 1 1 [dict replace [lindex $energies 1] rise_power {-5e-15 x -5.2e-15}]]}
} -returnCodes error -match glob -result {*tables.tcl: rise_power of B with A=0 holds "x"}

test char-load-power-short {an input energy without a value at every slew fails} -body {
    reload {set ::energies [lreplace $energies 0 0 [dict replace [lindex $energies 0] fall_power {4e-15 4.1e-15}]]}
} -returnCodes error -match glob -result {*tables.tcl: fall_power of A with B=0 has 2 values, not 3}

test char-load-power-edge {an input energy without one of its edges fails} -body {
    reload {set ::energies [lreplace $energies 0 0 [dict remove [lindex $energies 0] rise_power]]}
} -returnCodes error -match glob -result {*tables.tcl: no rise_power of A with B=0}

test char-load-power-extra {an energy past the still benches fails} -body {
    reload {set ::energies [concat $energies [lrange $energies 0 0]]}
} -returnCodes error -match glob -result {*tables.tcl: 3 input energies, not 2}

test char-load-power-none {a table file without input energies fails} -body {
    set folder [file join $scratch power build whisk_sc8t char tt inv_1]
    file mkdir $folder
    set channel [open [file join $folder tables.tcl] w]
    puts $channel {set tables {library whisk_sc8t cell inv_1 corner tt label tt_025C_1v80 vdd 1.8
        temp 25 process tt slews {} loads {} pins {} arcs {} leakage {}}}
    close $channel
    set saved $::whisk::char::root
    set ::whisk::char::root [file join $scratch power]
    try {
        ::whisk::char::load whisk_sc8t inv_1 tt
    } finally {
        set ::whisk::char::root $saved
    }
} -returnCodes error -match glob -result {*tables.tcl: no input_power}

test char-load-power-peer {a peer's table file is held to the still benches of its cell} -body {
    list [llength [dict get [reload {set ::energies $energies} sky130_fd_sc_hd nand2_1] input_power]] \
        [catch {reload {set ::energies {}} sky130_fd_sc_hd nand2_1} message] \
        [string range $message [string last : $message] end]
} -result {2 1 {: no input energy of A with B=0}}

test char-load-missing {a missing table file fails} -body {
    ::whisk::char::load whisk_sc8t nocell tt
} -returnCodes error -match glob -result {*tables.tcl: no such file (run make char)}

# LIBERTY READER AND VERILOG

test char-liberty-when {a leakage state is written as Liberty's when} -body {
    ::whisk::liberty::when {A 0 B 1}
} -result {!A&B}

test char-liberty-xor {a function with ^ is refused by the Liberty writer} -body {
    set saved $::whisk::table::cache
    dict set ::whisk::table::cache nand2_1 function {Y = A & B ^ A}
    try {
        ::whisk::liberty::cell whisk_sc8t nand2_1 {}
    } finally {
        set ::whisk::table::cache $saved
    }
} -returnCodes error -result {nand2_1: the function of Y holds ^, which the writer does not carry into Liberty}

test char-liberty-read {the reader finds a table of a written library} -body {
    set library [::whisk::liberty::read [file join $root libs whisk_sc8t lib whisk_sc8t__tt_025C_1v80.lib]]
    set cell [::whisk::liberty::one $library cell whisk_sc8t__nand2_1]
    set timing [lindex [::whisk::liberty::find [::whisk::liberty::one $cell pin Y] timing] 1]
    list [::whisk::liberty::attribute $timing related_pin] \
        [llength [dict get [::whisk::liberty::values [::whisk::liberty::one $timing cell_rise]] values]]
} -result {B 5}

test char-liberty-garbled {a Liberty attribute without its semicolon fails} -body {
    ::whisk::liberty::read [file join $cases garbled.lib]
} -returnCodes error -match glob -result {*garbled.lib: expected ";" at token *}

test char-liberty-series {an input energy is written over the slews alone} -body {
    join [::whisk::liberty::series 4 rise_power power_5 {1e-11 3.5e-11} {-3.5e-15 -3.6e-15} 1e-12] \n
} -result {    rise_power ("power_5") {
        index_1 ("0.01, 0.035");
        values ("-0.0035, -0.0036");
    }}

proc inputs {{pattern ""} {replacement ""}} {
    set text [::whisk::table::contents [file join $::cases inputs.lib]]
    if {$pattern ne "" && ![regsub -- $pattern $text $replacement text]} {
        error "inputs.lib holds no $pattern"
    }
    set cell [::whisk::liberty::one [::whisk::liberty::parse $text inputs.lib] cell whisk_sc8t__nand2_1]
    return [dict create \
        A [::whisk::liberty::energies [::whisk::liberty::one $cell pin A] {A B}] \
        B [::whisk::liberty::energies [::whisk::liberty::one $cell pin B] {A B}]]
}

test char-liberty-energies {an input pin's groups are read by their when, or without one} -body {
    set found [inputs]
    list [dict keys [dict get $found A]] [dict get $found A {B 0} rise_power] \
        [dict keys [dict get $found B]] [dict get $found B {} fall_power values]
} -result {{{B 0}} {index_1 {0.01 0.05 0.4} values {-0.0031 -0.0032 -0.0033}} {{}} {0.0051 0.0052 0.0053}}

foreach {name pattern replacement message} {
    edge {rise_power \("power_3"\) \{[^\}]*\}\s*when} {when}
        {pin A: 0 groups rise_power  in internal_power (), not one}
    garbled {-0.0032,} {-0.00x2,}
        {pin A: rise_power values holds "-0.00x2"}
    short {"-0.0031, -0.0032, -0.0033"} {"-0.0031, -0.0032"}
        {pin A: rise_power has 2 values for 3 index points}
    index {index_1 \("0.01, 0.05, 0.4"\);\s*values \("-0.0031} {index_1 ("0.01, 0.05, 0.4"); index_2 ("0.001"); values ("-0.0031}
        {pin A: rise_power has a second index}
    rows {values \("-0.0031, -0.0032, -0.0033"\)} {values ("-0.0031", "-0.0032, -0.0033")}
        {pin A: rise_power values is not one row}
    self {when : "!B"} {when : "!A"}
        {pin A: when "!A": cannot read "!A"}
    twice {when : "!B";\s*\}} {when : "!B"; \} internal_power () \{ fall_power ("power_3") \{ index_1 ("0.01"); values ("0.1"); \} rise_power ("power_3") \{ index_1 ("0.01"); values ("0.1"); \} when : "!B"; \}}
        {pin A: two internal_power groups when !B}
} {
    test char-liberty-energies-$name "a missing or garbled input energy fails ($name)" -body {
        inputs $pattern $replacement
    } -returnCodes error -result $message
}

test char-verilog-expression {functions are written in Verilog operators} -body {
    list [::whisk::verilog::operators {!(A & B)}] [::whisk::verilog::operators {!((A1 & A2) | B1)}] \
        [::whisk::verilog::operators 1]
} -result {{~(A & B)} {~((A1 & A2) | B1)} 1'b1}

test char-verilog-garbled {an unknown operator is refused} -body {
    ::whisk::verilog::operators {!(A + B)}
} -returnCodes error -result {"!(A + B)" holds "+"}

test char-verilog-domain {a static-only cell is refused in the domino domain's folder} -body {
    ::whisk::verilog::write whisk_sc8t domino \
        [file join $root libs whisk_sc8t lib whisk_sc8t__tt_025C_1v80.lib] {nand2_1}
} -returnCodes error -result {nand2_1 is not a cell of the domino domain}

test char-verilog-path {each domain writes to its own folder} -body {
    list [file tail [file dirname [::whisk::verilog::path whisk_sc8t static inv_1]]] \
        [file tail [file dirname [::whisk::verilog::path whisk_sc8t domino inv_1]]]
} -result {static domino}

cleanupTests
