# ==============================================================================
# essmir_logic.sdc                 Decoder and trim register constraints
# ==============================================================================

current_design essmir_logic

set decoder_inputs  [get_ports {RNG[*]}]
set decoder_outputs [get_ports {EN_LO EN_MID EN_HI OFF ENB_LO ENB_MID ENB_HI OFFB}]
set trim_outputs    [get_ports {TSNK[*] TSRCB[*]}]

# ------------------------------------------------------------------------------
# Range decoder
# ------------------------------------------------------------------------------
# The decoder has no clock. RNG comes from static configuration bits and the
# outputs drive analog switch gates, so a virtual clock of 10 ns bounds the
# path from the configuration register to the switches. 2 ns of each end is
# left to the register and to the switch gates.
create_clock -name virtual_clock -period 10.0

set_input_delay  -clock virtual_clock -max 2.0 $decoder_inputs
set_input_delay  -clock virtual_clock -min 0.0 $decoder_inputs
set_output_delay -clock virtual_clock -max 2.0 $decoder_outputs
set_output_delay -clock virtual_clock -min 0.0 $decoder_outputs

# ------------------------------------------------------------------------------
# Trim register clocks
# ------------------------------------------------------------------------------
# SCK runs at up to 10 MHz. CSB opens the trim latches and is modelled as a
# clock that rises 10 ns after a rising edge of SCK and falls 10 ns before the
# next one. The interface gives half a period on each side, but a CSB high
# time that held a rising edge of SCK would let the latches borrow time from
# shift register paths that never move while CSB is high.
create_clock -name sck -period 100.0 [get_ports SCK]
create_clock -name csb -period 200.0 -waveform {10.0 90.0} [get_ports CSB]

# ------------------------------------------------------------------------------
# Serial ports
# ------------------------------------------------------------------------------
# SDI comes from a master or from the SDO of the macro before in a chain. It
# is launched on a falling edge of SCK, with 5 ns of skew either way and up to
# 5 ns of clock to output.
set_input_delay -clock sck -clock_fall -max 10.0 [get_ports SDI]
set_input_delay -clock sck -clock_fall -min -5.0 [get_ports SDI]

# SDO leaves on the falling edge and is taken by the next macro on its rising
# edge, with 5 ns of skew either way and 5 ns for its input.
set_output_delay -clock sck -max 10.0 [get_ports SDO]
set_output_delay -clock sck -min -5.0 [get_ports SDO]

# RSTN is released in the middle of SCK low. A release while CSB is high is
# safe at any time, because every stage then has its reset value on its input.
set_input_delay -clock sck -clock_fall -max 30.0 [get_ports RSTN]
set_input_delay -clock sck -clock_fall -min 20.0 [get_ports RSTN]

# The trim drives change only while CSB is high and must settle before it
# falls again. Against SCK, a path through an open latch would be given the
# rising edge of SCK that follows CSB rising, where the shift register never
# moves.
set_output_delay -clock csb -clock_fall -max 0.0 $trim_outputs
set_output_delay -clock csb -clock_fall -min 0.0 $trim_outputs

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# Each decoder output drives the gates of its switch bank (about 300 fF). A
# trim drive reaches the stacked unit switches of three segments, taken as
# 100 fF, and SDO a macro pin of the next chain stage.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.3 $decoder_outputs
set_load 0.1 $trim_outputs
set_load 0.05 [get_ports SDO]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
