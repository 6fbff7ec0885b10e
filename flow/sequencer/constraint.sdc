# wake-up sequencer: 40 MHz CLK, PD asynchronous
current_design wakeup

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# the chip drives the inputs, the channel's interface inverters load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# outputs: a fifth of the period left for the wires to the analog blocks
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# PD arrives at any time. The synchroniser takes care of its release, so its paths keep a bound
# instead of a clocked check (the input delay only names the clock), and the bound also caps the
# time that PD takes to clear the outputs.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
