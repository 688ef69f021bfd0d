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

cleanupTests
