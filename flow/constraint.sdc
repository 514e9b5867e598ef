# tune_fsm at 82.944 MHz
current_design tune_fsm

set period 12.056
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.05 [all_outputs]

# Asynchronous inputs still need an input delay, or the synchroniser's first stage shows
# as an unconstrained endpoint and drops out of the worst slack.
set_input_delay 0 -clock clk [get_ports {rst_n bias_ok}]

# rst_n comes from the host at any phase. Its release is harmless because every register
# is idle in WAIT_BIAS with bias_ok low, so only the wire to the clear pins is bounded.
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# bias_ok is asynchronous and enters the two-stage synchroniser alone
set_max_delay $period -ignore_clock_latency -from [get_ports bias_ok]
set_false_path -hold -from [get_ports bias_ok]

# cmp follows strobe by up to 9 ns at ss_cold, where the held levels sit between the
# comparator's two input pairs, and may change right after the edge
set_input_delay -max 9.8 -clock clk [get_ports cmp]
set_input_delay -min 0 -clock clk [get_ports cmp]

# The bank and hold switches settle over several cycles, so outputs only get a skew bound
set_output_delay -max 2.4 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# On-chip variation, cells and nets, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05
