DUBLA detector slope after a search step: hold levels tracked for three clock cycles

.include build/xschem/bias.spice
.include build/xschem/comparator.spice

.param freq=1.9g
.param rsource=250
.param edge=100p

* The previous code holds the lowest level of the corner over both variants: 88 mV a side, where
* the single-ended variant's calibration at ss_hot and lscale 1.1 held 0.269 V (its output is
* about 1 dB below the differential IP's at the same tone). The new code is 0.5 dB above it, so
* this is the lowest pair that a search compares.
.param amp_previous=0.088
.param amp_new={0.088 * pow(10, 0.5 / 20)}

* step at 250 ns; hold 2 keeps the previous code's level from the step, hold 1 tracks the
* new one for three cycles of the 82.944 MHz clock, then tracks again until 450 ns
.param t_step=250n
.param t_window={3 / 82.944e6}
.param t_open={t_step + t_window}

vsup vdd 0 {vdd}
vdetsup vdd vdd_det 0

vamp amp 0 pwl(0 {amp_previous} {t_step} {amp_previous} {t_step + edge} {amp_new} 1u {amp_new})
btonep tonep 0 v = {vdd} + v(amp) * sin(2 * pi * {freq} * time)
btonen tonen 0 v = {vdd} - v(amp) * sin(2 * pi * {freq} * time)
rsrcp tonep outp {rsource}
rsrcn tonen outn {rsource}

xdet outp outn det_en idet vdet vdd_det 0 detector
xbias ilna idet bias_ok vdd vdd 0 bias
rlna ilna 0 5k
.nodeset v(xbias.vgn)=0.75 v(xbias.vgp)=0.5 v(xbias.vr)=0.09 v(xbias.kick)=0

* track lines rise after the start, so the bootstrapped switches charge their boot capacitors first
vdet_en det_en 0 {vdd}
vtrk1 trk1 0 pwl(0 0 5n 0 {5n + edge} {vdd} {t_open} {vdd} {t_open + edge} 0
+ 295n 0 {295n + edge} {vdd} 450n {vdd} {450n + edge} 0)
vtrk2 trk2 0 pwl(0 0 5n 0 {5n + edge} {vdd} {t_step} {vdd} {t_step + edge} 0)
vswap swap 0 0
vstrobe strobe 0 0
xcmp vdet trk1 trk2 swap strobe cmp vdd 0 comparator

.control
set num_threads=1
save v(xcmp.hold1) v(xcmp.hold2)
tran 10p 456n

* a failed measure keeps its old value, so each starts from a value that reads as a failure
let held_new = -1
let held_previous = -1
let held_settled = -1
let held_before = -1
let held_earlier = -1
meas tran held_earlier find v(xcmp.hold1) at=229n
meas tran held_before find v(xcmp.hold1) at=249n
meas tran held_new find v(xcmp.hold1) at=290n
meas tran held_previous find v(xcmp.hold2) at=290n
meas tran held_settled find v(xcmp.hold1) at=455n

if held_new > 0 and held_previous > 0 and held_settled > 0 and held_before > 0 and held_earlier > 0
  let slope_mv_db = (held_new - held_previous) * 1e3 / 0.5
  let slope_settled_mv_db = (held_settled - held_previous) * 1e3 / 0.5
  let track_error_mv = (held_settled - held_new) * 1e3
  let previous_drift_mv = (held_before - held_earlier) * 1e3
  echo "held_previous_v = $&held_previous"
  echo "slope_mv_db = $&slope_mv_db"
  echo "slope_settled_mv_db = $&slope_settled_mv_db"
  echo "track_error_mv = $&track_error_mv"
  echo "previous_drift_mv = $&previous_drift_mv"
else
  echo "detector_slope error: a hold level measure failed"
end
.endc

.end
