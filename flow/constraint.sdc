# tune_fsm at 82.944 MHz
current_design tune_fsm

set period 12.056
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.05 [all_outputs]

# Asynchronous inputs still need an input delay, or a synchroniser's first stage shows as an
# unconstrained endpoint and drops out of the worst slack.
set asynchronous [get_ports {rst_n en override code_in[*] recal bias_ok}]
set_input_delay 0 -clock clk $asynchronous

# None of these has a cycle relation to clk, so each is bounded by one period to whatever it
# reaches and never checked for hold.
#  rst_n clears the two synchroniser flops alone and is released through them.
#  en clears its own synchroniser, the bias_ok synchroniser, the state and the switch drives.
#  Its release may land on either side of an edge, because while en_sync is low every one of
#  those registers loads its cleared value anyway.
#  bias_ok, override and recal enter two-stage synchronisers. override and code_in also load
#  the held code directly, and code_in must be steady whenever override changes.
set_max_delay $period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# en and override switch the outputs through gates alone, so the bank, detector and core follow
# them with the clock stopped. code_in reaches code the same way. These port-to-port paths are
# bounded by one period less the output delay below.
set_max_delay $period -from [get_ports {en override code_in[*]}] -to [all_outputs]

# cmp follows strobe by up to 9 ns at ss_cold, where the held levels sit between the
# comparator's two input pairs, and may change right after the edge. It enters cmp_seen alone.
set_input_delay -max 9.8 -clock clk [get_ports cmp]
set_input_delay -min 0 -clock clk [get_ports cmp]

# The bank and hold switches settle over several cycles, so outputs only get a skew bound
set_output_delay -max 2.4 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# On-chip variation, cells and nets, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05
