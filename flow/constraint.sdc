current_design dogwatch_cal

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BIT
# BIT moves after CLK rising, 7.9 ns at worst in the comparator bench and 10 ns at the
# bit_delay row's limit. The delay is set from that edge, and the registers take BIT on CLK
# falling, so it has close to half a cycle.
set_input_delay -clock clk -max 10 [get_ports bitstream]
set_input_delay -clock clk -min 0 [get_ports bitstream]

# RESET
# reset_n is asynchronous and only reaches the clear pins of the reset synchroniser, so its
# delay is bounded from the pin and has no hold check.
set_input_delay -clock clk 0 [get_ports reset_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# OUTPUTS
# CAL, RST and TRIM leave on CLK falling and are used at CLK rising. They must settle within
# 100 ns of CLK falling, so the trim DAC has 400 ns of P2 before its code is used.
set_output_delay -clock clk -max 400 [get_ports {cal rst trim[*] done}]
set_output_delay -clock clk -min 0 [get_ports {cal rst trim[*] done}]

# PORT LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
