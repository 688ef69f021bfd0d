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
        temp 25 process tt slews {} loads {} pins {} arcs {} leakage {}}}
    close $channel
    try {
        ::whisk::char::load whisk_sc8t inv_1 tt
    } finally {
        set ::whisk::char::root $saved
    }
} -returnCodes error -match glob -result {*tables.tcl: holds nand2_1 at tt}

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
