# nand2_1: Y = !(A & B), three sites, A next to Y in the stack as in the kit

set n_width 0.65
set p_width 1.00
set length 0.15

whisk::paint::begin nand2_1 3
whisk::paint::rails
whisk::paint::wells

# DEVICES
lassign [whisk::paint::columns 0.135 $length {c g c g c}] left outer_b gate_b_x middle gate_a_x outer_a right
set ndiff [whisk::paint::diffusion n $left $right $n_width]
set pdiff [whisk::paint::diffusion p $left $right $p_width]
set gate_b [whisk::paint::gate $gate_b_x $length $ndiff $pdiff]
set gate_a [whisk::paint::gate $gate_a_x $length $ndiff $pdiff]

# SUPPLIES
whisk::paint::contacts $outer_b $ndiff -rail
whisk::paint::contacts $outer_b $pdiff -rail
whisk::paint::contacts $outer_a $pdiff -rail

# OUTPUT
# Drain li1 takes its enclosure at the sides, so the full columns keep li.3 to
# the rails. The strap narrows to one contact width through the gap, where it
# passes between the two gate pads.
set n_drain [whisk::paint::contacts $outer_a $ndiff -enclose x]
set p_drain [whisk::paint::contacts $middle $pdiff -enclose x]
set strap_right [format %.3f [expr {$middle + [whisk::paint::rule licon.1]}]]
set y_strap [whisk::paint::li $middle [lindex $n_drain 1] $strap_right [lindex $p_drain 1] "Y strap"]
set y_link [whisk::paint::li $strap_right [lindex $n_drain 1] [lindex $n_drain 0] \
    [format %.3f [expr {[lindex $n_drain 1] + [whisk::paint::rule li.1]}]] "Y link"]

# INPUTS
set b_pad [whisk::paint::gate_contact $outer_b 1.075 $gate_b]
set a_pad [whisk::paint::gate_contact $outer_a 1.075 $gate_a]

# PORTS
whisk::paint::pin A input $a_pad
whisk::paint::pin B input $b_pad
whisk::paint::pin Y output $y_strap $y_link $n_drain $p_drain
whisk::paint::supplies
