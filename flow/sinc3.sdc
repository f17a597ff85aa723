# sinc3 at the modulator's clock, 12.8 MHz.
current_design sinc3

set clk_period 78.125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# d comes from the latch's SR stage: decided within 10 ns of the rising edge (decision
# budget); no earlier bound is claimed. rst alike.
set data_in [list [get_ports d] [get_ports rst]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_in
set_input_delay -clock clk -max 10.0 $data_in
set_input_delay -clock clk -min 0.0 $data_in

# y and valid go to logic on the same clock: a fifth of the period outside.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
