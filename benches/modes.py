#!/usr/bin/env python3
"""Modes bench: start from an overridden code, sleep, wake and re-track, then re-track from code 15."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import calibration as cal  # noqa: E402
import fsm_leakage  # noqa: E402
from dubla.spiceio import DataError, read_wrdata  # noqa: E402

# host sequence, in us after the end of the supply ramp
OVERRIDE_OFF_US = 0.1
SLEEP_US = 0.9
SLEEP_LENGTH_US = 0.3
SLEEP_AVERAGE_US = 0.1
WAKE_WINDOW_US = 2.0
PULSE_US = 0.05
RECAL_DELAY_US = 0.07
RETRACK_LIMIT_US = 2.4
EDGE = 100e-12

# supply pins whose current makes up each block's sleep term
BLOCK_PINS = {
    "bias": [("xbias", "vdd")],
    "core": [("xcore", "vdd"), ("xldp", "b"), ("xldn", "b")],
    "detector": [("xdet", "vdd")],
    "comparator": [("xcmp", "vdd")],
    "bank": [("xbank", "vdd")],
}


def subcircuits(text):
    """Each .subckt of a netlist as (ports, defaults, body lines), continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nodes = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = words[1]
            found[current] = (nodes, defaults, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][2].append(line)
    return found


def flatten(definitions, name, nodes, prefix=""):
    """The body of one instance of a subcircuit at the deck's top level.

    Ports take the instance's nets, internal nets get the prefix, and an instance of another
    subcircuit of the same file is opened in turn, so that .probe reaches every block's pins.
    """
    ports, defaults, body = definitions[name]
    nets = dict(zip(ports, nodes))
    lines = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise cal.BenchError(f"{name} holds {words[0]}, which the flattening does not handle")
        parameters = [word for word in words[1:] if "=" in word]
        cell = [word for word in words[1:] if "=" not in word][-1]
        inner = [nets.get(net, prefix + net) for net in words[1:words.index(cell)]]
        if cell in definitions:
            lines += flatten(definitions, cell, inner, prefix=prefix + words[0] + "_")
        else:
            lines.append(" ".join([words[0]] + inner + [cell] + parameters))
    return lines


def host_sources(env):
    """Supply, clock, reset and the host's pins as a sequence fixed in time."""
    vdd = env["vdd"]
    ramp = env["ramp_us"] * 1e-6
    period = 1 / cal.CLOCK_HZ
    at = {
        "override_off": ramp + OVERRIDE_OFF_US * 1e-6,
        "sleep": ramp + SLEEP_US * 1e-6,
        "wake": ramp + (SLEEP_US + SLEEP_LENGTH_US) * 1e-6,
    }
    at["override15"] = at["wake"] + WAKE_WINDOW_US * 1e-6
    at["recal"] = at["override15"] + RECAL_DELAY_US * 1e-6
    at["end"] = at["recal"] + RETRACK_LIMIT_US * 1e-6

    def pulse(start, stop):
        return f"pwl(0 0 {start} 0 {start + EDGE} {vdd} {stop} {vdd} {stop + EDGE} 0)"

    override = (f"pwl(0 0 {ramp} {vdd} {at['override_off']} {vdd} {at['override_off'] + EDGE} 0 "
                f"{at['override15']} 0 {at['override15'] + EDGE} {vdd} "
                f"{at['override15'] + PULSE_US * 1e-6} {vdd} {at['override15'] + PULSE_US * 1e-6 + EDGE} 0)")
    code15 = f"pwl(0 0 {at['override15'] - 10e-9} 0 {at['override15'] - 10e-9 + EDGE} {vdd})"
    text = f"""* supply ramp from zero; en follows the supply, the host releases rst_n once vdd is final
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vgnd vss 0 0
vrst rst_n 0 pwl(0 0 {ramp} 0 {ramp + EDGE} {vdd})
vclk clk 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100e-12} {period})
ven en 0 pwl(0 0 {ramp} {vdd} {at['sleep']} {vdd} {at['sleep'] + EDGE} 0 {at['wake']} 0 {at['wake'] + EDGE} {vdd})

* host: code 0 overridden through reset, then code 15 for a moment, then a recal
vovr override 0 {override}
vci0 ci0 0 {code15}
vci1 ci1 0 {code15}
vci2 ci2 0 {code15}
vci3 ci3 0 {code15}
vrecal recal 0 {pulse(at['recal'], at['recal'] + PULSE_US * 1e-6)}
"""
    return text, at


def transient_deck(env):
    definitions = subcircuits((ROOT / "spice/dubla.spice").read_text())
    ports = definitions["dubla"][0]
    body = flatten(definitions, "dubla", ports)
    amplitude = cal.tone_amplitude("diff") / 2
    sources, at = host_sources(env)

    # the tone stops while the IP sleeps, so that the sleep current is the supply's alone
    gate = (f"pwl(0 1 {at['sleep']} 1 {at['sleep'] + 1e-9} 0 {at['wake']} 0 {at['wake'] + 1e-9} 1)")
    probes = []
    for pins in BLOCK_PINS.values():
        for instance, pin in pins:
            probes.append(f".probe i({instance},{pin_number(body, definitions, instance, pin)})")
    saves = (["v(done)", "v(en)", "v(recal)", "v(override)", "v(bias_ok)", "v(det_en)", "v(core_en)", "i(vsup)",
              "l.xlsp.l1#branch", "l.xlsn.l1#branch"]
             + [f"v(code{bit})" for bit in range(4)]
             + [probe_vector(instance, pin) for pins in BLOCK_PINS.values() for instance, pin in pins])
    stop_check = at["recal"] + 0.2e-6
    deck = f"""* DUBLA modes transient
{cal.includes(env)}
.param lscale={env['lscale']}

{sources}
* tone from the 100 ohm source through the board's Lg
vtonep tonep 0 sin(0 {amplitude} {cal.F_TONE} 0 0 0)
vtonen tonen 0 sin(0 {amplitude} {cal.F_TONE} 0 0 180)
vgate gate 0 {gate}
brfp srcp 0 v=v(tonep)*v(gate)
brfn srcn 0 v=v(tonen)*v(gate)
rsp srcp lgp 50
rsn srcn lgn 50
xlgp lgp rfp board_lg
xlgn lgn rfn board_lg
xmixer outp outn mixer_load

* the IP, its two levels opened so that each block's supply pin can be probed
{chr(10).join(body)}
{chr(10).join(probes)}
.options klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save {' '.join(saves)}

* run past the second recal, then stop once its re-track is done
stop when time > {stop_check}
tran 10p {at['end']} 0 {cal.MAX_STEP} uic
delete all
stop when v(done) > {0.75 * env['vdd']}
resume
let stopped = time[length(time) - 1]
if stopped < {at['end'] - 1e-9}
  let resume_to = stopped + 30e-9
  delete all
  stop when time > $&resume_to
  resume
end
wrdata transient.dat {' '.join(saves)}
echo "transient written"
.endc
.end
"""
    return deck, at


def pin_number(body, definitions, instance, pin):
    line = next((line for line in body if line.split()[0] == instance), None)
    if line is None:
        raise cal.BenchError(f"the IP has no instance {instance}")
    words = line.split()
    cell = [word for word in words[1:] if "=" not in word][-1]
    cells = subcircuits((ROOT / "spice/coils.spice").read_text())
    if cell in definitions:
        ports = definitions[cell][0]
    elif cell in cells:
        ports = cells[cell][0]
    else:
        ports = cell_ports(cell)
    if pin not in ports:
        raise cal.BenchError(f"{cell} has no pin {pin}")
    return ports.index(pin) + 1


def cell_ports(cell):
    """Ports of a leaf cell from its netlist in the build."""
    path = ROOT / f"build/xschem/{cell}.spice"
    if not path.is_file():
        raise cal.BenchError(f"{path} is missing: run make netlist")
    found = subcircuits(path.read_text())
    if cell not in found:
        raise cal.BenchError(f"{path} has no .subckt {cell}")
    return found[cell][0]


def probe_vector(instance, pin):
    return f"{instance}:{pin}#branch"


def window_mean(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise cal.BenchError(f"too few points between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def code_at(data, vdd, moment):
    time = data["time"]
    window = (time > moment) & (time < moment + 10e-9)
    bits = [float(np.mean(data[f"v(code{bit})"][window])) for bit in range(4)]
    if any(0.1 * vdd < level < 0.9 * vdd for level in bits):
        raise cal.BenchError(f"code bits are not at a logic level at {moment * 1e6:.3f} us: {bits}")
    return sum(1 << bit for bit, level in enumerate(bits) if level > vdd / 2)


def evaluate(env, data, at):
    missing = [name for name in ["time", "v(done)", "i(vsup)", "l.xlsp.l1#branch"] if name not in data]
    if missing:
        raise cal.BenchError(f"the transient file lacks {' '.join(missing)}")
    vdd = env["vdd"]
    time = data["time"]
    figures = {}

    # core current, smoothed over the tone, and its value in receive before the sleep
    core = np.abs(data["l.xlsp.l1#branch"] + data["l.xlsn.l1#branch"])
    grid, core_mean = cal.smoothed(time, core, 20 / cal.F_TONE)
    before = (grid > at["sleep"] - 0.1e-6) & (grid < at["sleep"] - 5e-9)
    receive = float(np.mean(core_mean[before]))
    if receive <= 0 or np.any(np.abs(core_mean[before] - receive) > cal.SETTLE_BAND * receive):
        raise cal.BenchError("the core current had not settled before the sleep")
    figures["core_ma"] = receive * 1e3
    if code_at(data, vdd, at["override_off"] - 20e-9) != 0:
        raise cal.BenchError("the bank did not take the overridden code 0")

    # sleep: every block's supply current over the end of the sleep, and the logic's leakage
    start = at["wake"] - SLEEP_AVERAGE_US * 1e-6
    figures["sleep_analog_ua"] = -window_mean(time, data["i(vsup)"], start, at["wake"] - 1e-9) * 1e6
    blocks = 0.0
    for block, pins in BLOCK_PINS.items():
        current = sum(window_mean(time, data[probe_vector(instance, pin)], start, at["wake"] - 1e-9)
                      for instance, pin in pins) * 1e6
        figures[f"sleep_{block}_ua"] = current
        blocks += current
    if abs(blocks - figures["sleep_analog_ua"]) > 0.01 + 0.05 * abs(figures["sleep_analog_ua"]):
        raise cal.BenchError(f"the blocks' sleep currents sum to {blocks:.4f} uA, the supply's is "
                             f"{figures['sleep_analog_ua']:.4f} uA")
    sleeping = (time > at["sleep"] + 20e-9) & (time < at["wake"])
    for name in ["v(det_en)", "v(core_en)"] + [f"v(code{bit})" for bit in range(4)]:
        if np.max(data[name][sleeping]) > 0.1 * vdd:
            raise cal.BenchError(f"{name} is not low in sleep")
    leakage = fsm_leakage.measure(env["folder"] / "leakage", env)
    figures["sleep_logic_ua"] = leakage["logic_leak_ua"]
    figures["sleep_logic_liberty_ua"] = leakage["logic_leak_liberty_ua"]
    figures["sleep_ua"] = figures["sleep_analog_ua"] + figures["sleep_logic_ua"]

    # A bias_ok pulse as the header closes would let tune_fsm start on a bias that is not running,
    # so bias_ok must rise once after the wake and stay high.
    waking = time > at["wake"]
    ok_high = data["v(bias_ok)"][waking] > vdd / 2
    if not np.any(ok_high):
        raise cal.BenchError("bias_ok did not rise after the wake")
    if np.count_nonzero(np.diff(ok_high.astype(int)) != 0) > 1:
        raise cal.BenchError("bias_ok pulsed after the wake before it stayed high")

    # wake: en rising to the core current within 5% of its receive value, for good
    after = grid > at["wake"]
    outside = np.nonzero(np.abs(core_mean[after] - receive) > cal.SETTLE_BAND * receive)[0]
    if outside.size == 0 or outside[-1] == np.count_nonzero(after) - 1:
        raise cal.BenchError("the core current did not settle after the wake")
    settled = float(grid[after][outside[-1] + 1])
    figures["wake_bias_us"] = (settled - at["wake"]) * 1e6

    # re-track from the held code 0 after the wake, and from code 15 after the recal
    done_wake = cal.first_rise(time, data["v(done)"], vdd / 2, after=at["wake"])
    if done_wake is None or done_wake > at["override15"]:
        raise cal.BenchError("the re-track after the wake did not end before the host's override")
    if code_at(data, vdd, at["recal"] - 10e-9) != 15:
        raise cal.BenchError("the bank did not take the overridden code 15")
    searching = (time > at["recal"] + 0.1e-6) & (time < at["recal"] + 0.15e-6)
    if np.max(data["v(done)"][searching]) > vdd / 2:
        raise cal.BenchError("done stayed high after the recal: no re-track ran")
    done_recal = cal.first_rise(time, data["v(done)"], vdd / 2, after=at["recal"] + 0.1e-6)
    if done_recal is None:
        raise cal.BenchError("the re-track from code 15 did not end")
    figures["code_from0"] = code_at(data, vdd, done_wake + 10e-9)
    figures["code_from15"] = code_at(data, vdd, done_recal + 10e-9)
    figures["retrack_from0_us"] = (done_wake - settled) * 1e6
    figures["retrack_from15_us"] = (done_recal - at["recal"]) * 1e6
    figures["retrack_us"] = max(figures["retrack_from0_us"], figures["retrack_from15_us"])
    return figures


def main():
    env = cal.environment()
    if env["variant"] != "diff":
        raise cal.BenchError("the modes bench runs the differential IP only")
    folder = env["folder"]
    vvp = ROOT / "build/rtl/tune_fsm.vvp"
    if not vvp.is_file():
        raise cal.BenchError(f"{vvp} is missing: run make rtl")
    link = folder / "tune_fsm.vvp"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(vvp)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")

    deck, at = transient_deck(env)
    steps = cal.run_ngspice(folder, "transient_run", deck)
    figures = evaluate(env, read_wrdata(folder / "transient.dat"), at)
    figures["cosim_backsteps"] = len(steps)

    cal.run_ngspice(folder, "ac_run", cal.ac_deck(env))
    gains = cal.evaluate_ac(folder)
    best = max(gains.values())
    figures["best_code"] = max(gains, key=gains.get)
    figures["retrack_loss_from0_db"] = best - gains[figures["code_from0"]]
    figures["retrack_loss_from15_db"] = best - gains[figures["code_from15"]]
    figures["retrack_loss_db"] = max(figures["retrack_loss_from0_db"], figures["retrack_loss_from15_db"])
    cal.report(gains, figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cal.BenchError, DataError, fsm_leakage.LeakageError) as error:
        print(f"modes error: {error}", file=sys.stderr)
        sys.exit(1)
