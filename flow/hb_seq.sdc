# hb_seq constraints
current_design hb_seq

# TCK at 50 MHz, a thousand times the tester's 50 kHz, so that the slack measures the paths and not the period
create_clock -name TCK -period 20 [get_ports TCK]
set_clock_uncertainty 0.2 [get_clocks TCK]
set_clock_transition 0.2 [get_clocks TCK]

# TEST_EN moves only while TCK is low, so it is launched by the falling edge.
set_input_delay 1.0 -clock TCK -clock_fall [get_ports TEST_EN]
set_input_transition 0.2 [all_inputs]

# The outputs drive the macro's switch gates
set_output_delay 2.0 -clock TCK [all_outputs]
set_load 0.02 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
