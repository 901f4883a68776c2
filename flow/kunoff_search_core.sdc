current_design kunoff_search_core

# CLOCK
# gclk comes from the always-on part's clock gate.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports gclk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# LINES TO AND FROM THE ALWAYS-ON PART
# A line that crosses between the two parts leaves its source part within 40 %
# of the period and is seen by the other part at 60 %, so 20 % is left for the
# wire and the skew between the two clock trees. The always-on part's SDC holds
# the other side of each budget.
set leave [expr {0.4 * $clk_period}]
set arrive [expr {0.6 * $clk_period}]

set_input_delay -clock clk -max $arrive [get_ports reset_n]
set_input_delay -clock clk -min 0.0 [get_ports reset_n]

# The held word's latches change only as their gated clock opens, so the held
# code and flag leave the always-on part within 20 % of the period and arrive
# here at 30 %. That leaves room to pass them on to the DAC lines at release
# within this part's 40 %.
set held_word [get_ports {held_valid held_code[*]}]
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $held_word
set_input_delay -clock clk -min 0.0 $held_word

# Lines into the always-on part change no earlier than 1 ns after gclk, so
# that hold repair there need not delay them ahead of their isolation.
set to_always_on [get_ports {lock ovr code_write flag_write word_code_n[*] flag}]
set_output_delay -clock clk -max [expr {$clk_period - $leave}] $to_always_on
set_output_delay -clock clk -min -1.0 $to_always_on

# The DAC lines go straight to the channel. They change on the rise and are
# read within the following period.
set dac_lines [get_ports {msb[*] mid[*] lsb[*]}]
set_output_delay -clock clk -max 10.0 $dac_lines
set_output_delay -clock clk -min 0.0 $dac_lines

# COMPARATOR
# The comparator strobes on the falling edge of CLK and its SR latch holds CMP
# until the next strobe, so CMP is launched by the fall. The 5 ns covers its
# 1.8 ns at the slow corner with room for its wire.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports CMP]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports CMP]

# CMP_EN goes straight to the comparator and must be steady 5 ns ahead of its
# strobe on the fall.
set_output_delay -clock clk -clock_fall -max 5.0 [get_ports cmp_en]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_en]

# ASYNCHRONOUS INPUTS
# CAL passes a two-flop synchroniser. AVG has no synchroniser and is read by
# the search itself, so it must be steady while EN is high. Each keeps a bound
# of a tenth of the period to its first flop and no hold check.
set async_inputs [get_ports {CAL AVG}]
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
