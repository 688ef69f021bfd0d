current_design adder4

# The block has no clock, so every path from an input to an output is bounded
set_max_delay 10 -from [all_inputs] -to [all_outputs]
