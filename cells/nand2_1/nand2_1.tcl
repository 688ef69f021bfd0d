# nand2_1: Y = !(A & B), three sites, A next to VGND in the stack

set n_width 0.65
set p_width 0.80
set length 0.15

whisk::paint::begin nand2_1 3
whisk::paint::rails
whisk::paint::wells

# DEVICES
lassign [whisk::paint::columns 0.135 $length {c g c g c}] left outer_a gate_a_x middle gate_b_x outer_b right
set ndiff [whisk::paint::diffusion n $left $right $n_width]
set pdiff [whisk::paint::diffusion p $left $right $p_width]
set gate_a [whisk::paint::gate $gate_a_x $length $ndiff $pdiff]
set gate_b [whisk::paint::gate $gate_b_x $length $ndiff $pdiff]

# SUPPLIES
set n_source [whisk::paint::contacts $outer_a $ndiff]
whisk::paint::li $outer_a 0 [lindex $n_source 2] [lindex $n_source 3]
foreach x [list $outer_a $outer_b] {
    set p_source [whisk::paint::contacts $x $pdiff]
    whisk::paint::li $x [lindex $p_source 1] [lindex $p_source 2] 2.72
}

# OUTPUT
# The nMOS drain's li1 takes its enclosure at the sides, to keep clear of the VGND rail
set n_drain [whisk::paint::contacts $outer_b $ndiff x]
set p_drain [whisk::paint::contacts $middle $pdiff]
set y_strap [whisk::paint::li $middle [lindex $n_drain 1] [lindex $p_drain 2] [lindex $p_drain 3]]
set y_link [whisk::paint::li [lindex $y_strap 2] [lindex $n_drain 1] [lindex $n_drain 0] 0.475]

# INPUTS
set a_pad [whisk::paint::gate_contact $outer_a 1.075 $gate_a]
set b_pad [whisk::paint::gate_contact $outer_b 1.075 $gate_b]

# PORTS
whisk::paint::pin A input $a_pad
whisk::paint::pin B input $b_pad
whisk::paint::pin Y output $y_strap $y_link $n_drain
whisk::paint::supplies
