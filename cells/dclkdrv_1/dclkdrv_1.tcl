# dclkdrv_1: Y = !A, five sites, a pull-down of four fingers and the minimum pull-up

set n_width 0.65
set p_width 0.54
set length 0.15

whisk::paint::begin dclkdrv_1 5
whisk::paint::rails
whisk::paint::wells

# DEVICES
# The nMOS run is VGND, Y, VGND, Y, VGND under four gates. The pMOS run
# sits under the second gate, its drain above the first Y column.
lassign [whisk::paint::columns 0.135 $length {c g c g c g c g c}] \
    left vgnd_1 gate_1_x y_1 gate_2_x vgnd_2 gate_3_x y_2 gate_4_x vgnd_3 right
set ndiff [whisk::paint::diffusion n $left $right $n_width]
set p_left [format %.3f [expr {$y_1 - [whisk::paint::rule licon.5a]}]]
set p_right [format %.3f [expr {$vgnd_2 + [whisk::paint::rule licon.1] + [whisk::paint::rule licon.5a]}]]
set pdiff [whisk::paint::diffusion p $p_left $p_right $p_width]

# INPUT
# One poly bar across the gap joins the four gates and carries the contact
set a_x 1.065
set a_y 1.075
set bar_top [format %.3f [expr {$a_y + [whisk::paint::rule licon.1] + [whisk::paint::rule licon.8a]}]]
set gate_2 [whisk::paint::gate $gate_2_x $length $ndiff $pdiff]
foreach x [list $gate_1_x $gate_3_x $gate_4_x] {
    whisk::paint::band_gate $x $length $ndiff $bar_top
}
set bar [list $gate_1_x 0 [format %.3f [expr {$gate_4_x + $length}]] $bar_top]
set a_pad [whisk::paint::gate_contact $a_x $a_y $bar]

foreach x [list $gate_1_x $gate_2_x $gate_3_x $gate_4_x] {
    whisk::paint::device MN0 $x $length $ndiff
}
whisk::paint::device MP0 $gate_2_x $length $pdiff

# SUPPLIES
# The middle VGND column keeps one contact at its rail end, so the Y trunk
# can pass over it along the top of the band
set space [whisk::paint::rule li.3]
set trunk_top [lindex $ndiff 3]
set trunk_bottom [format %.3f [expr {$trunk_top - [whisk::paint::rule li.1]}]]
whisk::paint::contacts $vgnd_1 $ndiff -rail
whisk::paint::contacts $vgnd_2 $ndiff -rail -below [format %.3f [expr {$trunk_bottom - $space}]]
whisk::paint::contacts $vgnd_3 $ndiff -rail
whisk::paint::contacts $vgnd_2 $pdiff -rail

# OUTPUT
set n_drain_1 [whisk::paint::contacts $y_1 $ndiff]
set n_drain_2 [whisk::paint::contacts $y_2 $ndiff]
set p_drain [whisk::paint::contacts $y_1 $pdiff]
set y_trunk [whisk::paint::li [lindex $n_drain_1 0] $trunk_bottom [lindex $n_drain_2 2] $trunk_top "Y trunk"]
set y_strap [whisk::paint::li [lindex $n_drain_1 0] [lindex $n_drain_1 1] \
    [lindex $n_drain_1 2] [lindex $p_drain 3] "Y strap"]

# PORTS
whisk::paint::pin A input $a_pad
whisk::paint::pin Y output $y_strap $y_trunk
whisk::paint::supplies
