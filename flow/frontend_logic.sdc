# Front-end logic constraints

current_design frontend_logic

# bench clock, 20 MHz with 1 ns edges
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 1.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decision
# The comparator evaluates on the same rising edge and is read on the next one.
# Its decision is given half a period to resolve, and its fastest response is
# taken as 0.2 ns after the edge, against which hold is repaired.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports cmp]
set_input_delay -clock clk -max 25.0 [get_ports cmp]
set_input_delay -clock clk -min 0.2 [get_ports cmp]

# asynchronous reset
# RST_N is released on no particular edge and synchronised inside, so its path
# has a bound instead of a clocked input delay, and no removal check.
set_input_transition 1.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# code lines, dc_code lines, done and la_hold
# Each code line drives a kit sg13g2_buf_1 ahead of the trim DAC, which has five
# cycles to settle before a decision is used. Each dc_code line drives a level
# shifter of the DC DAC, whose current the comparator reads a whole period later.
# la_hold drives the limiting amplifier's level shifter and switches, which act on
# a loop of microseconds. Half a period is ample for all of them.
set_load 0.01 [get_ports {code[*] dc_code[*] done la_hold}]
set_output_delay -clock clk -max 25.0 [get_ports {code[*] dc_code[*] done la_hold}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] dc_code[*] done la_hold}]
