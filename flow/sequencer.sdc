current_design sequencer

set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay 0.0 -clock clk [get_ports pd]
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# pd is asynchronous: it resets the flops and closes the clock gate, and the synchroniser takes its
# release, so its paths keep only a half-period bound on their delay and no hold check
set_max_delay -ignore_clock_latency -from [get_ports pd] 2.5
set_false_path -hold -from [get_ports pd]
