current_design sequencer

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
# Jitter and skew margin on setup only: a hold check compares one edge with itself.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 2 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The pins come from the chip's own registers and settle long before the edge, and
# TRIG and the comparator pass synchronisers, so a fifth of the period is ample.
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 200 -clock clk $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs

# OUTPUTS
# Each output drives one inverter before a level shifter or a switch of the analog blocks,
# which act on the microsecond scale.
set_output_delay 200 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
