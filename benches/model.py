#!/usr/bin/env python3
"""Model bench: the Verilog-A model fitted to one mismatch sample, checked over the codes, then searched."""
import functools
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import comparator  # noqa: E402
from dubla import model  # noqa: E402
from dubla.spiceio import DataError, read_wrdata  # noqa: E402

LSCALES = (0.9, 1.0, 1.1)
CLOCK_HZ = 82.944e6

# overridden codes that search_levels re-tracks from after its start-up search
RETRACK_STARTS = (0, 15)

# The flow's constraints let cmp arrive 9.8 ns after the clock edge that raises strobe, and
# strobe rises about half a nanosecond after that edge
LOGIC_READ_NS = 9.3

# tone amplitudes for the detector run, in dB against the best code's amplitude at lscale 1
DETECTOR_STEPS_DB = (2.0, 0.0, -2.0, -5.0, -9.0)
DETECTOR_DWELL = 30e-9
DETECTOR_SOURCE_OHM = 250


class BenchError(Exception):
    pass


def environment():
    try:
        return comparator.environment()
    except comparator.BenchError as error:
        raise BenchError(str(error)) from None


def includes(env, *names):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    for name in names:
        path = ROOT / name
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines)


STAGE_CPU = {}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, name, text, marker):
    start = children_cpu()
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if status != 0 or errors or marker not in output:
        raise BenchError(f"ngspice failed on {deck}; see {log}")
    STAGE_CPU[name.removesuffix("_run")] = children_cpu() - start
    return output


# transistors: the RF path at every code, and the output node driven from a current source
def path_deck(env):
    vdd = env["vdd"]
    loop = []
    for code in range(16):
        for bit in range(4):
            loop.append(f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}")
        loop.append(f"ac lin 1 {model.F_TONE} {model.F_TONE}")
        loop.append(f"wrdata path_code{code}.dat {model.PATH_VECTORS}")
        if code in model.FIT_CODES:
            loop += ["alter @vemfp[acmag] = 0", "alter @vemfn[acmag] = 0",
                     "alter @iinjp[acmag] = 1m", "alter @iinjn[acmag] = 1m",
                     f"ac lin 1 {model.F_TONE} {model.F_TONE}",
                     f"wrdata inject_code{code}.dat {model.PATH_VECTORS}",
                     "alter @vemfp[acmag] = 0.5", "alter @vemfn[acmag] = 0.5",
                     "alter @iinjp[acmag] = 0", "alter @iinjn[acmag] = 0"]
    body = "\n".join(loop)
    return f"""* DUBLA model bench: RF path on transistors, lscale 1
{includes(env, "spice/coils.spice", "benches/board.spice")}

vsup vdd 0 {vdd}
vgnd vss 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* 1 V differential EMF behind 100 ohm, the board's Lg, then sensing sources at the core's pins
vemfp emfp 0 dc 0 ac 0.5
vemfn emfn 0 dc 0 ac 0.5 180
rsp emfp lgp 50
rsn emfn lgn 50
xlgp lgp gp board_lg
xlgn lgn gn board_lg
vinp gp rfp 0
vinn gn rfn 0
xcore rfp rfn coutp coutn sp sn ilna vdd vdd vss lna_core
vop coutp outp 0
von coutn outn 0
xlsp sp vss coil_ls
xlsn sn vss coil_ls

* the whole output node: bank, load coils, detector input (off, as in receive) and mixer
xbank outp outn b0 b1 b2 b3 vdd vss cap_bank
xldp outp vdd coil_load lscale=1
xldn outn vdd coil_load lscale=1
xbias ilna idet bias_ok vdd vdd vss bias
xdet outp outn vss idet vdet vdd vss detector
xmixer outp outn mixer_load

* differential test current into the output node, off in the gain runs
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0 180

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{body}
echo "path written"
.endc
.end
"""


# transistors: detector level against tone amplitude, detector on, no comparator
def detector_deck(env, amplitudes):
    vdd = env["vdd"]
    points = []
    for index, amplitude in enumerate(amplitudes):
        start = index * DETECTOR_DWELL
        points.append(f"{start + (0.1e-9 if index else 0):.4g} {amplitude:.6g}")
        points.append(f"{start + DETECTOR_DWELL:.4g} {amplitude:.6g}")
    # average over whole periods of the 3.8 GHz ripple at the end of each dwell
    window = 30 / (2 * model.F_TONE)
    measures = []
    for index in range(len(amplitudes)):
        stop = (index + 1) * DETECTOR_DWELL - 0.2e-9
        measures.append(f"let level{index} = -1")
        measures.append(f"meas tran level{index} avg v(vdet) from={stop - window:.6g} to={stop:.6g}")
        measures.append(f"echo \"level{index} = $&level{index}\"")
    return f"""* DUBLA model bench: detector level against tone amplitude
{includes(env)}

vsup vdd 0 {vdd}
vamp amp 0 pwl({' '.join(points)})
btonep tonep 0 v = {vdd} + v(amp) * sin(2 * pi * {model.F_TONE} * time)
btonen tonen 0 v = {vdd} - v(amp) * sin(2 * pi * {model.F_TONE} * time)
rsrcp tonep outp {DETECTOR_SOURCE_OHM}
rsrcn tonen outn {DETECTOR_SOURCE_OHM}
vdet_en det_en 0 {vdd}
xdet outp outn det_en idet vdet vdd 0 detector
xbias ilna idet bias_ok vdd vdd 0 bias
rlna ilna 0 5k
.nodeset v(xbias.vgn)=0.75 v(xbias.vgp)=0.5 v(xbias.vr)=0.09 v(xbias.kick)=0
.options klu

.control
set num_threads=1
save v(vdet)
tran 10p {len(amplitudes) * DETECTOR_DWELL:.6g}
{chr(10).join(measures)}
echo "detector written"
.endc
.end
"""


def model_deck(parameters):
    instances, cards, saves = [], [], []
    for lscale in LSCALES:
        tag = model.tag(lscale)
        cards.append(model.card(f"lna_{tag}", parameters, lscale))
        instances.append(f"n{tag} emfp emfn out{tag}p out{tag}n code lna_{tag}")
        saves.append(f"let gain{tag} = v(out{tag}p) - v(out{tag}n)")
    vectors = " ".join(f"gain{model.tag(lscale)}" for lscale in LSCALES)
    loop = []
    for code in range(16):
        loop += [f"alter vcode dc = {code}", f"ac lin 1 {model.F_TONE} {model.F_TONE}", *saves,
                 f"wrdata model_code{code}.dat {vectors}"]
    return f"""* DUBLA model bench: the Verilog-A model at every code and lscale
{chr(10).join(cards)}

vemfp emfp 0 dc 0 ac 0.5
vemfn emfn 0 dc 0 ac 0.5 180
vcode code 0 0
{chr(10).join(instances)}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{chr(10).join(loop)}
echo "model written"
.endc
.end
"""


def values(text):
    found = {}
    for match in re.finditer(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", text, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found


def search(folder, tag, levels, offset_mv, share):
    """Start-up search, then the re-tracks: {start: (final code, cycles)}, start None for the start-up."""
    vvp = ROOT / "build/rtl/search_levels.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing: run make rtl")
    path = folder / f"levels_{tag}.txt"
    path.write_text("".join(f"{level:.9f}\n" for level in levels))
    done = subprocess.run(["vvp", "-n", str(vvp), f"+levels={path.name}", f"+offset_mv={offset_mv:.6f}",
                           f"+share={share:.6f}"], cwd=folder, capture_output=True, text=True)
    log = folder / f"search_{tag}.log"
    log.write_text(done.stdout + done.stderr)
    found = values(done.stdout)
    keys = {None: ("final_code", "cycles")}
    keys.update({start: (f"retrack_from_{start}_code", f"retrack_from_{start}_cycles") for start in RETRACK_STARTS})
    if done.returncode != 0 or any(key not in found for pair in keys.values() for key in pair):
        raise BenchError(f"the search at lscale tag {tag} failed; see {log}")
    return {start: (int(found[code]), int(found[cycles])) for start, (code, cycles) in keys.items()}


def main():
    env = environment()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    report = {"corner": env["corner"], "seed": os.environ.get("SIGNOFF_SEED", "")}

    # core and output node on transistors
    run_ngspice(folder, "path_run", path_deck(env), "path written")
    try:
        measured = model.read_path(folder)
    except DataError as error:
        raise BenchError(str(error)) from None
    parameters = model.fit(measured)
    report["parameters"] = parameters
    transistor_gain = measured["gain_db"]

    # detector level around the best code's amplitude
    reference = model.amplitude(max(transistor_gain))
    amplitudes = [reference * 10 ** (step / 20) for step in DETECTOR_STEPS_DB]
    text = run_ngspice(folder, "detector_run", detector_deck(env, amplitudes), "detector written")
    found = values(text)
    levels = [found.get(f"level{index}", -1) for index in range(len(amplitudes))]
    if min(levels) <= 0:
        raise BenchError(f"a detector level measure failed: {levels}")
    detector = model.Detector(amplitudes, levels)
    report["detector"] = {"amplitudes_v": amplitudes, "levels_v": levels}

    # comparator offset and swap sharing at the best code's held level
    peak_level = detector.level(reference)
    text = run_ngspice(folder, "comparator_run",
                       comparator.deck(env, [("peak", round(peak_level, 4),
                                              (functools.partial(comparator.offset_block, read_after=LOGIC_READ_NS),
                                               functools.partial(comparator.share_block, read_after=LOGIC_READ_NS)))]),
                       "bench finished")
    found = comparator.parse(text)
    try:
        offset_mv, late = comparator.offset_of(found, "peak", peak_level)
        share, track_error_mv = comparator.share_of(found, "peak", env["vdd"])
    except comparator.BenchError as error:
        raise BenchError(str(error)) from None
    report["comparator"] = {"offset_mv": offset_mv, "share": share}

    # the model at every code and lscale
    run_ngspice(folder, "model_run", model_deck(parameters), "model written")
    try:
        model_gain = model.read_model(folder, LSCALES)
    except DataError as error:
        raise BenchError(str(error)) from None
    errors = np.array(model_gain[1.0]) - np.array(transistor_gain)
    worst_code = int(np.argmax(np.abs(errors)))

    # the search logic against the model's detector levels, then re-tracks from codes 0 and 15
    losses, times, finals = {}, {}, {}
    retrack_losses, retrack_times, retrack_finals = {}, {}, {}
    for lscale in LSCALES:
        gains = model_gain[lscale]
        held = [detector.level(model.amplitude(gain)) for gain in gains]
        # the comparator bench's offset is the excess on hold 1 (the plus input) that it takes to flip,
        # while hold_path adds its offset to the plus input
        results = search(folder, model.tag(lscale), held, -offset_mv, share)
        final, cycles = results.pop(None)
        finals[lscale] = final
        losses[lscale] = max(gains) - gains[final]
        times[lscale] = cycles / CLOCK_HZ * 1e6
        for start, (code, count) in results.items():
            retrack_finals[lscale, start] = code
            retrack_losses[lscale, start] = max(gains) - gains[code]
            retrack_times[lscale, start] = count / CLOCK_HZ * 1e6
    report["model_gain_db"] = {str(lscale): gains for lscale, gains in model_gain.items()}
    report["transistor_gain_db"] = transistor_gain
    report["final_codes"] = {str(lscale): code for lscale, code in finals.items()}
    report["retrack_codes"] = {f"{lscale} from {start}": code for (lscale, start), code in retrack_finals.items()}
    (folder / "model.json").write_text(json.dumps(report, indent=1))

    for code in range(16):
        print(f"code {code:2d}: transistors {transistor_gain[code]:.3f} dB, model {model_gain[1.0][code]:.3f} dB")
    for lscale in LSCALES:
        gains = model_gain[lscale]
        print(f"lscale {lscale}: best code {int(np.argmax(gains))}, final code {finals[lscale]}, "
              f"loss {losses[lscale]:.3f} dB, {times[lscale]:.3f} us")
        for start in RETRACK_STARTS:
            print(f"lscale {lscale}: re-track from {start} to code {retrack_finals[lscale, start]}, "
                  f"loss {retrack_losses[lscale, start]:.3f} dB, {retrack_times[lscale, start]:.3f} us")
    figures = {
        "gain_error_db": float(abs(errors[worst_code])),
        "gain_error_code": worst_code,
        "search_loss_db": max(losses.values()),
        "search_us": max(times.values()),
        "retrack_loss_db": max(retrack_losses.values()),
        "retrack_us": max(retrack_times.values()),
        **model.printed(parameters),
        "detector_slope_mv_db": detector.slope(reference) * 1e3,
        "peak_level_v": peak_level,
        "offset_mv": offset_mv,
        "late_decisions": late,
        "share_factor": share,
        "track_error_mv": track_error_mv,
        **{f"cpu_{stage}_s": seconds for stage, seconds in STAGE_CPU.items()},
        "cpu_s": children_cpu(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model bench error: {error}", file=sys.stderr)
        sys.exit(1)
