#!/usr/bin/env python3
"""First comparison after power-up: tune_fsm drives the comparator from a supply ramp from zero."""
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from comparator import BenchError, environment, held_levels  # noqa: E402
from dubla.spiceio import DataError, read_wrdata  # noqa: E402

CLOCK_HZ = 82.944e6
RAMP = 0.2e-6
BIAS_OK_AFTER = 50e-9
SOURCE_OHM = 300
NEIGHBOUR_ABOVE = 0.015
LEAST_HELD_MV = 10.0

# drives of the comparator from tune_fsm, as first_step.sv prints them, and their edge time
NAMES = ("trk1", "trk2", "swap", "strobe", "b0")
EDGE = 100e-12


def drives(env):
    """tune_fsm's drives of the comparator from power-up, from its run in Icarus."""
    binary = ROOT / "build/rtl/first_step.vvp"
    if not binary.is_file():
        raise BenchError(f"{binary} is missing: run make rtl")
    result = subprocess.run(["vvp", "-n", str(binary), f"+reset_ns={RAMP * 1e9:g}",
                             f"+bias_ok_ns={(RAMP + BIAS_OK_AFTER) * 1e9:g}"],
                            cwd=env["folder"], capture_output=True, text=True)
    (env["folder"] / "first_step.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout:
        raise BenchError("the search logic did not reach its first strobe in Icarus; see first_step.log")
    return waves_from(result.stdout)


def waves_from(text):
    """Each drive as (time, bit) changes from the lines "time trk1 trk2 swap strobe code0"."""
    changes = [line.split() for line in text.splitlines() if re.match(r"^\d", line)]
    if not changes:
        raise BenchError("the search logic printed no drives")
    waves = {name: [(0.0, 0)] for name in NAMES}
    for fields in changes:
        if len(fields) != 1 + len(NAMES) or any(bit not in "01" for bit in fields[1:]):
            raise BenchError(f"unreadable line from the search logic: {' '.join(fields)}")
        moment = float(fields[0]) * 1e-9
        for name, bit in zip(NAMES, fields[1:]):
            if int(bit) != waves[name][-1][1]:
                waves[name].append((moment, int(bit)))
    if not any(bit for _, bit in waves["strobe"]):
        raise BenchError("the search logic never raised strobe")
    return waves


def pwl(wave, vdd):
    points = [f"0 {wave[0][1] * vdd:g}"]
    for moment, bit in wave[1:]:
        before = (1 - bit) * vdd
        points.append(f"{moment * 1e9:.4f}n {before:g} {(moment + EDGE) * 1e9:.4f}n {bit * vdd:g}")
    return " ".join(points)


def deck(env, level, waves, stop):
    vdd = env["vdd"]
    sources = "\n".join(f"v{name} {name} 0 pwl({pwl(waves[name], vdd)})" for name in NAMES)
    return f"""* DUBLA comparator, first comparison after power-up at {level} V
.include {env['header']}
.include {env['netlist']}

* supply ramp from zero with no initial condition, and the drives of tune_fsm from its reset
* at the end of the ramp through its settle and first step (bias_ok {BIAS_OK_AFTER * 1e9:.0f} ns later)
vsup vdd 0 pwl(0 0 {RAMP} {vdd})
vgnd vss 0 0
{sources}

* detector stand-in behind its follower's 300 ohm: the neighbour (code 9, bit 0 set) lies
* {NEIGHBOUR_ABOVE * 1e3:.0f} mV above the held code 8
blevel level 0 v = {level} + {NEIGHBOUR_ABOVE} * (v(b0) > {vdd / 2} ? 1 : 0)
rsource level vin {SOURCE_OHM}

xdut vin trk1 trk2 swap strobe cmp vdd vss comparator

* 1 Tohm from every node to ground (1 pA at 1 V, 0.1 s with 100 fF) makes the nodes that float
* during the ramp cheap to solve: without it the run takes about twenty times the CPU
.options klu method=gear rshunt=1e12

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(strobe) v(swap) v(cmp) v(xdut.hold1) v(xdut.hold2) v(xdut.inp) v(xdut.inn)
tran 100p {stop * 1e9:.4f}n
wrdata first.dat v(strobe) v(swap) v(cmp) v(xdut.hold1) v(xdut.hold2) v(xdut.inp) v(xdut.inn)
echo "first written"
.endc
.end
"""


def first_decision(env, data, strobe_at):
    """The first strobe's decision, read 0.1 ns before the clock edge that samples it."""
    missing = [name for name in ("time", "v(strobe)", "v(swap)", "v(cmp)", "v(xdut.hold1)", "v(xdut.hold2)",
                                 "v(xdut.inp)", "v(xdut.inn)") if name not in data]
    if missing:
        raise BenchError(f"the transient file lacks {' '.join(missing)}")
    vdd = env["vdd"]
    time = data["time"]
    sample_at = strobe_at + 1 / CLOCK_HZ - 0.1e-9
    if time[-1] < sample_at:
        raise BenchError("the run ended before the clock edge that samples the first decision")

    def at(name, moment):
        return float(np.interp(moment, time, data[name]))

    if at("v(swap)", strobe_at) > 0.1 * vdd or at("v(strobe)", strobe_at + 1e-9) < 0.9 * vdd:
        raise BenchError("the first strobe did not come with swap low")
    held = at("v(xdut.hold2)", strobe_at) - at("v(xdut.hold1)", strobe_at)
    if held * 1e3 < LEAST_HELD_MV:
        raise BenchError(f"hold 2 was only {held * 1e3:.2f} mV above hold 1 at the first strobe")
    # hold 2 is the higher one, so with swap low cmp must be a full 0
    return {
        "wrong": int(at("v(cmp)", sample_at) > 0.1 * vdd),
        "held_mv": held * 1e3,
        "inputs_mv": (at("v(xdut.inn)", strobe_at) - at("v(xdut.inp)", strobe_at)) * 1e3,
    }


def run(env, waves, tag, level):
    folder = env["folder"] / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")
    strobe_at = next(moment for moment, bit in waves["strobe"] if bit)
    path = folder / "first_run.sp"
    path.write_text(deck(env, level, waves, strobe_at + 1 / CLOCK_HZ + 0.2e-9))
    log = folder / "first_run.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "first written" not in text:
        raise BenchError(f"ngspice failed on {path}; see {log}")
    return first_decision(env, read_wrdata(folder / "first.dat"), strobe_at)


def main():
    env = environment()
    env["folder"].mkdir(parents=True, exist_ok=True)
    waves = drives(env)
    low, high = held_levels(env["corner"])
    results = {tag: run(env, waves, tag, level) for tag, level in (("low", low), ("high", high))}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for tag, level in (("low", low), ("high", high)):
        result = results[tag]
        print(f"{tag}: held {level} V, hold 2 {result['held_mv']:.2f} mV above hold 1 and inn "
              f"{result['inputs_mv']:.2f} mV above inp at the first strobe")
        print(f"{tag}_held_mv = {result['held_mv']:.6g}")
        print(f"{tag}_inputs_mv = {result['inputs_mv']:.6g}")
    print(f"first_wrong = {sum(result['wrong'] for result in results.values())}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, DataError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
