DUBLA bias cell start-up from a dead supply, into a stand-in of the core's mirror

.param ramp=1u stop=5u

* supply ramped from zero; the op uses its dc value. en follows the supply.
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

xbias ilna idet bias_ok vdd vdd 0 bias

* core mirror as in lna_core: vsense carries the current into the diode M3, CVB holds
* its gate, and each RG feeds one input gate, drawn as the input device with its channel
* grounded and as its DC block to ground
vsense ilna ibias 0
xm3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xcvb ibias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrgp gp ibias 0 sky130_fd_pr__res_high_po_0p35 l=17.6
xrgn gn ibias 0 sky130_fd_pr__res_high_po_0p35 l=17.6
xm1p 0 gp 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
xm1n 0 gn 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
xcdp gp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdn gn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* detector input as in receive: its enable switch off in front of its diode
xdet_switch idet 0 det_diode 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_diode det_diode det_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The nodeset seeds the op in the conducting state. ngspice also loads nodesets as
* initial conditions under uic, so they are set to zero before the transient.
.param seed_vgn=0.75 seed_vgp=0.5 seed_vr=0.09 seed_ilna=0.7
.nodeset v(xbias.vgn)={seed_vgn} v(xbias.vgp)={seed_vgp} v(xbias.vr)={seed_vr} v(xbias.kick)=0 v(ilna)={seed_ilna}

.csparam vfinal={vdd}
.csparam tramp={ramp}
.csparam tstop={stop}

.control
set num_threads=1
save vsense#branch v(bias_ok) v(xbias.vgn)
let failed = 0

* final value from the conducting operating point
op
let iref = vsense#branch
let vgn_ref = v(xbias.vgn)
if vgn_ref < 0.4
  echo "bias error: the operating point did not find the conducting loop"
  let failed = 1
end
set iref_text = "$&iref"
set failed_text = "$&failed"

* start-up transient, every node at zero
alterparam seed_vgn=0
alterparam seed_vgp=0
alterparam seed_vr=0
alterparam seed_ilna=0
reset
tran 2n $&tstop uic
let iref = $iref_text
let failed = $failed_text
let imirror = vsense#branch
let deviation = abs(imirror - iref) / abs(iref)
let last = length(time) - 1
let ok_end = v(bias_ok)[last]

* a current that never leaves its 5% band has no crossing, and fails below
let t_leave = -1
meas tran t_leave when deviation=0.05 cross=last
let t_ok = -1
let ok_half = vfinal / 2
meas tran t_ok when v(bias_ok)=$&ok_half cross=last

let imirror_op_ua = iref * 1e6
let imirror_end_ua = imirror[last] * 1e6
echo "imirror_op_ua = $&imirror_op_ua"
echo "imirror_end_ua = $&imirror_end_ua"

if t_ok < 0
  echo "bias error: bias_ok never rose"
  let failed = 1
end
if ok_end < 0.9 * vfinal
  echo "bias error: bias_ok is low at the end of the run"
  let failed = 1
end
if deviation[last] > 0.05
  echo "bias error: the mirror current at the end is not within 5% of the conducting operating point"
  let failed = 1
end
if t_leave < 0
  echo "bias error: the settling measure failed"
  let failed = 1
end

* only a loop that started prints its figures, so a dead one fails the row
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
