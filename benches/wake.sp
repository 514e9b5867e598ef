DUBLA wake from sleep: bias cell and LNA core through a short and a long sleep

.include spice/coils.spice
.param lscale=1
.param ramp=0.2u edge=1n
.param awake=5u short_sleep=0.3u long_sleep=20u

* en high from the end of the supply ramp, low for the short sleep, high, low for the
* long sleep, high again; the core's en is core_en with the reset released
.param short_fall={awake}
.param short_rise={short_fall + short_sleep}
.param long_fall={short_rise + awake}
.param long_rise={long_fall + long_sleep}
.param stop={long_rise + awake}

* each block has a supply source of its own, so its current can be read alone
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vbias vdd vdd_bias 0
vcore vdd vdd_core 0
vdet vdd vdd_det 0
ven en 0 dc {vdd} pwl(0 0 {ramp} {vdd} {short_fall} {vdd} {short_fall + edge} 0
+ {short_rise} 0 {short_rise + edge} {vdd} {long_fall} {vdd} {long_fall + edge} 0
+ {long_rise} 0 {long_rise + edge} {vdd})

xbias ilna idet bias_ok en vdd_bias 0 bias
xcore rfp rfn outp outn sp sn ilna en vdd_core 0 lna_core
xldp outp vdd_core coil_load lscale={lscale}
xldn outn vdd_core coil_load lscale={lscale}
xlsp sp 0 coil_ls
xlsn sn 0 coil_ls
rsrcp rfp 0 50
rsrcn rfn 0 50

* detector off, as in receive and in sleep
xdet outp outn det_en idet vdet vdd_det 0 detector
vdet_en det_en 0 0

* The nodeset seeds the op in the conducting state; set to zero before the transient,
* as in the startup bench.
.param seed_vgn=0.75 seed_vgp=0.5 seed_vr=0.09 seed_ilna=0.7
.nodeset v(xbias.vgn)={seed_vgn} v(xbias.vgp)={seed_vgp} v(xbias.vr)={seed_vr} v(xbias.kick)=0 v(ilna)={seed_ilna}

.csparam vfinal={vdd}
.csparam tstop={stop}
.csparam t_short_rise={short_rise}
.csparam t_long_rise={long_rise}
.csparam t_awake={awake}

* Trapezoidal integration rings on the sleep currents, by microamps from one step to
* the next with the sign alternating, so this deck integrates with gear.
.option method=gear

.control
set num_threads=1
save vcore#branch vbias#branch vdet#branch v(bias_ok) v(en) v(xbias.vgn)
let failed = 0

* final value from the conducting operating point
op
let icore_ref = vcore#branch
if v(xbias.vgn) < 0.4
  echo "wake error: the operating point did not find the conducting loop"
  let failed = 1
end
set icore_ref_text = "$&icore_ref"
set failed_text = "$&failed"

alterparam seed_vgn=0
alterparam seed_vgp=0
alterparam seed_vr=0
alterparam seed_ilna=0
reset
tran 2n $&tstop uic
let icore_ref = $icore_ref_text
let failed = $failed_text
let deviation = abs(vcore#branch - icore_ref) / abs(icore_ref)
let ok_half = vfinal / 2
let icore_ref_ma = icore_ref * 1e3
echo "icore_op_ma = $&icore_ref_ma"
let wake_worst = 0
let pulses = 0

* one pass for each sleep: currents just before en rises, then the wake after it
foreach pass 1 2
  if $pass = 1
    let t_rise = t_short_rise
    set bias_name = short_sleep_bias_ua
    set core_name = short_sleep_core_ua
    set detector_name = short_sleep_detector_ua
    set wake_name = short_wake_us
    set ok_name = short_bias_ok_us
  else
    let t_rise = t_long_rise
    set bias_name = long_sleep_bias_ua
    set core_name = long_sleep_core_ua
    set detector_name = long_sleep_detector_ua
    set wake_name = long_wake_us
    set ok_name = long_bias_ok_us
  end
  let t_end = t_rise + t_awake - 2e-9

  * sleep currents averaged over the last 50 ns before en rises
  let t_from = t_rise - 52e-9
  let t_read = t_rise - 2e-9

  let bias_sleep = -1
  let core_sleep = -1
  let detector_sleep = -1
  let ok_sleep = -1
  meas tran bias_sleep avg vbias#branch from=$&t_from to=$&t_read
  meas tran core_sleep avg vcore#branch from=$&t_from to=$&t_read
  meas tran detector_sleep avg vdet#branch from=$&t_from to=$&t_read
  meas tran ok_sleep find v(bias_ok) at=$&t_read
  let deviation_end = -1
  meas tran deviation_end find deviation at=$&t_end

  let t_leave = -1
  meas tran t_leave when deviation=0.05 cross=last from=$&t_rise to=$&t_end
  let t_ok = -1
  meas tran t_ok when v(bias_ok)=$&ok_half rise=1 from=$&t_rise to=$&t_end

  if bias_sleep < -0.5 or core_sleep < -0.5 or detector_sleep < -0.5 or ok_sleep < -0.5
    echo "wake error: a sleep measure failed in sleep $pass"
    let failed = 1
  end
  if ok_sleep > 0.1 * vfinal
    echo "wake error: bias_ok is not low at the end of sleep $pass"
    let failed = 1
  end
  if t_ok < 0
    echo "wake error: bias_ok did not rise after sleep $pass"
    let failed = 1
  end
  * the rail and flag_b must wake from zero; a rail left part-charged in sleep lets
  * bias_ok pulse high for a few ns as the header closes, which tune_fsm may take
  if t_ok > 0
    let t_after = t_ok + 0.2e-9
    let ok_low = -1
    meas tran ok_low min v(bias_ok) from=$&t_after to=$&t_end
    if ok_low < ok_half
      echo "wake: bias_ok rose and fell again after sleep $pass"
      let pulses = pulses + 1
    end
  end
  if deviation_end < 0 or deviation_end > 0.05
    echo "wake error: the core current is not within 5% of the operating point $&t_awake s after sleep $pass"
    let failed = 1
  end
  if t_leave < 0
    echo "wake error: the settling measure failed after sleep $pass"
    let failed = 1
  end

  if failed = 0
    let bias_ua = bias_sleep * 1e6
    let core_ua = core_sleep * 1e6
    let detector_ua = detector_sleep * 1e6
    let wake_us = (t_leave - t_rise) * 1e6
    let bias_ok_us = (t_ok - t_rise) * 1e6
    echo "$bias_name = $&bias_ua"
    echo "$core_name = $&core_ua"
    echo "$detector_name = $&detector_ua"
    echo "$wake_name = $&wake_us"
    echo "$ok_name = $&bias_ok_us"
    if wake_us > wake_worst
      let wake_worst = wake_us
    end
  end
end

if failed = 0
  echo "wake_us = $&wake_worst"
  echo "bias_ok_pulses = $&pulses"
end
.endc

.end
