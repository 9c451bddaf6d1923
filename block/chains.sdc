# CLOCK
# Nothing in the block is a timed register yet, so a virtual clock times port to port, and clk is
# timed as data through zr_eclk_1.
create_clock -name virtual -period 4.0

# PORTS
set_input_delay 0.4 -clock virtual [all_inputs]
set_output_delay 0.4 -clock virtual [all_outputs]
set_driving_cell -lib_cell zr_inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs] ;# pF

# PATH GROUPS
group_path -name chains -to [get_ports y*]
group_path -name cluster -to [get_ports pck]
