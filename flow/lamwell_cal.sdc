set period 50.0

create_clock -name clk -period $period [get_ports clk]

# the kit's own up-shifter stands in for the macro's shifters on clk, start and rep_q
set_driving_cell -lib_cell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 -pin X [all_inputs]

# outputs drive an inverter into the VDD domain and its wire
set_load 0.010 [all_outputs]

# rep_q is valid within the 20 ns read and held through the sampling edge
set_input_delay -clock clk -max 25.0 [get_ports rep_q]
set_input_delay -clock clk -min 1.0 [get_ports rep_q]

# every output changes at the falling edge and must settle 5 ns before the next read
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# start is asynchronous to clk. It only sets the release synchroniser and clears the flags,
# so its paths are bounded to a fifth of a cycle and given no hold check.
set_input_delay -clock clk 0.0 [get_ports start]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports start]
set_false_path -hold -from [get_ports start]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
