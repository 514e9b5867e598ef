DUBLA comparator: offset by bisection, decisions at the ends of the range, swap sharing, tracking and input capacitance

.param vcm=0.8 dv=0

vsup vdd 0 {vdd}
vgnd vss 0 0

* detector stand-in, a follower of 300 ohm: both holds track vcm, hold 1 opens, then hold 2 tracks vcm+dv
vlevel level 0 pwl(0 {vcm} 2.5n {vcm} 2.6n {vcm+dv})
rsource level vin 300

* the track switches and the straight crossbar start on and boosted, with the holds at vcm;
* hold 2 opens on the strobe edge as in the search logic
vtrk1 trk1 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vtrk2 trk2 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
vstrobe strobe 0 pwl(0 0 8n 0 8.1n {vdd} 20.06n {vdd} 20.16n 0
+ 32.12n 0 32.22n {vdd} 44.18n {vdd} 44.28n 0)
vswap swap 0 pwl(0 0 20.06n 0 20.16n {vdd})

xdut vin trk1 trk2 swap strobe cmp vdd vss comparator
.option noinit
.ic v(xdut.hold1)={vcm} v(xdut.hold2)={vcm} v(xdut.t1_bot)={vcm} v(xdut.t2_bot)={vcm} v(xdut.t1_x)={vcm} v(xdut.t2_x)={vcm}
.ic v(xdut.t1_top)={vcm+0.85*vdd} v(xdut.t2_top)={vcm+0.85*vdd} v(xdut.t1_g)={vcm+0.85*vdd} v(xdut.t2_g)={vcm+0.85*vdd}
.ic v(xdut.xa_bot)={vcm} v(xdut.xa_x)={vcm} v(xdut.xa_top)={vcm+0.85*vdd} v(xdut.xa_g)={vcm+0.85*vdd}

* ideal sources on both inputs and on hold 1 for the capacitance run, behind 1 Tohm otherwise
vprobe probe 0 pwl(0 {vcm} 3n {vcm} 3.1n {vcm+0.01} 12n {vcm+0.01} 12.1n {vcm})
vother other 0 {vcm+0.02}
vforce_in probe_in probe 0
vforce_hold probe_hold probe 0
rforce_in probe_in xdut.inp 1e12
rforce_hold probe_hold xdut.hold1 1e12
rforce_inn other xdut.inn 1e12
rforce_hold2 other xdut.hold2 1e12

.csparam vlogic={vdd}

.control
set num_threads=1
save v(cmp) v(level) v(xdut.hold1) v(xdut.hold2)
let strobe_rise = 8.1n
let read_time = strobe_rise + 4n
let sample_time = strobe_rise + 6n

* runs at one level differ only in source waveforms, which alter changes without reloading the
* models; only a new level needs alterparam and reset, for the initial conditions

* offset at 0.8 V, 8 halvings of 100 mV at the source; the readback below makes the figure exact
* to the held difference, so the last interval only has to be small against the spread
let vcm = 0.8
let low = -50m
let high = 50m
let invalid = 0
let round = 0
while round < 8
  let middle = (low + high) / 2
  let top = vcm + middle
  alter @vlevel[pwl] = [ 0 $&vcm 2.5n $&vcm 2.6n $&top ]
  tran 50p 14.2n
  let decision = -1
  meas tran decision find v(cmp) at=$&sample_time
  set decided = $&decision
  setplot const
  let decision = $decided
  if decision > 0.9 * vlogic
    let low = middle
  else
    if decision < 0.1 * vlogic
      let high = middle
    else
      let invalid = invalid + 1
    end
  end
  let round = round + 1
end

* the held difference at the flip point, read back in reset after the comparison
let flip = (low + high) / 2
let top = vcm + flip
alter @vlevel[pwl] = [ 0 $&vcm 2.5n $&vcm 2.6n $&top ]
tran 50p 28n
let held = -1
let spread = v(xdut.hold2) - v(xdut.hold1)
meas tran held find spread at=27.9n
set held_flip = $&held
setplot const
let held = $held_flip
if invalid > 0
  echo "error: cmp was not a full logic level 6 ns after strobe in $&invalid comparisons"
else
  if abs(flip) > 49.9m or held = -1
    echo "error: the offset lies outside the bisection range, or its readback failed"
  else
    let offset = -1000 * held
    echo "offset_mv = $&offset"
  end
end

* decision time at 0.8 V with 1 mV of overdrive either way
let late = 0
foreach overdrive -1m 1m
  let top = vcm + flip + $overdrive
  alter @vlevel[pwl] = [ 0 $&vcm 2.5n $&vcm 2.6n $&top ]
  tran 50p 12.2n
  let decision = -1
  meas tran decision find v(cmp) at=$&read_time
  set decided = $&decision
  setplot const
  let decision = $decided
  if $overdrive < 0
    if decision < 0.9 * vlogic
      let late = late + 1
    end
  else
    if decision > 0.1 * vlogic
      let late = late + 1
    end
  end
end
echo "late_decisions = $&late"

* swap sharing and tracking: hold 2 opens, restarts its switch and tracks a 50 mV step for three
* cycles, opens a cycle before the first comparison, then the swap comes on the strobe's falling
* edge as in the search logic and the second comparison follows
let top = vcm + 50m
alter @vlevel[pwl] = [ 0 $&vcm 2.5n $&vcm 2.6n $&top ]
alter @vtrk2[pwl] = [ 0 $&vlogic 2n $&vlogic 2.1n 0 3.0n 0 3.1n $&vlogic 39.2n $&vlogic 39.3n 0 ]
alter @vstrobe[pwl] = [ 0 0 51.26n 0 51.36n $&vlogic 63.32n $&vlogic 63.42n 0 75.38n 0 75.48n $&vlogic ]
alter @vswap[pwl] = [ 0 0 63.32n 0 63.42n $&vlogic ]
tran 50p 79.6n
let settled = -1
let before = -1
let after = -1
let first = -1
let second = -1
let spread = v(xdut.hold2) - v(xdut.hold1)
let behind = v(level) - v(xdut.hold2)
meas tran settled find behind at=39.1n
meas tran before find spread at=51.1n
meas tran after find spread at=75.2n
meas tran first find v(cmp) at=55.4n
meas tran second find v(cmp) at=79.5n
set shares = ( $&settled $&before $&after $&first $&second )
setplot const
let settled = $shares[1]
let before = $shares[2]
let after = $shares[3]
let first = $shares[4]
let second = $shares[5]
if settled > -1 and before > 25m and after > 0 and first < 0.1 * vlogic and second > 0.9 * vlogic
  let share = after / before
  let track = 1000 * settled
  echo "share_factor = $&share"
  echo "track_error_mv = $&track"
else
  echo "error: the swap run gave settled=$&settled before=$&before after=$&after cmp=$&first then $&second"
end

alter @vtrk2[pwl] = [ 0 $&vlogic 8n $&vlogic 8.1n 0 ]

* at each level: for the ends of the detector range, a full and correct level 4 ns after strobe
* with hold 2 15 mV below and above hold 1, about four offset sigmas of the one pair that works
* there; then the input and hold capacitances from the charge that ideal sources deliver for a
* 10 mV step in reset (2.5 ns) and 12 ns after strobe (16 ns), when the comparator has settled
* and draws under 1% of that charge without a step
let wrong = 0
let c_in = 0
let c_hold = 0
let measured = 0
foreach level 0.8 0.3 1.3
  if $level ne 0.8
    alterparam vcm = $level
    reset
    save v(cmp)
    foreach apart -15m 15m
      let top = $level + $apart
      alter @vlevel[pwl] = [ 0 $level 2.5n $level 2.6n $&top ]
      tran 50p 12.2n
      let decision = -1
      meas tran decision find v(cmp) at=$&read_time
      set decided = $&decision
      setplot const
      let decision = $decided
      if $apart < 0
        if decision < 0.9 * vlogic
          let wrong = wrong + 1
        end
      else
        if decision > 0.1 * vlogic
          let wrong = wrong + 1
        end
      end
    end
  end

  alter @vlevel[pwl] = [ 0 $level 1n $level ]
  let other = $level + 20m
  alter vother dc = $&other
  alter rforce_in = 1m
  alter rforce_hold = 1m
  alter rforce_inn = 1m
  alter rforce_hold2 = 1m
  alter @vstrobe[pwl] = [ 0 0 4n 0 4.1n $&vlogic ]
  save i(vforce_in) i(vforce_hold)
  let raised = $level + 10m
  alter @vprobe[pwl] = [ 0 $level 2.5n $level 2.6n $&raised 16n $&raised 16.1n $level ]
  tran 50p 18n
  let q_reset = 0
  let q_eval = 0
  let q_hold = 0
  meas tran q_reset integ i(vforce_in) from=2.4n to=4.0n
  meas tran q_eval integ i(vforce_in) from=15.9n to=17.9n
  meas tran q_hold integ i(vforce_hold) from=2.4n to=4.0n
  set charges = ( $&q_reset $&q_eval $&q_hold )
  setplot const
  let c_reset = abs($charges[1]) / 10m
  let c_eval = abs($charges[2]) / 10m
  let c_this = abs($charges[3]) / 10m
  if c_reset > 1f and c_eval > 1f and c_this > 1p
    let measured = measured + 1
  end
  echo "at $level V: input $&c_reset F in reset, $&c_eval F after a decision, hold $&c_this F"
  let c_in = max(c_in, max(c_reset, c_eval))
  if c_hold = 0 or c_this < c_hold
    let c_hold = c_this
  end
end
echo "range_failures = $&wrong"

if measured = 3
  let c_in_ff = c_in * 1e15
  let c_hold_pf = c_hold * 1e12
  let ratio = c_hold / c_in
  echo "c_in_ff = $&c_in_ff"
  echo "c_hold_pf = $&c_hold_pf"
  echo "hold_ratio = $&ratio"
else
  echo "error: only $&measured of 3 capacitance runs gave a charge"
end
.endc

.end
