# ----------------------------------------------------------------------------
# pga_decoder.sdc     code pins to switch gates, virtual clock
# ----------------------------------------------------------------------------

current_design pga_decoder

# The decoder has no clock. A virtual clock times every path from the code
# pins to the enables: a new code must reach the switch gates within 6 ns of
# a 10 ns frame, after 2 ns of pin skew and before 2 ns kept for the ladder.
create_clock -name code_clock -period 10
set_input_delay  2 -clock code_clock [all_inputs]
set_output_delay 2 -clock code_clock [all_outputs]

# pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Each enable drives four W=28 um switch gates and six small pull-downs of
# the ladder, measured at 0.14 pF at tt. The power-down lines are budgeted
# at 0.5 pF of gates each.
set_load 0.2 [get_ports {en1 en2 en4 en8}]
set_load 0.5 [get_ports {pwdn pwdnb}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
