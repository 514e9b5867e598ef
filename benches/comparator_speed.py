#!/usr/bin/env python3
"""Comparator decision time: 1 mV of held overdrive either way of the flip point, over the corner's held levels."""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from comparator import held_levels  # noqa: E402

LEVEL_STEP = 0.025
OVERDRIVE = 0.001
STROBE_NS = 5.05
HOLD_READ_NS = 5.7
BISECTION_READ_NS = 13.1
TEST_END_NS = 17.1

# The first level searches as wide as the comparator bench. Each later one starts from its
# neighbour's flip point, which moves by well under a mV from one level to the next.
FIRST_SPAN = 0.032
FIRST_ROUNDS = 8
NEXT_SPAN = 0.002
NEXT_ROUNDS = 4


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


def levels(corner):
    low, high = held_levels(corner)
    count = math.ceil(round((high - low) / LEVEL_STEP, 6))
    return [round(low + (high - low) * index / count, 5) for index in range(count + 1)]


def latch_node(netlist):
    """The SR latch's q: inside the StrongARM instance in the schematic, a labelled net of the flat layout."""
    text = netlist.read_text(errors="replace")
    if re.search(r"^\s*\.subckt\s+strongarm\b", text, re.IGNORECASE | re.MULTILINE):
        return "xdut.xsa.q"
    if re.search(r"\bxsa_q\b", text):
        return "xdut.xsa_q"
    raise BenchError(f"{netlist} has neither the StrongARM subcircuit nor the net xsa_q")


def trial(level, step_expression, preset, end_ns):
    """One comparison: hold 1 at level, hold 2 at level plus the step, the SR latch forced to preset first."""
    return f"""  let top = {level} + {step_expression}
  alter @vlevel[pwl] = [ 0 {level} 1.4n {level} 1.5n $&top ]
  alter vforce dc = {preset}
  tran 50p {end_ns:.4g}n"""


def bisection(level, span, rounds):
    """Bisection of the source step, with the held difference of the first two trials for the slope."""
    return f"""let low = centre - {span}
let high = centre + {span}
let round = 0
while round < {rounds}
  let middle = (low + high) / 2
{trial(level, "middle", 0, BISECTION_READ_NS + 0.1)}
  let decision = -1
  let held = -1
  let spread = v(xdut.hold2) - v(xdut.hold1)
  meas tran decision find v(cmp) at={BISECTION_READ_NS}n
  meas tran held find spread at={HOLD_READ_NS}n
  set readings = ( $&decision $&held )
  setplot const
  let decision = $readings[1]
  let held = $readings[2]
  if round < 0.5
    let step0 = middle
    let held0 = held
  else
    if round < 1.5
      let slope = (held - held0) / (middle - step0)
    end
  end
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
let edge = 0
if abs(flip - centre) > {span * (1 - 1.5 / 2 ** rounds):.6g}
  let edge = 1
end"""


def level_block(index, level, first, vdd):
    """Flip point at one level, then one comparison each way of it with cmp preset to the wrong level."""
    start = "" if first else f"""
alterparam vcm = {level}
reset
save v(cmp) v(xdut.hold1) v(xdut.hold2)
"""
    narrow = "" if first else f"""
{bisection(level, NEXT_SPAN, NEXT_ROUNDS)}
if edge > 0.5
  let centre = 0
{bisection(level, FIRST_SPAN, FIRST_ROUNDS)}
end"""
    wide = f"""let centre = 0
{bisection(level, FIRST_SPAN, FIRST_ROUNDS)}""" if first else ""
    tests = []
    for side, sign, expected in (("low", "-", 1), ("high", "+", 0)):
        # cmp starts at the opposite level, so it must move within the measured time
        preset = "0" if expected else "$&vlogic"
        tests.append(f"""
let apart = flip {sign} {OVERDRIVE} / slope
{trial(level, "apart", preset, TEST_END_NS + 0.1)}
let reached = -1
let before = -1
let after = -1
let held = -1
let spread = v(xdut.hold2) - v(xdut.hold1)
meas tran reached when v(cmp)={(0.9 if expected else 0.1) * vdd:.4g} {"rise" if expected else "fall"}=1 from={STROBE_NS}n
meas tran before find v(cmp) at={STROBE_NS - 0.05:.4g}n
meas tran after find v(cmp) at={TEST_END_NS}n
meas tran held find spread at={HOLD_READ_NS}n
set readings = ( $&reached $&before $&after $&held )
setplot const
echo "l{index}_{side} = $readings[1] $readings[2] $readings[3] $readings[4]"
""")
    return f"""
* level {index}: {level} V{start}
let invalid = 0
{wide}{narrow}
echo "l{index}_level = {level}"
echo "l{index}_flip = $&flip"
echo "l{index}_edge = $&edge"
echo "l{index}_invalid = $&invalid"
echo "l{index}_fit = $&step0 $&held0 $&slope"
let centre = flip
{"".join(tests)}"""


def deck(env, plan):
    vdd = env["vdd"]
    node = latch_node(env["netlist"])
    control = "".join(level_block(index, level, index == 0, vdd) for index, level in enumerate(plan))
    return f"""* DUBLA comparator decision time
.include {env['header']}
.include {env['netlist']}

.param vcm={plan[0]}

vsup vdd 0 {vdd}
vgnd vss 0 0

* detector stand-in as in the comparator bench, a follower of 300 ohm
vlevel level 0 pwl(0 {{vcm}} 1.4n {{vcm}} 1.5n {{vcm}})
rsource level vin 300

* hold 1 opens at 1 ns, hold 2 on the strobe edge
vtrk1 trk1 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vtrk2 trk2 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vstrobe strobe 0 pwl(0 0 5n 0 5.1n {vdd})
vswap swap 0 0

* The SR latch is forced to the level opposite the expected decision until 0.4 ns, so that cmp must
* move within the measured time. The forcing current is exactly zero afterwards.
vforce force 0 0
vwindow window 0 pwl(0 1 0.3n 1 0.4n 0)
bpreset 0 {node} i = (v(force) - v({node})) * 0.1 * v(window)

xdut vin trk1 trk2 swap strobe cmp vdd vss comparator
.option noinit method=gear
.ic v(xdut.hold1)={{vcm}} v(xdut.hold2)={{vcm}} v(xdut.t1_bot)={{vcm}} v(xdut.t2_bot)={{vcm}}
.ic v(xdut.t1_x)={{vcm}} v(xdut.t2_x)={{vcm}} v(xdut.xa_bot)={{vcm}} v(xdut.xa_x)={{vcm}}
.ic v(xdut.t1_top)={{vcm+0.85*{vdd}}} v(xdut.t2_top)={{vcm+0.85*{vdd}}}
.ic v(xdut.t1_g)={{vcm+0.85*{vdd}}} v(xdut.t2_g)={{vcm+0.85*{vdd}}}
.ic v(xdut.xa_top)={{vcm+0.85*{vdd}}} v(xdut.xa_g)={{vcm+0.85*{vdd}}}

.control
set num_threads=1
let vlogic = {vdd}
let slope = 1
save v(cmp) v(xdut.hold1) v(xdut.hold2)
{control}
echo "bench finished"
.endc

.end
"""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text):
    values = {}
    for match in re.finditer(rf"^(\w+) = ((?:{NUMBER}\s*)+)$", text, re.MULTILINE):
        values[match.group(1)] = [float(word) for word in match.group(2).split()]
    return values


def need(values, name, count=1):
    if name not in values or len(values[name]) != count:
        raise BenchError(f"the deck printed no {name}")
    return values[name] if count > 1 else values[name][0]


def figures(values, plan, vlogic):
    """Slowest decision and the readings behind it; raises on a failed bisection or measure."""
    slowest, where = 0.0, None
    overdrives = []
    for index, level in enumerate(plan):
        if need(values, f"l{index}_invalid") > 0:
            raise BenchError(f"cmp was not a full level in a bisection at {level} V")
        if need(values, f"l{index}_edge") > 0:
            raise BenchError(f"the flip point at {level} V lies outside the bisection range")
        step0, held0, slope = need(values, f"l{index}_fit", 3)
        if not 0.2 < slope < 1.2:
            raise BenchError(f"the held step at {level} V is {slope:.3g} of the source step")
        held_flip = held0 + slope * (need(values, f"l{index}_flip") - step0)
        for side, expected in (("low", 1), ("high", 0)):
            reached, before, after, held = need(values, f"l{index}_{side}", 4)
            wrong_start = before < 0.1 * vlogic if expected else before > 0.9 * vlogic
            right_end = after > 0.9 * vlogic if expected else after < 0.1 * vlogic
            if not wrong_start:
                raise BenchError(f"cmp was not preset before the strobe at {level} V ({before:.3g} V)")
            if not right_end or reached < 0:
                raise BenchError(f"cmp did not reach a full, correct level at {level} V, {side} side, "
                                 f"within {TEST_END_NS - STROBE_NS:.3g} ns (it ends at {after:.3g} V)")
            overdrives.append(abs(held - held_flip))
            time_ns = reached * 1e9 - STROBE_NS
            if time_ns > slowest:
                slowest, where = time_ns, level
    return {"decision_ns": slowest, "slowest_level_v": where,
            "overdrive_least_mv": 1000 * min(overdrives), "overdrive_most_mv": 1000 * max(overdrives)}


def main():
    env = environment()
    plan = levels(env["corner"])
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")
    path = folder / "comparator_speed.sp"
    path.write_text(deck(env, plan))
    log = folder / "comparator_speed.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "bench finished" not in text:
        raise BenchError(f"ngspice failed on {path}; see {log}")
    result = figures(parse(text), plan, env["vdd"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    print(f"held levels at {env['corner']}: {plan[0]} V to {plan[-1]} V in {len(plan) - 1} steps")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
