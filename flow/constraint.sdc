# pll_ctrl timing constraints
current_design pll_ctrl

# clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
# fb is the oscillator over 32: 100 MHz in lock, up to 115 MHz beyond band 0 during the search
create_clock -name fb -period 8.0 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# register port, synchronous to ref_clk
set sync_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref_clk -max 2.0 $sync_inputs
set_input_delay -clock ref_clk -min 0.1 $sync_inputs
set_output_delay -clock ref_clk -max 2.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# Asynchronous inputs: rst_n is released through the reset synchroniser and the comparators through two flops,
# so each keeps a bound on its wire and no hold check.
set async_inputs [get_ports {rst_n vt_hi vt_lo}]
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Crossings between ref_clk and fb: Gray count and toggle into ref_clk's synchroniser, the watchdog mark into
# fb's, the synchronised reset into the fb counters, and ref_lost straight into locked. Each is bounded at half a
# period so that the Gray bits arrive within one sample of each other.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]
