# nand2_1: Y = !(A & B), three sites, A next to VGND in the stack

set n_width 0.65
set p_width 0.80
set length 0.15

whisk::paint::begin nand2_1 3
whisk::paint::rails
whisk::paint::wells

# DEVICES
set ndiff [whisk::paint::diffusion n 0.135 1.245 $n_width]
set pdiff [whisk::paint::diffusion p 0.135 1.245 $p_width]
set gate_a [whisk::paint::gate 0.40 $length $ndiff $pdiff]
set gate_b [whisk::paint::gate 0.83 $length $ndiff $pdiff]

# SUPPLIES
set n_source [whisk::paint::contacts 0.175 $ndiff]
whisk::paint::li 0.175 0 0.345 [lindex $n_source 3]
foreach x {0.175 1.035} {
    set p_source [whisk::paint::contacts $x $pdiff]
    whisk::paint::li $x [lindex $p_source 1] [expr {$x + 0.17}] 2.72
}

# OUTPUT
# The nMOS drain's li1 takes its enclosure at the sides, to keep clear of the VGND rail
set n_drain [whisk::paint::contacts 1.035 $ndiff x]
set p_drain [whisk::paint::contacts 0.605 $pdiff]
set y_link [whisk::paint::li 0.775 [lindex $n_drain 1] 0.955 0.475]
set y_strap [whisk::paint::li 0.605 [lindex $n_drain 1] 0.775 [lindex $p_drain 3]]

# INPUTS
set a_pad [whisk::paint::gate_contact 0.175 1.075 $gate_a]
set b_pad [whisk::paint::gate_contact 1.035 1.075 $gate_b]

# PORTS
whisk::paint::pin A input $a_pad
whisk::paint::pin B input $b_pad
whisk::paint::pin Y output $y_strap $y_link $n_drain
whisk::paint::supplies
