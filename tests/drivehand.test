package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies drive.tcl]

# The bench reads 1.63 times C x VDD / 2 / I at tt and 1.57 at ss, because
# the input ramp delays the pull-up and its current falls as Y rises. A bench
# off by two would read 0.78 to 0.81 or 3.1 to 3.3, and tpHL in place of tpLH
# 0.83 to 0.84, so the window of 1.2 to 2.2 passes the first with about a
# third to spare and fails the others.
set window {1.2 2.2}
set capacitance 10e-15

# Saturation current of the pull-up of our inv_1, A low and Y held at 0 V
proc saturation {corner} {
    set subckt whisk_sc8t__inv_1
    set vdd [dict get $corner vdd]
    set deck [join [list \
        "* inv_1 pull-up, [dict get $corner name]" \
        ".lib [::whisk::devices::library] [dict get $corner process]" \
        ".include [::whisk::drive::netlist $subckt]" \
        ".option gmin=1e-15" \
        ".temp [dict get $corner temp]" \
        "Vpwr pwr 0 $vdd" \
        "Vy y 0 0" \
        "Xd [::whisk::drive::connect $subckt A Y {A 0 VGND 0 VNB 0 VPB pwr VPWR pwr Y y}] $subckt" \
        ".control" "op" "let saturation = i(vy)" "print saturation" ".endc" ".end"] \n]
    set folder [file join $::whisk::drive::folder hand [dict get $corner name]]
    lassign [::whisk::drive::simulate $folder $deck 300] output reason
    return [dict get [::whisk::drive::parse $output saturation $reason] saturation]
}

proc bench {corner} {
    foreach bench [dict get [::whisk::drive::plan {inv_1}] benches] {
        if {[dict get $bench side] eq "ours" && [dict get $bench load] eq "10fF"} {
            set name [dict get $bench name]_tplh
            set figures [::whisk::drive::recall [dict get $corner name] [list $name]]
            return [dict get $figures $name]
        }
    }
    error "no 10fF bench of inv_1"
}

dict for {name corner} [::whisk::drive::corners] {
    test drivehand-$name "tpLH of inv_1 into 10 fF lies within $window of C x VDD / 2 / I at $name" -body {
        set current [saturation $corner]
        set hand [expr {$capacitance * [dict get $corner vdd] / 2 / $current}]
        set ratio [expr {[bench $corner] / $hand}]
        puts [format "drivehand: %s I %.1f uA, hand %.1f ps, bench/hand %.3f" \
            $name [expr {$current * 1e6}] [expr {$hand * 1e12}] $ratio]
        lassign $window low high
        expr {$ratio >= $low && $ratio <= $high ? "within" : [format %.3f $ratio]}
    } -result within
}

cleanupTests
