DUBLA bias start-up from a dead supply, with the LNA core as load

.include spice/coils.spice
.param lscale=1
.param ramp=1u stop=5u

* supply ramped from zero; the op uses its dc value
* vcore carries the core current; both enables are tied to the supply
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vcore vdd vdd_core 0

xbias ilna idet bias_ok vdd vdd 0 bias

xcore rfp rfn outp outn sp sn ilna vdd vdd_core 0 lna_core
xldp outp vdd_core coil_load lscale={lscale}
xldn outn vdd_core coil_load lscale={lscale}
xlsp sp 0 coil_ls
xlsn sn 0 coil_ls
rsrcp rfp 0 50
rsrcn rfn 0 50

* detector off, as in receive
xdet outp outn det_en idet vdet vdd 0 detector
vdet_en det_en 0 0

* The nodeset seeds the op in the conducting state. ngspice also loads nodesets as
* initial conditions under uic, so they are set to zero before the transient.
.param seed_vgn=0.75 seed_vgp=0.5 seed_vr=0.09 seed_ilna=0.7
.nodeset v(xbias.vgn)={seed_vgn} v(xbias.vgp)={seed_vgp} v(xbias.vr)={seed_vr} v(xbias.kick)=0 v(ilna)={seed_ilna}

.csparam vfinal={vdd}
.csparam tramp={ramp}
.csparam tstop={stop}

.control
set num_threads=1
save vcore#branch v(bias_ok) v(xbias.vgn)
let failed = 0

* final value from the conducting operating point
op
let icore_ref = vcore#branch
let vgn_ref = v(xbias.vgn)
if vgn_ref < 0.4
  echo "startup error: the operating point did not find the conducting loop"
  let failed = 1
end
set icore_ref_text = "$&icore_ref"
set failed_text = "$&failed"

* start-up transient, every node at zero
alterparam seed_vgn=0
alterparam seed_vgp=0
alterparam seed_vr=0
alterparam seed_ilna=0
reset
tran 2n $&tstop uic
let icore_ref = $icore_ref_text
let failed = $failed_text
let icore = vcore#branch
let deviation = abs(icore - icore_ref) / abs(icore_ref)
let last = length(time) - 1
let icore_end = icore[last]
let ok_end = v(bias_ok)[last]

let t_leave = -1
meas tran t_leave when deviation=0.05 cross=last
let t_ok = -1
let ok_half = vfinal / 2
meas tran t_ok when v(bias_ok)=$&ok_half cross=last

let icore_op_ma = icore_ref * 1e3
let icore_5us_ma = icore_end * 1e3
echo "icore_op_ma = $&icore_op_ma"
echo "icore_5us_ma = $&icore_5us_ma"

if t_ok < 0
  echo "startup error: bias_ok never rose"
  let failed = 1
end
if ok_end < 0.9 * vfinal
  echo "startup error: bias_ok is low at the end of the run"
  let failed = 1
end
if deviation[last] > 0.05
  echo "startup error: the core current at the end is not within 5% of the conducting operating point"
  let failed = 1
end
if t_leave < 0
  echo "startup error: the settling measure failed"
  let failed = 1
end

if failed = 0
  let bias_ok_us = (t_ok - tramp) * 1e6
  let settle_us = (t_leave - tramp) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
  echo "bias_ok_us = $&bias_ok_us"
  echo "settle_us = $&settle_us"
end
.endc

.end
