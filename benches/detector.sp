DUBLA detector: slope, ripple and settling into the comparator's hold capacitor

.param freq=1.9g
.param center=0.1
.param step_db=0.5
.param rsource=250
.param edge=100p

vsup vdd 0 {vdd}
vdetsup vdd vdd_det 0

* tone amplitude a side: center-0.5 dB, center, center+0.5 dB, then the detector is disabled
vamp amp 0 pwl(0 {center*pow(10,-step_db/20)} 200n {center*pow(10,-step_db/20)}
+ 200.1n {center} 300n {center} 300.1n {center*pow(10,step_db/20)} 500n {center*pow(10,step_db/20)})
btonep tonep 0 v = {vdd} + v(amp) * sin(2 * pi * {freq} * time)
btonen tonen 0 v = {vdd} - v(amp) * sin(2 * pi * {freq} * time)
rsrcp tonep probep {rsource}
rsrcn tonen outn {rsource}
vprobe probep outp dc 0 ac 1

xdet outp outn det_en idet vdet vdd_det 0 detector
videt idet_bias idet 0
xbias ilna idet_bias bias_ok vdd vdd 0 bias
rlna ilna 0 5k
.nodeset v(xbias.vgn)=0.75 v(xbias.vgp)=0.5 v(xbias.vr)=0.09 v(xbias.kick)=0

* both holds track to 150 ns, then hold 1 alone, as in a search step
vdet_en det_en 0 pwl(0 {vdd} 400n {vdd} {400n+edge} 0)
* track lines rise after the start, as the search logic drives them, so the
* bootstrapped track switches charge their boot capacitors first
vtrk1 trk1 0 pwl(0 0 5n 0 {5n+edge} {vdd} 390n {vdd} {390n+edge} 0)
vtrk2 trk2 0 pwl(0 0 5n 0 {5n+edge} {vdd} 150n {vdd} {150n+edge} 0)
vswap swap 0 0
vstrobe strobe 0 0
xcmp vdet trk1 trk2 swap strobe cmp vdd 0 comparator

.csparam fprobe={freq}
.csparam offset_budget=3.8
.csparam share=0.96
.csparam step_db={step_db}
.csparam vsupply={vdd}
.csparam center={center}

.control
set num_threads=1
let failed = 0

* input capacitance on outp, detector on, no tone
op
ac lin 1 $&fprobe $&fprobe
let yin = i(vprobe) / v(outp)
let cin_ff = imag(yin) / (2 * pi * fprobe) * 1e15
echo "cin_ff = $&cin_ff"

save v(vdet) v(xcmp.hold1) vdetsup#branch videt#branch
tran 10p 500n

let level_low = -1
let level_mid = -1
let level_high = -1
let ripple_pp = -1
let final_mid = -1
meas tran level_low avg v(xcmp.hold1) from=180n to=200n
meas tran level_mid avg v(xcmp.hold1) from=280n to=300n
meas tran level_high avg v(xcmp.hold1) from=370n to=390n
meas tran ripple_pp pp v(xcmp.hold1) from=280n to=300n
let idle = -1
let idle_supply = vdetsup#branch + videt#branch
meas tran idle avg idle_supply from=450n to=500n
let active = -1
meas tran active avg idle_supply from=280n to=300n

let measured = (level_low gt 0) + (level_mid gt 0) + (level_high gt 0) + (ripple_pp ge 0) + (idle gt -1) + (active gt 0)
if measured < 6
  echo "detector error: a level measure failed"
  let failed = 1
end

* settling: last time hold 1 sits more than 1 mV from its level after the step at 200.1 ns
let error_mv = abs(v(xcmp.hold1) - level_mid) * 1e3
let t_leave = -1
meas tran t_leave when error_mv=1 cross=last from=200.1n to=300n
if t_leave < 0
  echo "detector error: the settling measure failed"
  let failed = 1
end

if failed = 0
  let slope_mv_db = (level_high - level_low) * 1e3 / (2 * step_db)
  let ripple_mv = ripple_pp * 1e3
  let settle_ns = (t_leave - 200.1n) * 1e9
  let idle_ua = idle * 1e6
  let active_ua = active * 1e6
  let level_mid_v = level_mid
  echo "level_mid_v = $&level_mid_v"
  echo "slope_mv_db = $&slope_mv_db"
  echo "ripple_mv = $&ripple_mv"
  echo "settle_ns = $&settle_ns"
  echo "idle_ua = $&idle_ua"
  echo "active_ua = $&active_ua"
  if slope_mv_db > 0
    let tie_window_db = (offset_budget / share + ripple_mv) / slope_mv_db
    echo "tie_window_db = $&tie_window_db"
  else
    echo "detector error: the level does not rise with the tone"
  end
end

* drift after the wait: the detector turns on at 50 ns with a steady tone, as the search logic
* enables it at the start of its 24-cycle wait, and hold 1 tracks throughout; the level that
* still moves over the next search step (6 cycles) reads as a gain difference between codes.
* Vectors of the first run live in its plot, so the slope and window cross over as variables.
set drift_ready = 0
if failed = 0 and slope_mv_db > 0
  set slope_value = $&slope_mv_db
  set window_value = $&tie_window_db
  set drift_ready = 1
end
let cycle = 1 / 82.944e6
let wait_end = 50.1n + 24 * cycle
let step_end = wait_end + 6 * cycle
let drift_stop = step_end + 2n
set wait_end = $&wait_end
set step_end = $&step_end
alter @vamp[pwl] = [ 0 $&center 1u $&center ]
alter @vdet_en[pwl] = [ 0 0 50n 0 50.1n $&vsupply ]
alter @vtrk1[pwl] = [ 0 0 5n 0 5.1n $&vsupply ]
tran 10p $&drift_stop
let held_wait = -1
let held_step = -1
meas tran held_wait find v(xcmp.hold1) at=$wait_end
meas tran held_step find v(xcmp.hold1) at=$step_end
if held_wait > 0 and held_step > 0 and $drift_ready = 1
  let drift_mv = (held_step - held_wait) * 1e3
  let drift_db = drift_mv / $slope_value
  let drift_of_window = drift_db / $window_value
  echo "drift_mv = $&drift_mv"
  echo "drift_db = $&drift_db"
  echo "drift_of_window = $&drift_of_window"
else
  echo "detector error: the drift measure failed"
end

* back to the sweep's own waveforms for the linearity check
alter @vdet_en[pwl] = [ 0 $&vsupply 400n $&vsupply 400.1n 0 ]
alter @vtrk1[pwl] = [ 0 0 5n 0 5.1n $&vsupply 390n $&vsupply 390.1n 0 ]

* linearity check at 300 mV a side
alterparam center=0.3
reset
tran 10p 400n
let level_low = -1
let level_high = -1
meas tran level_low avg v(xcmp.hold1) from=180n to=200n
meas tran level_high avg v(xcmp.hold1) from=370n to=390n
if level_low > 0
  if level_high > 0
    let slope_300_mv_db = (level_high - level_low) * 1e3 / (2 * step_db)
    echo "slope_300_mv_db = $&slope_300_mv_db"
    echo "level_300_v = $&level_high"
  end
end
.endc

.end
