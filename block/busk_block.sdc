# busk routed block constraints
set clock_period 4.0
set io_fraction 0.2

# Clock at the driver's input
create_clock -name CK -period $clock_period [get_ports CK]
set_clock_uncertainty 0.1 [get_clocks CK]

# Budget the ports against CK
set inputs [delete_from_list [all_inputs] [get_ports CK]]
set_input_delay [expr {$clock_period * $io_fraction}] -clock CK $inputs
set_output_delay [expr {$clock_period * $io_fraction}] -clock CK [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 [all_outputs]
