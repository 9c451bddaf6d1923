# CLOCK
# The chains hold no register, so a virtual clock times port to port.
create_clock -name virtual -period 4.0

# PORTS
set_input_delay 0.4 -clock virtual [all_inputs]
set_output_delay 0.4 -clock virtual [all_outputs]
set_driving_cell -lib_cell zr_inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs] ;# pF
