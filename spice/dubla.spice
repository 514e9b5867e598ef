* DUBLA top level, hand-written: the analog blocks, the on-chip coils and the search logic

* analog part, with the search logic's nets as ports; en gates the bias cell, core_en the core
.subckt dubla_analog rfp rfn outp outn b0 b1 b2 b3 det_en trk1 trk2 swap strobe cmp bias_ok en core_en
+ vdd vss params: lscale=1
xcore rfp rfn outp outn sp sn ilna core_en vdd vss lna_core
xbank outp outn b0 b1 b2 b3 vdd vss cap_bank
xbias ilna idet bias_ok en vdd vss bias
xdet outp outn det_en idet vdet vdd vss detector
xcmp vdet trk1 trk2 swap strobe cmp vdd vss comparator

* coils outside the drawn core
xlsp sp vss coil_ls
xlsn sn vss coil_ls
xldp outp vdd coil_load lscale={lscale}
xldn outn vdd coil_load lscale={lscale}
.ends dubla_analog

* whole IP: analog blocks and the hill-climb controller
.subckt dubla rfp rfn outp outn clk rst_n en override ci0 ci1 ci2 ci3 recal done code0 code1 code2 code3
+ vdd vss params: lscale=1
xanalog rfp rfn outp outn code0 code1 code2 code3 det_en trk1 trk2 swap strobe cmp bias_ok en core_en vdd vss
+ dubla_analog lscale={lscale}
xlogic clk rst_n en override ci0 ci1 ci2 ci3 recal bias_ok cmp code0 code1 code2 code3 det_en trk1 trk2 swap
+ strobe done core_en vdd vss search_logic
.ends dubla
