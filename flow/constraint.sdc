# Test logic at 38.4 MHz
current_design dobex_test

set clk_period 26.042
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5 % derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RUN leaves the clock generator after the rising edge. BS changes after the falling edge.
set_input_delay -clock clk -max 4.0 [get_ports RUN]
set_input_delay -clock clk -min 0.5 [get_ports RUN]
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports BS]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports BS]

# TEST is asynchronous and goes only to the synchroniser
set_false_path -from [get_ports TEST]

set_output_delay -clock clk 5.0 [get_ports {TEST_DONE TEST_FAIL}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {RUN TEST BS}]
set_load 0.02 [get_ports {TEST_DONE TEST_FAIL}]
