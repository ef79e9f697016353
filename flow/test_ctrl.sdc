# tester timing: sclk at 10 MHz, every pin 20 ns from its edge
create_clock -name sclk -period 100 [get_ports sclk]
set_input_delay 20 -clock sclk [get_ports {sdata test_en}]
set_output_delay 20 -clock sclk [get_ports {sel[*] level active}]

# pad buffers on the inputs, a test_mux or test_level gate and its wiring on each output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.1 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
