# nf_ctrl timing against a virtual clock
current_design nf_ctrl

# The pins are configuration bits from registers in the chip's digital logic and only change
# when the filter is reprogrammed. We still time the decode against a 10 ns virtual clock, a
# round figure for that logic, so that a new setting reaches the switches within one of its
# cycles. The digital side takes 4 ns of the cycle (clock to output and the route to our edge),
# and 1 ns is kept back at the end for the slew along the array lines.
create_clock -name config_clock -period 10
set_input_delay 4 -clock config_clock [all_inputs]
set_output_delay 1 -clock config_clock [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Loads in pF, one for each output, written by scripts/ctrl_loads.py from the gates each line
# reaches in the schematics and an estimate of its wiring
source $::env(NF_LOADS)

set_timing_derate -early 0.95
set_timing_derate -late 1.05
