current_design ambef_sinc3

set period 390.625
create_clock -name phi1 -period $period [get_ports phi1]
set_clock_uncertainty -setup 1.0 [get_clocks phi1]

# bit_out of the modulator follows the comparator's latch as soon as phi1 rises at the pin,
# so the earliest arrival is the edge itself; the words are taken by the next stage at the
# following rising edge
set_input_delay -clock phi1 -max 40.0 [get_ports bit_in]
set_input_delay -clock phi1 -min 0.0 [get_ports bit_in]
set_output_delay -clock phi1 -max 40.0 [get_ports {word[*] word_valid}]
set_output_delay -clock phi1 -min 0.0 [get_ports {word[*] word_valid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {bit_in rst_n}]
set_load 0.02 [all_outputs]

# rst_n asserts asynchronously and is released through the two-flip-flop synchroniser
set_false_path -from [get_ports rst_n]
