# Paints one cell in Magic and writes its .mag, GDS and LEF.
# Run as: magic -dnull -noconsole -rcfile sky130A.magicrc whisk/build.tcl
# with CELL, TEMPLATE and OUT set in the environment.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root whisk paint.tcl]
source [file join $root cells cells.tcl]

proc fail {message} {
    puts stderr "whisk build: $message"
    quit -noprompt
    exit 1
}

foreach name {CELL TEMPLATE OUT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set name $::env(CELL)
set out $::env(OUT)
if {![dict exists $cells $name]} {
    fail "$name is not in the cell table"
}

if {[catch {
    set template [::whisk::template::load $::env(TEMPLATE)]
    ::whisk::paint::use_template $template
    ::whisk::paint::set_ports [cell_ports $cells $name]
    source [file join $root cells $name $name.tcl]
    ::whisk::paint::finish
} message]} {
    fail "$name: $message\n$::errorInfo"
}
set cell $::whisk::paint::cell

# VIEWS
foreach folder {mag gds lef} {
    file mkdir [file join $out $folder]
}
set out [file normalize $out]
cd [file join $out mag]

# The first save stamps the time; a second one after resetting it writes 0,
# so a rebuilt .mag equals the committed one
magic::save $cell
magic::cellname timestamp $cell 0
magic::save $cell
magic::gds write [file join $out gds $cell.gds]
magic::lef write [file join $out lef $cell.lef]
quit -noprompt
