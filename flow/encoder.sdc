create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set data_inputs [get_ports {f[*] c[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# f and c change about 1 ns after the rising edge and hold until the next one, and 4 ns allows for slow
# latches and their wires. The outputs drive pads, and the receiver off chip needs 4 ns of setup and
# 0.5 ns of hold.
set_input_delay -clock clk -max 4.0 $data_inputs
set_input_delay -clock clk -min 0.5 $data_inputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min -0.5 [all_outputs]

# PD is asynchronous and reaches only the first flop of its two-flop synchroniser, whose second flop
# gives a metastable sample a clock period to resolve, so it is a false path.
set_false_path -from [get_ports pd]

# reset, released after a rising edge
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
