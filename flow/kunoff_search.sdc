current_design kunoff_search

# CLOCK
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# COMPARATOR
# The comparator strobes on the falling edge of CLK and its SR latch holds CMP
# until the next strobe, so CMP is launched by the fall. The 5 ns covers its
# 1.8 ns at the slow corner with room for its wire.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports CMP]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports CMP]

# CMP_EN must be steady 5 ns ahead of the strobe on the fall.
set_output_delay -clock clk -clock_fall -max 5.0 [get_ports CMP_EN]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports CMP_EN]

# The DAC lines and the status outputs change on the rise and are read
# within the following period.
set rise_outputs [get_ports {MSB[*] MID[*] LSB[*] LOCK OVR CODE[*]}]
set_output_delay -clock clk -max 10.0 $rise_outputs
set_output_delay -clock clk -min 0.0 $rise_outputs

# ASYNCHRONOUS INPUTS
# EN, CAL and RST_N are asynchronous to CLK. EN and CAL pass two-flop
# synchronisers, and RST_N is released while the clock gate is closed and
# every ungated flop has its reset value or a synchroniser's first stage at D.
# Each keeps a bound of a tenth of the period to its first flop and no hold check.
# AVG has no synchroniser and is read by the search itself, so it must be
# steady while EN is high. It gets the same bound.
set async_inputs [get_ports {EN CAL AVG RST_N}]
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
