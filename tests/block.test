package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::tests::block {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases masters]
    variable platform [file join $root build platform sc8t lef]
    variable routed [file join $root build block sc8t results sc8t adder4 base 6_final.odb]
    variable scratch [file join $root build tests masters]
    variable kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    file mkdir $scratch

    # Exit status and verdict of the foreign-master check
    proc check {odb {library whisk_sc8t}} {
        variable root
        set failed [catch {
            exec env ODB=$odb LIBRARY=$library \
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

    # THE ROUTED BLOCK

    test block-1.1 {the routed block uses only our cells and the kit's tap and fill cells} -body {
        check $routed
    } -result {0 {masters: PASS adder4 uses only whisk_sc8t cells and the kit's tap and fill cells}}

    test block-1.2 {the routed block fails when judged against another library} -body {
        check $routed whisk_sc7t
    } -match glob -result {1 {masters: FAIL adder4 uses masters that are not of whisk_sc7t: whisk_sc8t__inv_1 (*), whisk_sc8t__nand2_1 (*)}}

    # FOREIGN AND ALLOWED MASTERS

    test block-2.1 {a kit buffer in the design fails} -body {
        check [database foreign]
    } -result {1 {masters: FAIL foreign uses masters that are not of whisk_sc8t: sky130_fd_sc_hd__buf_1 (1)}}

    test block-2.2 {the kit's tap and fill cells pass beside our cells} -body {
        check [database tapfill]
    } -result {0 {masters: PASS tapfill uses only whisk_sc8t cells and the kit's tap and fill cells}}

    test block-2.3 {a design of tap and fill cells alone fails} -body {
        check [database kitonly]
    } -result {1 {masters: FAIL kitonly has no cell of whisk_sc8t}}

    # INPUTS THAT CANNOT BE READ

    test block-3.1 {a missing database fails} -body {
        check [file join $scratch missing.odb]
    } -match glob -result {1 {masters: FAIL */missing.odb does not exist}}

    test block-3.2 {a garbled database fails} -setup {
        set garbled [file join $scratch garbled.odb]
        set channel [open $garbled w]
        puts $channel "this is not a database"
        close $channel
    } -body {
        check $garbled
    } -match glob -result {1 {masters: FAIL */garbled.odb cannot be read: *}}

    test block-3.3 {a database cut short fails} -setup {
        set short [file join $scratch short.odb]
        set channel [open $routed rb]
        set head [read $channel 4000]
        close $channel
        set channel [open $short wb]
        puts -nonewline $channel $head
        close $channel
    } -body {
        check $short
    } -match glob -result {1 {masters: FAIL */short.odb cannot be read: *}}

    test block-3.4 {no database named fails} -body {
        check ""
    } -result {1 {masters: FAIL ODB is not set}}

    cleanupTests
}
namespace delete ::tests::block
