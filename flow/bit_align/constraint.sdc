# bit_align timing
current_design bit_align

# clk_logic is p1 buffered: 2 MHz with a 225 ns high phase
set period 500.0
create_clock -name clk_logic -period $period -waveform {0 225} [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk_logic]

# decisions arrive 20 ns after a strobe and stay for a period
set_input_delay 30.0 -clock clk_logic [get_ports bits*]
set_input_delay 30.0 -clock clk_logic [get_ports rst_n]
set_output_delay 30.0 -clock clk_logic [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
