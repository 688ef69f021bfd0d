# aoi21_1: Y = !((A1 & A2) | B1), four sites, gates A2 A1 B1 from the left

set n_width 0.65
set p_width 1.00
set length 0.15

whisk::paint::begin aoi21_1 4
whisk::paint::rails
whisk::paint::wells

# DEVICES
# The nMOS run is VGND, A2, the stack node, A1, Y, B1, VGND. The pMOS run
# is the pull-up node, A2, VPWR, A1, the pull-up node again, B1, Y.
lassign [whisk::paint::columns 0.135 $length {c g c g c g c}] \
    left outer_a2 gate_a2_x middle gate_a1_x inner gate_b1_x outer_b1 right

# B1 and its columns sit 0.03 um further out, so the Y strap keeps li.3
# from B1's VGND column
foreach name {gate_b1_x outer_b1 right} {
    set $name [format %.3f [expr {[set $name] + 0.03}]]
}
set ndiff [whisk::paint::diffusion n $left $right $n_width]
set pdiff [whisk::paint::diffusion p $left $right $p_width]
set gate_a2 [whisk::paint::gate $gate_a2_x $length $ndiff $pdiff]
set gate_a1 [whisk::paint::gate $gate_a1_x $length $ndiff $pdiff]
set gate_b1 [whisk::paint::gate $gate_b1_x $length $ndiff $pdiff]

# INPUTS
# A1 and B1 take end-enclosed pads, so the Y strap fits between them. The
# A1 pad is on its gate, as far left as poly.2 from the A2 pad allows, and
# its li1 widens to the left to reach the pin grid.
set a2_pad [whisk::paint::gate_contact $outer_a2 1.075 $gate_a2]
set a1_x [format %.3f [expr {[lindex $gate_a2 2] + [whisk::paint::rule poly.2] + [whisk::paint::rule licon.8]}]]
set a1_pad [whisk::paint::gate_contact $a1_x 1.075 $gate_a1 y]
set a1_reach [whisk::paint::li 0.69 [lindex $a1_pad 1] [lindex $a1_pad 0] [lindex $a1_pad 3] "A1 reach"]
set b1_pad [whisk::paint::gate_contact 1.505 1.075 $gate_b1 y]
set pad_top [lindex $b1_pad 3]

# SUPPLIES
# B1's VGND column stops li.3 short of the B1 pad
set space [whisk::paint::rule li.3]
whisk::paint::contacts $outer_a2 $ndiff -rail
whisk::paint::contacts $outer_b1 $ndiff -rail -below [format %.3f [expr {[lindex $b1_pad 1] - $space}]]

# OUTPUT
# Y runs from the nMOS drain up between the A1 and B1 pads, then right
# along the bottom of the pMOS band to the pMOS drain.
set n_drain [whisk::paint::contacts $inner $ndiff -enclose x]
set strap_left [format %.3f [expr {[lindex $a1_pad 2] + $space}]]
set strap_right [format %.3f [expr {$strap_left + [whisk::paint::rule li.1]}]]
set link_bottom [format %.3f [expr {$pad_top + $space}]]
set link_top [format %.3f [expr {$link_bottom + [whisk::paint::rule li.1]}]]
set p_drain [whisk::paint::contacts $outer_b1 $pdiff]
set y_strap [whisk::paint::li $strap_left [lindex $n_drain 1] $strap_right $link_top "Y strap"]
set y_link [whisk::paint::li $strap_left $link_bottom [lindex $p_drain 2] $link_top "Y link"]

# PULL-UP NODE
# The trunk joins the two pull-up columns under VPWR's single contact
set trunk_bottom [format %.3f [expr {$link_top + $space}]]
set trunk_top [format %.3f [expr {$trunk_bottom + [whisk::paint::rule li.1]}]]
set p_left [whisk::paint::contacts $outer_a2 $pdiff]
set p_right [whisk::paint::contacts $inner $pdiff -enclose x -above $trunk_bottom]
whisk::paint::li [lindex $p_left 0] $trunk_bottom [lindex $p_right 2] $trunk_top "pull-up trunk"
whisk::paint::contacts $middle $pdiff -rail -above [format %.3f [expr {$trunk_top + $space}]]

# PORTS
whisk::paint::pin A1 input $a1_pad $a1_reach
whisk::paint::pin A2 input $a2_pad
whisk::paint::pin B1 input $b1_pad
whisk::paint::pin Y output $y_strap $y_link $n_drain $p_drain
whisk::paint::supplies
