package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char liberty.tcl]
set scratch [file join $root build char hand]
file mkdir $scratch

# Leakage power of a state in a Liberty cell group, in the library's nW
proc leakage {cell when} {
    foreach group [::whisk::liberty::find $cell leakage_power] {
        if {[::whisk::liberty::attribute $group when] eq $when} {
            return [::whisk::liberty::attribute $group value]
        }
    }
    error "no leakage_power when $when"
}

# The kit's Liberty is 13 MB, so only the cell's group is cut out and read
proc kit {name} {
    set kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $kit sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set text [::whisk::table::contents $path]
    set first [string first "cell (\"$name\")" $text]
    if {$first < 0} {
        error "$path has no $name"
    }
    set last [string first "\n    cell (" $text $first+1]
    set file [file join $::scratch $name.lib]
    set channel [open $file w]
    puts $channel "library (kit) \{\n[string range $text $first $last-1]\n\}"
    close $channel
    return [::whisk::liberty::one [::whisk::liberty::read $file] cell $name]
}

proc ours {name} {
    set path [file join $::root build whisk_sc8t lib whisk_sc8t__tt_025C_1v80.lib]
    return [::whisk::liberty::one [::whisk::liberty::read $path] cell whisk_sc8t__$name]
}

# Leakage of every state of inv_1 at tt, from the characteriser's own deck
# with its gmin line replaced
proc simulate {gmin} {
    set cell [::whisk::char::cell inv_1]
    set states [::whisk::char::states $cell]
    set text [::whisk::char::deck [::whisk::char::corner tt] whisk_sc8t__inv_1 \
        [::whisk::char::netlist whisk_sc8t inv_1] $cell {} $states \
        {{1e-11 5e-16 1e-10 1e-12}} {1e-11 1.5e-9 5e-16 1e-12}]
    if {[string first ".option gmin=1e-15\n" $text] < 0} {
        error "the deck sets no gmin of 1e-15"
    }
    set text [string map [list ".option gmin=1e-15\n" ".option gmin=$gmin\n"] $text]
    set values [::whisk::char::simulate [file join $::scratch gmin$gmin] $text \
        [::whisk::char::names {} $states 0] 1.8]
    return [dict get $values k0_power]
}

# Finding D4: the kit's tt Liberty gives 0.109 pA for inv_1 with A low. Its
# state with A high gives 5.8 pA, so a test that read the wrong state or
# the wrong library would fail here.
test charhand-kit {inv_1 with A low at tt leaks within 1.35 times the kit's figure} -body {
    set kit [expr {[leakage [kit sky130_fd_sc_hd__inv_1] !A] / 1.8 * 1e3}]
    set ours [expr {[leakage [ours inv_1] !A] / 1.8 * 1e3}]
    set ratio [expr {$ours / $kit}]
    list [format %.3f $kit] [expr {$ratio >= 1 / 1.35 && $ratio <= 1.35}] [format %.3f $ratio]
} -match glob -result {0.109 1 *}

test charhand-gmin {inv_1 leakage moves less than 5% when gmin drops to 1e-16} -body {
    set floor [simulate 1e-15]
    set lower [simulate 1e-16]
    set liberty [expr {[leakage [ours inv_1] !A] * 1e-9}]
    list [expr {abs($lower / $floor - 1) < 0.05}] [expr {abs($liberty / $floor - 1) < 0.01}] \
        [format "%.4g %.4g %.4g" $floor $lower $liberty]
} -match glob -result {1 1 *}

# INPUT ENERGY

# A of nand2_1 rising with B low at tt, from a plain transient of the
# extracted netlist alone. The supply charge is integrated from the edge's
# start for 5 ns, less the leakage of A high and B low read from an
# operating point of a second instance. The internal node between the
# n-devices charges through A's device and creeps on by subthreshold
# conduction for microseconds, so the supply current is still about 5 nA
# at the window's end. The bench stops its half cycle after a few hundred
# picoseconds and books the current there as leakage, which makes its
# figure about 6% more negative than this one (-3.31 against -3.52 fJ at
# 35 ps). The window of 0.8 to 1.25 times the Liberty's entry passes that
# with room, while an entry twice or half as large reads 0.47 or 1.9, and
# the fall edge's +4.30 fJ reads -0.77.
set still {0.8 1.25}
set window 5e-9

proc edge {slew} {
    global window
    set subckt whisk_sc8t__nand2_1
    set path [::whisk::char::netlist whisk_sc8t nand2_1]
    set corner [::whisk::char::corner tt]
    set vdd [dict get $corner vdd]
    set ports [::whisk::spice::ports $path $subckt]
    set pins {A B VGND VNB VPB VPWR Y}
    set start 100e-12
    set deck [join [list \
        "* nand2_1 A rising with B low, tt" \
        ".lib [::whisk::devices::library] [dict get $corner process]" \
        ".include $path" \
        ".option gmin=1e-15" \
        ".temp [dict get $corner temp]" \
        "Vpwr pwr 0 $vdd" \
        "Vheld held 0 $vdd" \
        "Vhigh high 0 $vdd" \
        "Va a 0 pwl(0 0 $start 0 [expr {$start + $slew / 0.6}] $vdd)" \
        "Xd [::whisk::spice::nodes $subckt $ports $pins {A a B 0 VGND 0 VNB 0 VPB pwr VPWR pwr Y y}] $subckt" \
        "Cy y 0 $::whisk::char::lightest" \
        "Xh [::whisk::spice::nodes $subckt $ports $pins {A high B 0 VGND 0 VNB 0 VPB held VPWR held Y z}] $subckt" \
        "Cz z 0 $::whisk::char::lightest" \
        ".control" "op" "let leakage = i(vheld)" "print leakage" \
        "tran 1e-12 [expr {$start + $window + 100e-12}] 0 1e-12" \
        "meas tran charge integ i(vpwr) from=$start to=[expr {$start + $window}]" \
        "meas tran level find v(y) at=[expr {$start + $window}]" \
        ".endc" ".end"] \n]
    lassign [::whisk::spice::simulate [file join $::scratch still] $deck 300] output reason
    set values [::whisk::spice::parse $output {leakage charge level} $reason]
    if {[dict get $values level] < 0.99 * $vdd} {
        error "Y is at [dict get $values level] V at the end, not high"
    }
    return [expr {-$vdd * ([dict get $values charge] - [dict get $values leakage] * $window)}]
}

test charhand-still "A of nand2_1 rising with B low at tt lies within $still times the Liberty's entry" -body {
    set pin [::whisk::liberty::one [ours nand2_1] pin A]
    set found [::whisk::liberty::energies $pin {A B}]
    if {[dict keys $found] ne {{B 0}}} {
        error "pin A has internal_power [dict keys $found], not one group when !B"
    }
    set rise [dict get $found {B 0} rise_power]
    set fall [dict get $found {B 0} fall_power]
    set slew [expr {[lindex [dict get $rise index_1] 1] * 1e-9}]
    set entry [expr {[lindex [dict get $rise values] 1] * 1e-12}]
    set other [expr {[lindex [dict get $fall values] 1] * 1e-12}]
    set hand [edge $slew]
    set ratio [expr {$hand / $entry}]
    puts [format "charhand: nand2_1 A rising, B low, tt, %.4g ps: hand %.3f fJ, Liberty %.3f fJ (%.3f),\
        against the fall edge %.3f" [expr {$slew * 1e12}] [expr {$hand * 1e15}] [expr {$entry * 1e15}] \
        $ratio [expr {$hand / $other}]]
    lassign $still low high
    list [expr {$ratio >= $low && $ratio <= $high ? "within" : [format %.3f $ratio]}] \
        [expr {2 * $ratio < $low || 2 * $ratio > $high}] [expr {$ratio / 2 < $low || $ratio / 2 > $high}] \
        [expr {$hand / $other < $low || $hand / $other > $high}]
} -result {within 1 1 1}

cleanupTests
