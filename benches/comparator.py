#!/usr/bin/env python3
"""Comparator bench: offset at both ends of the corner's held levels, range, swap sharing and loading."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

# Lowest and highest held detector level at each corner (detector bench, all codes, lscale 0.9 to 1.1)
# The single-ended variant holds lower levels at the slow corners (0.269 V at ss_hot and 0.372 V
# at ss_cold in its calibrations), so their low ends sit about 25 mV below those
HELD_LEVELS = {
    "tt": (0.38, 0.96),
    "ss_hot": (0.24, 0.79),
    "ss_cold": (0.35, 0.80),
    "ff_cold": (0.52, 1.15),
}

# Any other corner, such as a crossing, takes the span of all four
FALLBACK_LEVELS = (0.24, 1.15)

RANGE_HEADROOM = 0.1
RANGE_STEP = 0.015
BISECTION_SPAN = 0.032
BISECTION_ROUNDS = 8


class BenchError(Exception):
    pass


def environment():
    try:
        env = {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    for key in ("header", "netlist"):
        if not env[key].is_file():
            raise BenchError(f"{env[key]} is missing")
    return env


def held_levels(corner):
    return HELD_LEVELS.get(corner, FALLBACK_LEVELS)


def decisions(counter, level, base, step):
    """Two comparisons with hold 2 a step below and above base: count those not full and correct."""
    return f"""let {counter} = 0
foreach apart -{step} {step}
  let top = {base} + $apart
  alter @vlevel[pwl] = [ 0 {level} 1.4n {level} 1.5n $&top ]
  tran 50p 9.2n
  let decision = -1
  meas tran decision find v(cmp) at=9.1n
  set decided = $&decision
  setplot const
  let decision = $decided
  if $apart < 0
    if decision < 0.9 * vlogic
      let {counter} = {counter} + 1
    end
  else
    if decision > 0.1 * vlogic
      let {counter} = {counter} + 1
    end
  end
end"""


def offset_block(tag, level, read_after=5.0):
    """Bisection of the source step at one level, then the held difference at the flip point.

    Each decision is read read_after ns after the strobe edge at 5.1 ns.
    """
    read = 5.1 + read_after
    return f"""
* offset at {level} V
let low = -{BISECTION_SPAN}
let high = {BISECTION_SPAN}
let invalid = 0
let round = 0
while round < {BISECTION_ROUNDS}
  let middle = (low + high) / 2
  let top = {level} + middle
  alter @vlevel[pwl] = [ 0 {level} 1.4n {level} 1.5n $&top ]
  tran 50p {read + 0.1:.4g}n
  let decision = -1
  meas tran decision find v(cmp) at={read:.4g}n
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
let flip = (low + high) / 2
let top = {level} + flip
alter @vlevel[pwl] = [ 0 {level} 1.4n {level} 1.5n $&top ]
alter @vstrobe[pwl] = [ 0 0 5n 0 5.1n $&vlogic 9n $&vlogic 9.1n 0 ]
tran 50p 12.2n
let held = -1
let spread = v(xdut.hold2) - v(xdut.hold1)
meas tran held find spread at=12.1n
set held_flip = $&held
setplot const
alter @vstrobe[pwl] = [ 0 0 5n 0 5.1n $&vlogic ]
let held = $held_flip
echo "{tag}_invalid = $&invalid"
echo "{tag}_flip = $&flip"
echo "{tag}_held = $&held"

* decision time with 1 mV of overdrive either way
{decisions("late", level, f"{level} + flip", "1m")}
echo "{tag}_late = $&late"
"""


def share_block(tag, level, read_after=None):
    """Hold 2 restarts its switch and tracks a 50 mV step, then two comparisons around the swap.

    By default the decisions are read 7.9 and 6.0 ns after their strobe edges, else both read_after ns.
    """
    top = level + 0.05
    first_read, second_read = (59.3, 81.5) if read_after is None else (51.36 + read_after, 75.48 + read_after)
    return f"""
* swap sharing and tracking at {level} V
alter @vlevel[pwl] = [ 0 {level} 2.5n {level} 2.6n {top} ]
alter @vtrk2[pwl] = [ 0 $&vlogic 2n $&vlogic 2.1n 0 3.0n 0 3.1n $&vlogic 39.2n $&vlogic 39.3n 0 ]
alter @vstrobe[pwl] = [ 0 0 51.26n 0 51.36n $&vlogic 63.32n $&vlogic 63.42n 0 75.38n 0 75.48n $&vlogic ]
alter @vswap[pwl] = [ 0 0 63.32n 0 63.42n $&vlogic ]
tran 50p {second_read + 0.1:.4g}n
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
meas tran first find v(cmp) at={first_read:.4g}n
meas tran second find v(cmp) at={second_read:.4g}n
set shares = ( $&settled $&before $&after $&first $&second )
setplot const
echo "{tag}_settled = $shares[1]"
echo "{tag}_before = $shares[2]"
echo "{tag}_after = $shares[3]"
echo "{tag}_first = $shares[4]"
echo "{tag}_second = $shares[5]"
alter @vtrk2[pwl] = [ 0 $&vlogic 5n $&vlogic 5.1n 0 ]
alter @vstrobe[pwl] = [ 0 0 5n 0 5.1n $&vlogic ]
alter @vswap[pwl] = [ 0 0 1n 0 ]
"""


def range_block(tag, level):
    """Hold 2 a fixed step below and above hold 1: a full, correct level 4 ns after strobe."""
    return f"""
* decisions at {level} V
{decisions("wrong", level, level, RANGE_STEP)}
echo "{tag}_wrong = $&wrong"
"""


def capacitance_block(tag, level):
    """Charge that ideal sources deliver for a 10 mV step, in reset and 11 ns after strobe."""
    return f"""
* input and hold capacitance at {level} V
alter @vlevel[pwl] = [ 0 {level} 1n {level} ]
alter vother dc = {level + 0.02}
alter rforce_in = 1
alter rforce_hold = 1
alter rforce_inn = 1
alter rforce_hold2 = 1
alter @vstrobe[pwl] = [ 0 0 4n 0 4.1n $&vlogic ]
save i(vforce_in) i(vforce_hold)
alter @vprobe[pwl] = [ 0 {level} 2.5n {level} 2.6n {level + 0.01} 15n {level + 0.01} 15.1n {level} ]
tran 50p 17n
let q_reset = 0
let q_eval = 0
let q_hold = 0
meas tran q_reset integ i(vforce_in) from=2.4n to=4.0n
meas tran q_eval integ i(vforce_in) from=14.9n to=16.9n
meas tran q_hold integ i(vforce_hold) from=2.4n to=4.0n
set charges = ( $&q_reset $&q_eval $&q_hold )
setplot const
echo "{tag}_q_reset = $charges[1]"
echo "{tag}_q_eval = $charges[2]"
echo "{tag}_q_hold = $charges[3]"
alter rforce_in = 1e12
alter rforce_hold = 1e12
alter rforce_inn = 1e12
alter rforce_hold2 = 1e12
alter @vstrobe[pwl] = [ 0 0 5n 0 5.1n $&vlogic ]
"""


def level_start(level, first):
    """A new level reloads the deck, so that the initial conditions on the holds and boot nodes follow it."""
    if first:
        return ""
    return f"""
alterparam vcm = {level}
reset
save v(cmp) v(level) v(xdut.hold1) v(xdut.hold2)
"""


def bench_plan(low, high):
    """Levels of the comparator bench, each with the runs made at it."""
    return [("low", low, (offset_block, share_block, capacitance_block)),
            ("high", high, (offset_block, capacitance_block)),
            ("below", round(low - RANGE_HEADROOM, 4), (range_block,)),
            ("above", round(high + RANGE_HEADROOM, 4), (range_block,))]


def deck(env, plan):
    vdd = env["vdd"]
    low = plan[0][1]
    control = []
    for index, (tag, level, blocks) in enumerate(plan):
        control.append(level_start(level, index == 0))
        control.extend(block(tag, level) for block in blocks)
    control = "".join(control)
    return f"""* DUBLA comparator bench
.include {env['header']}
.include {env['netlist']}

.param vcm={low}

vsup vdd 0 {vdd}
vgnd vss 0 0

* detector stand-in, a follower of 300 ohm: both holds track vcm, hold 1 opens, then hold 2 tracks the step
vlevel level 0 pwl(0 {{vcm}} 1.4n {{vcm}} 1.5n {{vcm}})
rsource level vin 300

* The track switches and the straight crossbar start on and boosted, with the holds at vcm.
* Hold 2 opens on the strobe edge, as in the search logic.
vtrk1 trk1 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vtrk2 trk2 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vstrobe strobe 0 pwl(0 0 5n 0 5.1n {vdd})
vswap swap 0 pwl(0 0 1n 0)

xdut vin trk1 trk2 swap strobe cmp vdd vss comparator
* KLU takes about 12% less CPU than the default solver here
.option noinit method=gear klu
.ic v(xdut.hold1)={{vcm}} v(xdut.hold2)={{vcm}} v(xdut.t1_bot)={{vcm}} v(xdut.t2_bot)={{vcm}}
.ic v(xdut.t1_x)={{vcm}} v(xdut.t2_x)={{vcm}} v(xdut.xa_bot)={{vcm}} v(xdut.xa_x)={{vcm}}
.ic v(xdut.t1_top)={{vcm+0.85*{vdd}}} v(xdut.t2_top)={{vcm+0.85*{vdd}}}
.ic v(xdut.t1_g)={{vcm+0.85*{vdd}}} v(xdut.t2_g)={{vcm+0.85*{vdd}}}
.ic v(xdut.xa_top)={{vcm+0.85*{vdd}}} v(xdut.xa_g)={{vcm+0.85*{vdd}}}

* ideal sources on the inputs and holds for the capacitance runs, behind 1 Tohm otherwise and 1 ohm
* during them (about 0.2 ps with the inputs' 230 fF; with 1 mohm KLU stopped on the extracted
* comparator with "timestep too small" at the first strobe edge)
vprobe probe 0 pwl(0 {{vcm}} 1n {{vcm}})
vother other 0 {{vcm+0.02}}
vforce_in probe_in probe 0
vforce_hold probe_hold probe 0
rforce_in probe_in xdut.inp 1e12
rforce_hold probe_hold xdut.hold1 1e12
rforce_inn other xdut.inn 1e12
rforce_hold2 other xdut.hold2 1e12

.control
set num_threads=1
let vlogic = {vdd}
save v(cmp) v(level) v(xdut.hold1) v(xdut.hold2)
{control}
echo "bench finished"
.endc

.end
"""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text):
    values = {}
    for match in re.finditer(rf"^(\w+) = ({NUMBER})\s*$", text, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


def need(values, name):
    if name not in values:
        raise BenchError(f"the deck printed no {name}")
    return values[name]


def offset_of(values, tag, level):
    """Input offset in mV at one level, and the count of late decisions there."""
    if need(values, f"{tag}_invalid") > 0:
        raise BenchError(f"cmp was not a full logic level in {values[tag + '_invalid']:.0f} comparisons at {level} V")
    if abs(need(values, f"{tag}_flip")) > BISECTION_SPAN - 0.5e-3 or need(values, f"{tag}_held") == -1:
        raise BenchError(f"the offset at {level} V lies outside the bisection range, or its readback failed")
    # cmp = 1 means hold 1 above hold 2, so the offset is the hold 1 excess at the flip point
    return -1000 * values[f"{tag}_held"], need(values, f"{tag}_late")


def share_of(values, tag, vlogic):
    """Share factor of the swap, and the track error of hold 2 in mV."""
    settled, before, after = (need(values, f"{tag}_{name}") for name in ("settled", "before", "after"))
    first, second = need(values, f"{tag}_first"), need(values, f"{tag}_second")
    if settled == -1 or before < 0.025 or after <= 0 or first > 0.1 * vlogic or second < 0.9 * vlogic:
        raise BenchError(f"the swap run gave settled={settled} before={before} after={after} cmp={first} then {second}")
    return after / before, 1000 * abs(settled)


def figures(values, low, high, vlogic):
    """Turns the deck's raw readings into the bench's figures; raises on anything missing or void."""
    result = {}
    offsets = {}
    late = 0
    for tag, level in (("low", low), ("high", high)):
        offsets[tag], late_here = offset_of(values, tag, level)
        late += late_here
    result["offset_mv"] = max(offsets.values(), key=abs)
    result["offset_low_mv"] = offsets["low"]
    result["offset_high_mv"] = offsets["high"]
    result["late_decisions"] = late
    result["share_factor"], result["track_error_mv"] = share_of(values, "low", vlogic)

    result["range_failures"] = need(values, "below_wrong") + need(values, "above_wrong")

    inputs, holds = [], []
    for tag in ("low", "high"):
        c_reset = abs(need(values, f"{tag}_q_reset")) / 0.01
        c_eval = abs(need(values, f"{tag}_q_eval")) / 0.01
        c_hold = abs(need(values, f"{tag}_q_hold")) / 0.01
        if c_reset < 1e-15 or c_eval < 1e-15 or c_hold < 1e-12:
            raise BenchError(f"the capacitance run at {tag} gave no charge")
        inputs.append(max(c_reset, c_eval))
        holds.append(c_hold)
    result["c_in_ff"] = max(inputs) * 1e15
    result["c_hold_pf"] = min(holds) * 1e12
    result["hold_ratio"] = min(holds) / max(inputs)
    return result


def main():
    env = environment()
    low, high = held_levels(env["corner"])
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")
    path = folder / "comparator_run.sp"
    path.write_text(deck(env, bench_plan(low, high)))
    log = folder / "comparator_run.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "bench finished" not in text:
        raise BenchError(f"ngspice failed on {path}; see {log}")
    values = parse(text)
    result = figures(values, low, high, env["vdd"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    print(f"held levels at {env['corner']}: {low} V to {high} V, range checked at "
          f"{low - RANGE_HEADROOM:.2f} V and {high + RANGE_HEADROOM:.2f} V")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
