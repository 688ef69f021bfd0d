package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::tests::block {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases masters]
    variable platform [file join $root build platform sc8t lef]
    variable models [file join $root build whisk_sc8t verilog static]
    variable routed [file join $root build block sc8t results sc8t addcmp8 base 6_final.odb]
    variable scratch [file join $root build tests masters]
    variable kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    file mkdir $scratch

    source [file join $root platform lef.tcl]
    source [file join $root block rowcells.tcl]

    # Row cells of the platform, in the order that make wrote its LEF
    variable rowcells [lmap name [dict keys [::whisk::lef::macros [file join $platform whisk_sc8t.lef]]] {
        string range $name [string length whisk_sc8t__] end
    }]

    # Exit status and verdict of the master check
    proc check {odb cells {library whisk_sc8t}} {
        variable root
        set failed [catch {
            exec env ODB=$odb LIBRARY=$library CELLS=$cells \
                openroad -no_init -no_splash -exit [file join $root block masters.tcl] 2>@1
        } output options]
        set status 0
        if {$failed} {
            lassign [dict get $options -errorcode] kind - code
            if {$kind ne "CHILDSTATUS"} {
                error "the check did not finish: $output"
            }
            set status $code
        }
        set verdicts [lsearch -all -inline -regexp [split $output \n] {^masters: (PASS|FAIL) }]
        return [list $status [lindex $verdicts end]]
    }

    # Database of a netlist in tests/cases/masters, linked on our LEF and the kit's
    proc database {top} {
        variable cases
        variable platform
        variable scratch
        variable kit
        set odb [file join $scratch $top.odb]
        file delete $odb
        exec env TECH_LEF=[file join $platform sky130_fd_sc_hd__nom.tlef] \
            KIT_LEF=[file join $kit sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] \
            OWN_LEF=[file join $platform whisk_sc8t.lef] \
            NETLIST=[file join $cases $top.v] TOP=$top ODB=$odb \
            openroad -no_init -no_splash -exit [file join $cases write_db.tcl] 2>@1
        return $odb
    }

    # 1 when a Yosys script ending in sat -verify proves, 0 when the proof fails
    proc prove {script} {
        if {![catch {exec yosys -q -p $script 2>@1} output]} {
            return 1
        }
        if {[string match "*proof did fail*" $output]} {
            return 0
        }
        error "yosys did not finish: $output"
    }

    # Whether y of the chain equals a, proved by Yosys on the cells' Verilog models
    proc follows {names} {
        variable models
        variable scratch
        set netlist [file join $scratch rowcells.v]
        set channel [open $netlist w]
        puts $channel [::whisk::rowcells::netlist whisk_sc8t $names]
        close $channel
        set sources [lmap name [lsort -unique $names] {file join $models whisk_sc8t__$name.v}]
        set script [join [list \
            "read_verilog -specify $sources $netlist" \
            "hierarchy -top rowcells" \
            "flatten" \
            "delete t:\$specify*" \
            "sat -prove y a -verify"] "; "]
        return [prove $script]
    }

    # Whether the routed netlist equals the RTL with this stand-in for the chain,
    # proved by Yosys on a miter of the two
    proc equivalent {chain} {
        variable root
        variable models
        variable routed
        set netlist [file rootname $routed].v
        set script [join [list \
            "read_verilog -specify [glob [file join $models *.v]]" \
            "read_verilog $netlist" \
            "rename addcmp8 gate" \
            "read_verilog [file join $root block rtl addcmp8.v] [file join $root tests cases block $chain.v]" \
            "rename addcmp8 gold" \
            "hierarchy -check" \
            "flatten" \
            "delete t:\$specify*" \
            "miter -equiv -flatten -make_assert gold gate miter" \
            "hierarchy -top miter" \
            "sat -verify -prove-asserts miter"] "; "]
        return [prove $script]
    }

    # Exit status, first line of output and whether the script wrote its netlist
    proc generate {args} {
        variable root
        variable scratch
        set output [file join $scratch generated.v]
        file delete $output
        set failed [catch {
            exec tclsh [file join $root block rowcells.tcl] whisk_sc8t $output {*}$args 2>@1
        } message]
        return [list $failed [lindex [split $message \n] 0] [file exists $output]]
    }

    # Instance lines of a chain
    proc instances {names} {
        lsearch -all -inline -regexp [split [::whisk::rowcells::netlist whisk_sc8t $names] \n] {^\s+whisk_sc8t__}
    }

    # THE ROUTED BLOCK

    test block-1.1 {the routed block uses every row cell and no foreign master} -body {
        check $routed $rowcells
    } -result [list 0 "masters: PASS addcmp8 uses every row cell of whisk_sc8t ([join $rowcells {, }]) and no master but those and the kit's tap and fill cells"]

    test block-1.2 {the routed block fails when judged against another library} -body {
        check $routed $rowcells whisk_sc7t
    } -match glob -result {1 {masters: FAIL addcmp8 uses masters that are not of whisk_sc7t: whisk_sc8t__*}}

    test block-1.3 {the routed block fails when a cell it lacks is listed} -body {
        check $routed [concat $rowcells buf_2]
    } -result {1 {masters: FAIL addcmp8 lacks row cells of whisk_sc8t: buf_2}}

    test block-1.4 {the routed netlist computes the RTL's sum, carry and flags} -body {
        equivalent wire
    } -result 1

    test block-1.5 {the comparison fails when the chain is taken as an inverter} -body {
        equivalent inverter
    } -result 0

    test block-1.6 {every row cell keeps its instance of the chain through routing} -body {
        set channel [open [file rootname $routed].v]
        set netlist [read $channel]
        close $channel
        lmap name $rowcells {
            regexp -- "whisk_sc8t__$name \\\\cells\\.$name " $netlist
        }
    } -result [lrepeat [llength $rowcells] 1]

    # FOREIGN AND ALLOWED MASTERS

    test block-2.1 {a kit buffer in the design fails} -body {
        check [database foreign] {inv_1 nand2_1}
    } -result {1 {masters: FAIL foreign uses masters that are not of whisk_sc8t: sky130_fd_sc_hd__buf_1 (1)}}

    test block-2.2 {the kit's tap and fill cells pass beside our cells} -body {
        check [database tapfill] {inv_1 nand2_1}
    } -result {0 {masters: PASS tapfill uses every row cell of whisk_sc8t (inv_1, nand2_1) and no master but those and the kit's tap and fill cells}}

    test block-2.3 {a design of tap and fill cells alone fails} -body {
        check [database kitonly] {inv_1 nand2_1}
    } -result {1 {masters: FAIL kitonly lacks row cells of whisk_sc8t: inv_1, nand2_1}}

    # MISSING ROW CELLS

    test block-3.1 {a design without the last listed cell fails} -body {
        check [database inverter] {inv_1 nand2_1}
    } -result {1 {masters: FAIL inverter lacks row cells of whisk_sc8t: nand2_1}}

    test block-3.2 {a design without the first listed cell fails} -body {
        check [database nandgate] {inv_1 nand2_1}
    } -result {1 {masters: FAIL nandgate lacks row cells of whisk_sc8t: inv_1}}

    test block-3.3 {a design of two row cells fails when a third is listed} -body {
        check [database tapfill] {inv_1 nand2_1 aoi21_1}
    } -result {1 {masters: FAIL tapfill lacks row cells of whisk_sc8t: aoi21_1}}

    # INPUTS THAT CANNOT BE READ

    test block-4.1 {a missing database fails} -body {
        check [file join $scratch missing.odb] $rowcells
    } -match glob -result {1 {masters: FAIL */missing.odb does not exist}}

    test block-4.2 {a garbled database fails} -setup {
        set garbled [file join $scratch garbled.odb]
        set channel [open $garbled w]
        puts $channel "this is not a database"
        close $channel
    } -body {
        check $garbled $rowcells
    } -match glob -result {1 {masters: FAIL */garbled.odb cannot be read: *}}

    test block-4.3 {a database cut short fails} -setup {
        set short [file join $scratch short.odb]
        set channel [open $routed rb]
        set head [read $channel 4000]
        close $channel
        set channel [open $short wb]
        puts -nonewline $channel $head
        close $channel
    } -body {
        check $short $rowcells
    } -match glob -result {1 {masters: FAIL */short.odb cannot be read: *}}

    test block-4.4 {no database named fails} -body {
        check "" $rowcells
    } -result {1 {masters: FAIL ODB is not set}}

    test block-4.5 {no row cell named fails} -body {
        check $routed " "
    } -result {1 {masters: FAIL CELLS is not set}}

    test block-4.6 {row cells given by their full names fail} -body {
        check $routed {whisk_sc8t__inv_1 whisk_sc8t__nand2_1}
    } -result {1 {masters: FAIL CELLS holds "whisk_sc8t__inv_1", which is not the short name of a cell}}

    test block-4.7 {a garbled list of row cells fails} -body {
        check $routed inv_1,nand2_1
    } -result {1 {masters: FAIL CELLS holds "inv_1,nand2_1", which is not the short name of a cell}}

    # CHAIN OF ROW CELLS

    test block-5.1 {an even count of inverting cells is chained as listed} -body {
        instances {inv_1 nand2_1}
    } -result {{    whisk_sc8t__inv_1 inv_1 (.A(a), .Y(stage[0]));} {    whisk_sc8t__nand2_1 nand2_1 (.A(stage[0]), .B(stage[0]), .Y(y));}}

    test block-5.2 {an odd count gets an inverter last when inv_1 is listed first} -body {
        lindex [instances {inv_1 nand2_1 aoi21_1}] end
    } -result {    whisk_sc8t__inv_1 inv_1_polarity (.A(stage[2]), .Y(y));}

    test block-5.3 {an odd count gets an inverter last when inv_1 is listed last} -body {
        lindex [instances {aoi21_1 nand2_1 inv_1}] end
    } -result {    whisk_sc8t__inv_1 inv_1_polarity (.A(stage[2]), .Y(y));}

    test block-5.4 {a tap cell stands in no chain} -body {
        llength [instances {tapfill_1 inv_1 nand2_1}]
    } -result 2

    test block-5.5 {the script writes the chain of the row cells} -body {
        generate {*}$rowcells
    } -result {0 {} 1}

    test block-5.6 {y follows a through the chain of the row cells} -body {
        follows $rowcells
    } -result 1

    test block-5.7 {y follows a through an odd count of inverting cells} -body {
        follows {inv_1 nand2_1 aoi21_1}
    } -result 1

    test block-5.8 {the proof fails on a chain that inverts} -setup {
        ::whisk::table::table
        set saved $::whisk::table::cache
        dict set ::whisk::table::cache inv_1 function {Y = A}
    } -body {
        follows {inv_1 nand2_1}
    } -cleanup {
        set ::whisk::table::cache $saved
    } -result 0

    # CELLS THAT CANNOT BE CHAINED

    test block-6.1 {a cell whose tied inputs give one level fails} -setup {
        ::whisk::table::table
        set saved $::whisk::table::cache
        dict set ::whisk::table::cache xor2_1 {
            function {Y = A ^ B} inputs {A B} outputs {Y} class static
        }
    } -body {
        ::whisk::rowcells::stages {inv_1 xor2_1}
    } -cleanup {
        set ::whisk::table::cache $saved
    } -returnCodes error -result {xor2_1 gives 0 with its inputs tied low and high alike}

    test block-6.2 {a cell with no input fails} -body {
        ::whisk::rowcells::stages {inv_1 conb_1}
    } -returnCodes error -result {conb_1 has 0 inputs and 2 outputs, and a stage needs one output and at least one input}

    test block-6.3 {a domino cell fails} -body {
        ::whisk::rowcells::stages {inv_1 dinv_1}
    } -returnCodes error -result {dinv_1 is a domino cell and cannot stand in a static chain}

    test block-6.4 {a cell that is not in the table fails} -body {
        ::whisk::rowcells::stages {inv_1 nocell_1}
    } -returnCodes error -result {nocell_1 is not in the cell table}

    test block-6.5 {a list with no cell for the chain fails} -body {
        ::whisk::rowcells::stages {tapfill_1}
    } -returnCodes error -result {no cell among "tapfill_1" can stand in the chain}

    test block-6.6 {the script fails and writes nothing without cells} -body {
        generate
    } -result {1 {usage: tclsh block/rowcells.tcl LIBRARY OUTPUT CELL...} 0}

    test block-6.7 {the script fails and writes nothing for a cell it cannot chain} -body {
        generate inv_1 dinv_1
    } -result {1 {rowcells: dinv_1 is a domino cell and cannot stand in a static chain} 0}

    cleanupTests
}
namespace delete ::tests::block