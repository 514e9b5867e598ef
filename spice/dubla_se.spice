* DUBLA single-ended variant, hand-written: the differential IP behind the on-chip balun

* analog part, with the search logic's nets as ports
.subckt dubla_se_analog rf lgp_out lgn_out rfp rfn outp outn b0 b1 b2 b3 det_en trk1 trk2 swap strobe
+ cmp bias_ok en core_en vdd vss params: lscale=1
xbalun rf vss lgp_out lgn_out vss vss balun
xanalog rfp rfn outp outn b0 b1 b2 b3 det_en trk1 trk2 swap strobe cmp bias_ok en core_en vdd vss
+ dubla_analog lscale={lscale}
.ends dubla_se_analog

* whole variant: balun, analog blocks and the hill-climb controller
.subckt dubla_se rf lgp_out lgn_out rfp rfn outp outn clk rst_n en override ci0 ci1 ci2 ci3 recal done
+ code0 code1 code2 code3 vdd vss params: lscale=1
xbalun rf vss lgp_out lgn_out vss vss balun
xdubla rfp rfn outp outn clk rst_n en override ci0 ci1 ci2 ci3 recal done code0 code1 code2 code3 vdd vss
+ dubla lscale={lscale}
.ends dubla_se
