# ==============================================================================
# range_decoder.sdc                   Range decoder timing constraints
# ==============================================================================

current_design range_decoder

# ------------------------------------------------------------------------------
# Virtual clock
# ------------------------------------------------------------------------------
# The decoder has no clock. RNG comes from static configuration bits and the
# outputs drive analog switch gates, so a virtual clock of 10 ns bounds the
# path from the configuration register to the switches. 2 ns of each end is
# left to the register and to the switch gates.
set clk_period 10.0
create_clock -name virtual_clock -period $clk_period

set_input_delay  -clock virtual_clock -max 2.0 [all_inputs]
set_input_delay  -clock virtual_clock -min 0.0 [all_inputs]
set_output_delay -clock virtual_clock -max 2.0 [all_outputs]
set_output_delay -clock virtual_clock -min 0.0 [all_outputs]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# Each output drives the gates of its switch bank (about 300 fF)
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.3 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
