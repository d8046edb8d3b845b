current_design juramp_seq

# clock from the chip, 1 MHz
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# derates for the slow and fast corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment: on-chip drivers, the settle network's switch inverters as loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# fs_count comes from a register of the chip in the same clock domain
set_input_delay -clock clk -max 200 [get_ports {fs_count[*]}]
set_input_delay -clock clk -min 0 [get_ports {fs_count[*]}]

# hp is the user's asynchronous mode pin and enters through a two-flop synchroniser, so it
# keeps only a bound on its wire to the first flop and no hold check
set_input_delay -clock clk 0 [get_ports hp]
set_max_delay 20 -ignore_clock_latency -from [get_ports hp]
set_false_path -hold -from [get_ports hp]

# the channel's switches take the outputs within a fifth of a cycle
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# pd and rst_n clear the flops asynchronously (pd all but the mode's). Their release is harmless
# at any phase, because OFF holds its reset values and the two-flop synchronisers retime the
# start and the mode, so they keep only a bound on the spread of the clear across the flops and
# no hold or removal check.
set_input_delay -clock clk 0 [get_ports {pd rst_n}]
set_max_delay 20 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]
