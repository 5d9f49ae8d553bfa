current_design agoram_sequencer

set period 20.0
set io_delay 4.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The hub launches EN, CE and RST_N 0.5 ns after the CLK edge, as it launches the macro's own
# inputs in every bench.
set_input_delay -max $io_delay -clock clk [get_ports {en ce_in rst_n}]
set_input_delay -min 0.5 -clock clk [get_ports {en ce_in rst_n}]
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# 5% on every cell and wire delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
