DUBLA iip3 bench: two tones at 1.895 and 1.905 GHz into the RF path at code 8

.include spice/coils.spice
.include benches/board.spice
.param lscale=1

* -30 dBm a tone available from the 100 ohm source (10 mV peak EMF). The
* products then sit about 60 dB below the tones, and a run at -24 dBm
* gave the same intercept within 1 dB.
.param pin_dbm=-30
.param emf_peak={sqrt(8*100*1e-3*pwr(10, pin_dbm/10))}

vdd vdd 0 {vdd}

* code 8, the calibrated code at lscale 1 in tt
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}

vtone1p t1p 0 dc 0 sin(0 {emf_peak/2} 1.895e9)
vtone2p ep t1p dc 0 sin(0 {emf_peak/2} 1.905e9)
vtone1n t1n 0 dc 0 sin(0 {-emf_peak/2} 1.895e9)
vtone2n en t1n dc 0 sin(0 {-emf_peak/2} 1.905e9)
rsp ep inp 50
rsn en inn 50

xlgp inp rfp board_lg
xlgn inn rfn board_lg
xcore rfp rfn outp outn sp sn ilna vdd vdd 0 lna_core
xbank outp outn b0 b1 b2 b3 vdd 0 cap_bank
xlsp sp 0 coil_ls
xlsn sn 0 coil_ls
xldp outp vdd coil_load lscale={lscale}
xldn outn vdd coil_load lscale={lscale}
xmixer outp outn mixer_load

* bias cell, and the detector switched off as in receive
xbias ilna idet bias_ok vdd vdd 0 bias
xdet outp outn 0 idet vdet vdd 0 detector

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save outp outn ep en

* 20 ns to settle, then 400 ns: two periods of the 5 MHz grid that holds
* both tones and both third-order products on exact bins
tran 5p 420n 20n 5p
linearize v(outp) v(outn) v(ep) v(en)
let vout = v(outp) - v(outn)
let vemf = v(ep) - v(en)
wrdata iip3_tran.dat vemf vout
.endc
.end
