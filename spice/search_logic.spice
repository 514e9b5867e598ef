* DUBLA search logic: tune_fsm in Icarus, bridged to the analog nets

* The vvp file is found relative to ngspice's working directory, so the deck that uses this
* subcircuit must run in a folder that holds tune_fsm.vvp (a copy or a symlink of
* build/rtl/tune_fsm.vvp). An absolute path works as well.
* Every bridge and the cosim instance get explicit delays, because XSPICE defaults to 1 ns.

.subckt search_logic clk rst_n en override ci0 ci1 ci2 ci3 recal bias_ok cmp b0 b1 b2 b3 det_en trk1 trk2
+ swap strobe done core_en vdd vss

* inputs, threshold at half the supply
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(override vss) %vd(ci3 vss) %vd(ci2 vss) %vd(ci1 vss)
+ %vd(ci0 vss) %vd(recal vss) %vd(bias_ok vss) %vd(cmp vss)]
+ [clk_d rst_n_d en_d override_d ci3_d ci2_d ci1_d ci0_d recal_d bias_ok_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* tune_fsm: inputs clk rst_n en override code_in[3:0] (MSB first) recal bias_ok cmp,
* outputs code[3:0] (MSB first) det_en trk1 trk2 swap strobe done core_en
afsm [clk_d rst_n_d en_d override_d ci3_d ci2_d ci1_d ci0_d recal_d bias_ok_d cmp_d]
+ [b3_d b2_d b1_d b0_d det_en_d trk1_d trk2_d swap_d strobe_d done_d core_en_d] tune_fsm_icarus
.model tune_fsm_icarus d_cosim simulation="ivlng" sim_args=["tune_fsm.vvp"] delay=10p

* outputs, 0 V / vdd with 100 ps edges
aoutputs [b0_d b1_d b2_d b3_d det_en_d trk1_d trk2_d swap_d strobe_d done_d core_en_d]
+ [b0 b1 b2 b3 det_en trk1 trk2 swap strobe done core_en] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends search_logic
