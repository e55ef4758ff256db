create_clock -name clk -period 62.5 [get_ports clk]

# tester pins
set tester_inputs [get_ports {rst_n test_en start delay[*]}]
set_input_delay -clock clk -max 15 $tester_inputs
set_input_delay -clock clk -min 2 $tester_inputs
set_output_delay -clock clk -max 15 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# dout and ready change at any time and each enters a two-stage synchroniser, so only
# the wire into the first stage is bounded and its hold check is dropped
set_max_delay 10 -ignore_clock_latency -from [get_ports {dout ready}]
set_false_path -hold -from [get_ports {dout ready}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
