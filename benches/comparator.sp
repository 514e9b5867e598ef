DUBLA comparator: input offset by bisection, hold ratio and swap charge sharing

.param vcm=0.5 dv=0 step=0.05

vsup vdd 0 {vdd}
vgnd vss 0 0

* detector stand-in: both holds start at vcm, then hold 2 tracks vcm+dv for three cycles
vlevel level 0 pwl(0 {vcm} 3n {vcm} 3.1n {vcm+dv})
rsource level vin 1k

vtrk1 trk1 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vtrk2 trk2 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 5.94n 0 6.04n {vdd} 42n {vdd} 42.1n 0)
vstrobe strobe 0 pwl(0 0 42n 0 42.1n {vdd} 54.06n {vdd} 54.16n 0 66.12n 0 66.22n {vdd} 78.18n {vdd} 78.28n 0)
vswap swap 0 pwl(0 0 54.06n 0 54.16n {vdd})

xdut vin trk1 trk2 swap strobe cmp vdd vss comparator

* AC probes, idle in the transient; alter turns them on for the capacitance runs
iprobe_sa vss xdut.inp dc 0 ac 0
iprobe_sn xdut.inn vss dc 0 ac 0
iprobe_hold vss xdut.hold1 dc 0 ac 0
cshort_hold xdut.hold1 vss 1e-18
cshort_hold2 xdut.hold2 vss 1e-18
cshort_sa xdut.inp vss 1e-18
cshort_vin vin vss 1e-18

.csparam vlogic={vdd}
.csparam swing={step}

.control
set num_threads=1
save v(cmp) v(xdut.hold1) v(xdut.hold2) v(xdut.inp)
let strobe_rise = 42.1n
let read_time = strobe_rise + 4n
let sample_time = strobe_rise + 11.5n

* bisection of dv, 12 halvings of 40 mV
let low = -20m
let high = 20m
let invalid = 0
let round = 0
while round < 12
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 50p 53.7n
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

* cmp = 1 while hold 1 sits above hold 2 + offset, so the flip point is -offset
let flip = (low + high) / 2
if invalid > 0
  echo "error: cmp was not a full logic level at the sampling edge in $&invalid comparisons"
else
  if abs(flip) > 19.9m
    echo "error: the offset lies outside the bisection range of +-20 mV"
  else
    let offset = -1000 * flip
    echo "offset_mv = $&offset"
  end
end

* decision time with 1 mV of overdrive either way
let late = 0
foreach overdrive -1m 1m
  let level = flip + $overdrive
  alterparam dv = $&level
  reset
  tran 50p 46.2n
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

* swap charge sharing, with hold 2 above hold 1 by step
alterparam dv = $&swing
reset
tran 50p 82n
let before = -1
let after = -1
let first = -1
let second = -1
let spread = v(xdut.hold2) - v(xdut.hold1)
meas tran before find spread at=41.9n
meas tran after find spread at=66.0n
meas tran first find v(cmp) at=46.1n
meas tran second find v(cmp) at=70.3n
set shares = ( $&before $&after $&first $&second )
setplot const
let before = $shares[1]
let after = $shares[2]
let first = $shares[3]
let second = $shares[4]
if before > 0.5 * swing and after > 0 and first < 0.1 * vlogic and second > 0.9 * vlogic
  let share = after / before
  echo "share_factor = $&share"
else
  echo "error: the swap run gave before=$&before after=$&after cmp=$&first then $&second"
end

* StrongARM input capacitance in differential mode with both holds shorted, then hold 1 with the input and vin shorted
alterparam dv = 0
reset
alter cshort_hold = 1u
alter cshort_hold2 = 1u
alter iprobe_sa acmag = 1
alter iprobe_sn acmag = 1
ac lin 1 1meg 1meg
let c_sa = imag(1 / v(xdut.inp)) / (2 * pi * 1meg)
set sa_farads = $&c_sa
setplot const
alter cshort_hold = 1e-18
alter cshort_hold2 = 1e-18
alter iprobe_sn acmag = 0
alter cshort_sa = 1u
alter cshort_vin = 1u
alter iprobe_sa acmag = 0
alter iprobe_hold acmag = 1
ac lin 1 1meg 1meg
let c_hold = imag(1 / v(xdut.hold1)) / (2 * pi * 1meg)
let ratio = c_hold / $sa_farads
let c_sa_ff = $sa_farads * 1e15
let c_hold_pf = c_hold * 1e12
echo "c_sa_ff = $&c_sa_ff"
echo "c_hold_pf = $&c_hold_pf"
echo "hold_ratio = $&ratio"
.endc

.end
