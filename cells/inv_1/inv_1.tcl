# inv_1: Y = !A, three sites

set n_width 0.55
set p_width 0.87
set length 0.15

whisk::paint::begin inv_1 3
whisk::paint::rails
whisk::paint::wells

# DEVICES
set ndiff [whisk::paint::diffusion n 0.28 0.96 $n_width]
set pdiff [whisk::paint::diffusion p 0.28 0.96 $p_width]
set gate [whisk::paint::gate 0.545 $length $ndiff $pdiff]

# SOURCES
set n_source [whisk::paint::contacts 0.32 $ndiff]
set p_source [whisk::paint::contacts 0.32 $pdiff]
whisk::paint::li 0.32 0 0.49 [lindex $n_source 3]
whisk::paint::li 0.32 [lindex $p_source 1] 0.49 2.72

# OUTPUT
set n_drain [whisk::paint::contacts 0.75 $ndiff]
set p_drain [whisk::paint::contacts 0.75 $pdiff]
set y_strap [whisk::paint::li 0.75 [lindex $n_drain 1] 0.92 [lindex $p_drain 3]]
set y_branch [whisk::paint::li 0.92 1.075 1.235 1.245]

# INPUT
set a_pad [whisk::paint::gate_contact 0.175 1.075 $gate]

# PORTS
whisk::paint::pin A input $a_pad
whisk::paint::pin Y output $y_strap $y_branch
whisk::paint::supplies
