package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build picture test]
file delete -force $scratch
file mkdir $scratch
set kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
set layers [file join $kit sky130A libs.tech klayout tech sky130A.lyp]

# A GDS of one cell, a li1 box of 1.38 by 2.72 um, written by KLayout itself
set script [file join $scratch box.py]
set channel [open $script w]
puts $channel [join {
    "import pya"
    "layout = pya.Layout()"
    "layout.dbu = 0.001"
    "cell = layout.create_cell('whisk_sc8t__box_1')"
    "cell.shapes(layout.layer(67, 20)).insert(pya.Box(0, 0, 1380, 2720))"
    "layout.write(output)"
} \n]
close $channel
set gds [file join $scratch box.gds]
exec klayout -zz -rd output=$gds -r $script

proc picture {gds cell layers output} {
    exec klayout -zz -rd gds=$gds -rd cell=$cell -rd layers=$layers -rd output=$output \
        -r [file join $::root char picture.py] 2>@1
}

test picture-box {a cell is drawn to a PNG of its own aspect} -body {
    set output [file join $scratch box.png]
    set message [picture $gds whisk_sc8t__box_1 $layers $output]
    list $message [file size $output]
} -match regexp -result {^{picture: wrote .*box.png, 481 by 816 pixels} [1-9][0-9]*$}

test picture-cell {a GDS whose top cell is another fails} -body {
    picture $gds whisk_sc8t__inv_1 $layers [file join $scratch inv.png]
} -returnCodes error -match glob -result {picture: *box.gds: top cells whisk_sc8t__box_1, expected whisk_sc8t__inv_1*}

test picture-layers {a missing layer properties file fails} -body {
    picture $gds whisk_sc8t__box_1 [file join $scratch absent.lyp] [file join $scratch absent.png]
} -returnCodes error -match glob -result {picture: *absent.lyp: no such file*}

cleanupTests
