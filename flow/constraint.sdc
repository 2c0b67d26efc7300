# OLECS sequencer, 50 MHz from the MCU
current_design olecs_sequencer

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_load 0.01 [get_ports strobe]

# register port, launched and captured by the MCU's flops on clk
set mcu_inputs [get_ports {write address[*] write_data[*]}]
set_input_delay -clock clk -max 6.0 $mcu_inputs
set_input_delay -clock clk -min 1.0 $mcu_inputs

# strobe goes to the injection circuit, not the MCU, but gets the same budget
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n only clears the two-flop reset synchroniser, which releases the rest on
# clk, so the pin has no timing relation to clk. The synchronised reset is timed
# as recovery and removal inside the block.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The comparator's hit has no relation to clk and only feeds the first flop of
# the two-flop synchroniser. Hold is cut, and setup is replaced by a 2 ns bound
# from the pin to that flop, so the path stays short without a clock relation.
# The input delay of 0 is only the bound's reference.
set_input_delay -clock clk 0.0 [get_ports hit]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports hit]
set_false_path -hold -from [get_ports hit]
