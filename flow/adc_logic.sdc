# adc_logic constraints, 320 MHz (MODE = 1)

current_design adc_logic

set clock_period 3.125
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# CT settles a latch decision after STB and is captured two CLK periods later at the earliest
set_input_delay -max 1.0 -clock clk [get_ports {ct[*]}]
set_input_delay -min 1.0 -clock clk [get_ports {ct[*]}]

# FT settles 11.5 ns after launch at the slowest and CAPF takes it 18.75 ns after launch
# (25 ns at 20 MS/s), so it is stable two periods before that edge. PRE clears it half a
# period after the edge, which the 1 ns hold bound covers.
set_input_delay -max 0.0 -clock clk [get_ports {ft[*]}]
set_input_delay -min 1.0 -clock clk [get_ports {ft[*]}]
set_multicycle_path 2 -setup -from [get_ports {ft[*]}]
set_multicycle_path 1 -hold -from [get_ports {ft[*]}]

# MODE must hold still around the edge that starts a conversion
set_input_delay -max 1.0 -clock clk [get_ports mode]
set_input_delay -min 0.5 -clock clk [get_ports mode]

# RST_N is asynchronous. A release inside a recovery window can at worst shift the slot
# count, which passes every state and starts a whole conversion within eight edges.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]

# outputs into the phase line drivers and the receiver of D
set_output_delay -max 0.5 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
