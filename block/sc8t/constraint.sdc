current_design addcmp8

# The block has no clock of its own, so a virtual clock times every path
# from an input to an output, with a fifth of its period outside the block
# on either side
create_clock -name io -period 10
set_input_delay 2 -clock io [all_inputs]
set_output_delay 2 -clock io [all_outputs]

# PORTS
set_driving_cell -lib_cell whisk_sc8t__inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
