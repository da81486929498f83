current_design sequencer

# CLOCK
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {rst_n en}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs   ;# buf_2 or buf_4 input of the switch drivers and their wire

set_input_delay -clock clk -max 10.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# ASYNCHRONOUS INPUTS
# en only reaches the first flop of its two-stage synchroniser, so its path keeps a bound of 10 ns
# on chip beyond the 10 ns outside and no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# rst_n asserts asynchronously. At its release every register already holds the value that it
# loads next, because en_safe keeps the frame counter idle until en has passed both synchroniser
# stages, so a recovery or removal miss cannot change a state. Recovery keeps the same bound as en
# and removal is not checked.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
