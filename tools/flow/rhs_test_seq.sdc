# sequencer timing
current_design rhs_test_seq

# We time CLK at 20 MHz, twice the sample rate, so the stretch rate is covered too.
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# inputs from the tester pins
set inputs [list [get_ports test] [get_ports pd] [get_ports rst_n] [get_ports {count[*]}]]
set_input_delay 10.0 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

# PARK and TCON must settle in the clock generator before CLK falls
set outputs [list [get_ports park] [get_ports tcon]]
set_output_delay 20.0 -clock clk $outputs
set_load 0.02 $outputs

# 5 % derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05
