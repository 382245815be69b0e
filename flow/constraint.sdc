current_design sequencer

# CLOCK
set clk_period 200.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# SYNCHRONOUS OUTPUTS
set clocked_outputs [get_ports {pre preb run ready}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $clocked_outputs
set_output_delay -clock clk -min 0.0 $clocked_outputs

# ASYNCHRONOUS ENABLE
# enable has no clock of its own. It clears every flop and drives pd and pdb
# directly, so its paths are held to a bound of their own, and the delays
# below only place the ports on clk for check_setup.
set_input_delay -clock clk 0.0 [get_ports enable]
set_output_delay -clock clk 0.0 [get_ports {pd pdb}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports enable]
set_false_path -hold -from [get_ports enable]
