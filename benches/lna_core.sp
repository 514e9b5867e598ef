DUBLA lna_core bench: gain from source EMF to the loaded output at the tank peak

.include spice/coils.spice
.include benches/board.spice

vdd vdd 0 {vdd}

* bias current into the M3 mirror, as the bias cell gives it
iref vdd ibias dc 133u

* differential 1 V EMF, 50 ohm a side
vemfp ep 0 dc 0 ac 0.5
vemfn en 0 dc 0 ac 0.5 180
rsp ep inp 50
rsn en inn 50

xlgp inp rfp board_lg
xlgn inn rfn board_lg
* en tied high, as in receive
xcore rfp rfn outp outn sp sn ibias vdd vdd 0 lna_core
xlsp sp 0 coil_ls
xlsn sn 0 coil_ls
xldp outp vdd coil_load lscale=1
xldn outn vdd coil_load lscale=1
xmixer outp outn mixer_load

* bank at mid code: about 1.27 pF a side of the kit's MIM
xbankp outp 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xbankn outn 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.control
set num_threads=1
ac lin 1201 1.3e9 2.5e9
let gain = db(mag(v(outp) - v(outn)))
let peak = vecmax(gain)
let at_peak = gain ge peak
let peak_hz = vecmax(real(frequency) * at_peak)

* a peak on the edge of the sweep is no peak: print no figure
if peak_hz > 1.301e9 and peak_hz < 2.499e9
  let peak_ghz = peak_hz / 1e9
  echo "gain_db = $&peak"
  echo "peak_ghz = $&peak_ghz"
else
  echo "error: the tank peak lies outside the sweep"
end
.endc
.end
