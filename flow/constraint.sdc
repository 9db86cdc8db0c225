# lysdelta_cal constraints

current_design lysdelta_cal

# 25 MHz CLK
set period 40.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Derate every cell and wire by 5% both ways.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The replica comparator's latch passes its decision only after P1E falls, about 1.4 ns after CLK
# falls, so cmp may arrive as late as three quarters of the period.
set_input_delay -max [expr 0.75 * $period] -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]

# START is asynchronous and its release reaches the search only through the two-flop synchroniser.
set_input_delay 0.0 -clock clk [get_ports start]
set_false_path -from [get_ports start]

# CEN must be settled before QCLK rises after the falling CLK edge, so the outputs get half a period.
set_output_delay -max [expr 0.5 * $period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp start}]
set_load 0.02 [all_outputs]
