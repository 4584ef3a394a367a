# Trim decoder constraints
current_design trim_decoder

# Virtual clock
# The decoder is static and has no clock. A virtual clock with input and output budgets times
# every path from the code pins to the tap switches and the slope DAC, so that slack is reported.
# The codes are set once on the tester and en rises once a packet, so 10 ns is far shorter than
# any use needs.
set clk_name vclk
set clk_period 10.0
set clk_io_pct 0.2
create_clock -name $clk_name -period $clk_period

# Port budgets
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_inputs]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# Each output drives one switch or clamp gate of at most about 5 fF, plus its wiring
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
