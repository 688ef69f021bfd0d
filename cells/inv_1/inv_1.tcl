# inv_1: Y = !A, three sites

set n_width 0.65
set p_width 1.00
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
whisk::paint::contacts $source $ndiff -rail
whisk::paint::contacts $source $pdiff -rail

# OUTPUT
# Drain li1 takes its enclosure at the sides, so the full columns keep li.3 to the rails
set n_drain [whisk::paint::contacts $drain $ndiff -enclose x]
set p_drain [whisk::paint::contacts $drain $pdiff -enclose x]
set y_strap [whisk::paint::li [lindex $n_drain 0] [lindex $n_drain 1] \
    [lindex $p_drain 2] [lindex $p_drain 3] "Y strap"]

# INPUT
set a_pad [whisk::paint::gate_contact 0.175 1.075 $gate]

# PORTS
whisk::paint::pin A input $a_pad
whisk::paint::pin Y output $y_strap
whisk::paint::supplies
