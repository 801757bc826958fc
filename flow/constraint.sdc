create_clock -name clk -period 100 [get_ports clk]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous ports
# disc, long_pulse, ack and rst_n arrive unrelated to clk and enter synchronisers, and the outputs go to
# analog switches and the microcontroller. Each keeps a 10 ns bound and no hold check.
set async_inputs [get_ports {rst_n disc long_pulse ack}]
set_input_delay 0 -clock clk $async_inputs
set_output_delay 0 -clock clk [all_outputs]
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
set_max_delay 10 -to [all_outputs]
set_false_path -hold -to [all_outputs]
