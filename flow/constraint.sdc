# CLOCKS
# taps[1] and taps[15] are the reference delayed by one and fifteen line cells (0.625 ns and
# 9.375 ns at lock). They strobe the divider, so they are clocks of their own.
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name div_clk -period 10.0 [get_ports div_clk]
create_clock -name tap_early -period 10.0 -waveform {9.375 14.375} [get_ports {taps[15]}]
create_clock -name tap_late -period 10.0 -waveform {0.625 5.625} [get_ports {taps[1]}]
set_clock_uncertainty 0.1 [all_clocks]

# The divider runs from the ring and every tap moves during acquisition. Each crossing
# passes a two-flop synchroniser or is read a whole period after it is written.
set_clock_groups -asynchronous -group {ref_clk tap_early tap_late} -group {div_clk}

# INPUTS AND OUTPUTS
# taps[14:2] and rst_n are sampled by two flops; the outputs drive kit buffers into analog blocks.
set_input_delay 1.0 -clock ref_clk [get_ports {taps[14] taps[13] taps[12] taps[11] taps[10] taps[9] taps[8] taps[7] taps[6] taps[5] taps[4] taps[3] taps[2] rst_n}]
set_output_delay 1.0 -clock ref_clk [get_ports {dll_rst div_rst pll_rst fast vco_en locked}]
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# OCV DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
