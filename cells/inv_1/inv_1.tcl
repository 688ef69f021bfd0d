# inv_1: Y = !A, three sites

set n_width 0.55
set p_width 0.87
set length 0.15

whisk::paint::begin inv_1 3
whisk::paint::rails
whisk::paint::wells

# DEVICES
lassign [whisk::paint::columns 0.28 $length {c g c}] left source gate_x drain right
set ndiff [whisk::paint::diffusion n $left $right $n_width]
set pdiff [whisk::paint::diffusion p $left $right $p_width]
set gate [whisk::paint::gate $gate_x $length $ndiff $pdiff]

# SOURCES
set n_source [whisk::paint::contacts $source $ndiff]
set p_source [whisk::paint::contacts $source $pdiff]
whisk::paint::li $source 0 [lindex $n_source 2] [lindex $n_source 3]
whisk::paint::li $source [lindex $p_source 1] [lindex $p_source 2] 2.72

# OUTPUT
set n_drain [whisk::paint::contacts $drain $ndiff]
set p_drain [whisk::paint::contacts $drain $pdiff]
set y_strap [whisk::paint::li $drain [lindex $n_drain 1] [lindex $n_drain 2] [lindex $p_drain 3]]
set y_branch [whisk::paint::li [lindex $n_drain 2] 1.075 1.235 1.245]

# INPUT
set a_pad [whisk::paint::gate_contact 0.175 1.075 $gate]

# PORTS
whisk::paint::pin A input $a_pad
whisk::paint::pin Y output $y_strap $y_branch
whisk::paint::supplies
