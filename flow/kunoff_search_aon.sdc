current_design kunoff_search_aon

# CLOCK
# The clock gate passes clk on to gclk, so the gated flops, the write gate and
# the switched part all run on clk.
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
set_max_fanout 20 [current_design]

# LINES TO AND FROM THE SWITCHED PART
# A line that crosses between the two parts leaves its source part within 40 %
# of the period and is seen by the other part at 60 %, so 20 % is left for the
# wire and the skew between the two clock trees. The switched part's SDC holds
# the other side of each budget. The switched part runs on gclk, so its lines
# are timed from the clock gate's output. They change no earlier than 1 ns
# after it, which the switched part's hold repair ensures. Hold buffers here
# would sit ahead of the isolation on a line of the switched part.
set leave [expr {0.4 * $clk_period}]
set arrive [expr {0.6 * $clk_period}]
set earliest 1.0
set gclk_pin [get_pins clock_gate/GCLK]

set word_lines [get_ports {core_code_n[*] core_flag}]
set from_core [get_ports {core_lock core_ovr core_code_write core_flag_write}]
foreach lines [list $from_core $word_lines] {
  set_input_delay -clock clk -reference_pin $gclk_pin -max $arrive $lines
  set_input_delay -clock clk -reference_pin $gclk_pin -min $earliest $lines
}

set_output_delay -clock clk -reference_pin $gclk_pin -max [expr {$clk_period - $leave}] [get_ports core_reset_n]
set_output_delay -clock clk -reference_pin $gclk_pin -min 0.0 [get_ports core_reset_n]

# The held code and flag leave within 20 %, so that the switched part can pass
# them on to the DAC lines at release within its own 40 %.
set held_word [get_ports {held_valid held_code[*]}]
set_output_delay -clock clk -reference_pin $gclk_pin -max [expr {0.8 * $clk_period}] $held_word
set_output_delay -clock clk -reference_pin $gclk_pin -min 0.0 $held_word

# WRITE OF THE HELD CODE WORD
# The code and flag gates open only in the clock after a write strobe, and
# rail_sync has then been high for a clock at least, so every input of the
# latches is a whole clock old when they open. The switched part holds the
# written code or flag through that clock.
set latch_data [get_pins {held*bit_latch/D flag_latch/D}]
set_multicycle_path -setup 2 -to $latch_data
set_multicycle_path -hold 1 -to $latch_data

# The status outputs change on the rise and are read within the following
# period.
set rise_outputs [get_ports {LOCK OVR}]
set_output_delay -clock clk -max 10.0 $rise_outputs
set_output_delay -clock clk -min 0.0 $rise_outputs

# ASYNCHRONOUS INPUTS AND THE HEADER
# EN, RST_N and RAIL_UP are asynchronous to CLK. EN opens the clock gate and
# clears the synchronisers, RAIL_UP passes a two-flop synchroniser, and RST_N is
# released while the clock gate is closed. Each keeps a bound of a tenth of the
# period to its first cell and no hold check. HEADER_OFF drives the header's
# gate through the cell's own driver, a fraction of a clock at most.
set async_inputs [get_ports {EN RST_N RAIL_UP}]
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
set_output_delay -clock clk -max 10.0 [get_ports HEADER_OFF]
set_output_delay -clock clk -min 0.0 [get_ports HEADER_OFF]
