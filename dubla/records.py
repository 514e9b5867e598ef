"""Long records on the Verilog-A model, from the parameters that a run of the model bench fitted."""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .spiceio import DataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SWEEP = (1.2e9, 2.8e9, 1601)


def reports(folder, corner):
    """The plain run and every mismatch sample of one corner, in sample order."""
    found = {}
    for path in Path(folder).glob(f"{corner}*/model.json"):
        name = path.parent.name
        match = re.fullmatch(rf"{corner}(?:_sample_(\d+))?", name)
        if match:
            found[int(match.group(1) or 0)] = json.loads(path.read_text())
    if 0 not in found or len(found) < 2:
        raise DataError(f"{folder} lacks the plain run or the samples of {corner}")
    return [found[key] for key in sorted(found)]


def sweep_deck(parameters_list, lscale):
    """One model instance a sample, each with a sensing source on its EMF, swept at every code."""
    lines = ["* DUBLA model records", "vcode code 0 0"]
    for index, parameters in enumerate(parameters_list):
        lines.append(model.card(f"lna{index}", parameters, lscale))
        lines.append(f"ve{index}p e{index}p 0 dc 0 ac 0.5")
        lines.append(f"ve{index}n e{index}n 0 dc 0 ac 0.5 180")
        lines.append(f"n{index} e{index}p e{index}n o{index}p o{index}n code lna{index}")
    start, stop, points = SWEEP
    vectors = " ".join(f"g{index} y{index}" for index in range(len(parameters_list)))
    lets = "\n".join(f"let g{index} = v(o{index}p) - v(o{index}n)\nlet y{index} = -i(ve{index}p) / 0.5"
                     for index in range(len(parameters_list)))
    loop = "\n".join(f"alter vcode dc = {code}\nac lin {points} {start} {stop}\n{lets}\nwrdata sweep_code{code}.dat {vectors}"
                     for code in range(16))
    return "\n".join(lines) + f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{loop}
echo "sweep written"
.endc
.end
"""


def simulate(folder, parameters_list, lscale):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = ROOT / "build/model/dubla_lna.osdi"
    if not osdi.is_file():
        raise DataError(f"{osdi} is missing: run make model")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    (folder / "sweep.sp").write_text(sweep_deck(parameters_list, lscale))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "sweep written" not in done.stdout:
        raise DataError(f"ngspice failed in {folder}; see sweep.log")
    return [read_wrdata(folder / f"sweep_code{code}.dat") for code in range(16)]


def tuning_record(run, work):
    lines = ["Tuning curve of the Verilog-A model, fitted in each sample of the model bench's run",
             f"(parameters from {run}). Peak frequency of the gain from the EMF at each code, lscale 1.0,",
             "and the best code at 1.9 GHz for lscale 0.9, 1.0 and 1.1. Model figures, not transistors.", ""]
    for corner in CORNERS:
        found = reports(run, corner)
        parameters = [report["parameters"] for report in found]
        data = simulate(work / corner, parameters, 1.0)
        peaks = np.array([[data[code]["frequency"][np.argmax(np.abs(data[code][f"g{index}"]))]
                           for code in range(16)] for index in range(len(found))]) / 1e9
        bests = {lscale: [int(np.argmax(report["model_gain_db"][lscale])) for report in found]
                 for lscale in ("0.9", "1.0", "1.1")}
        lines.append(f"{corner}: {len(found) - 1} samples and the plain run")
        lines.append("  code  peak GHz (plain)  min      max      range against code 8")
        for code in range(16):
            spread = peaks[:, code] / peaks[:, 8] - 1
            lines.append(f"  {code:4d}  {peaks[0, code]:8.4f}          {peaks[:, code].min():7.4f}  "
                         f"{peaks[:, code].max():7.4f}  {100 * spread.min():+6.2f}% to {100 * spread.max():+6.2f}%")
        for lscale, codes in bests.items():
            counts = {code: codes.count(code) for code in sorted(set(codes))}
            lines.append(f"  best code at lscale {lscale}: " + ", ".join(f"{code} in {count}" for code, count in counts.items()))
        lines.append("")
    return "\n".join(lines)


def frequency_record(run, work):
    report = reports(run, "tt")[0]
    data = simulate(work / "tt_plain", [report["parameters"]], 1.0)
    best = int(np.argmax(report["model_gain_db"]["1.0"]))
    rs = report["parameters"]["rs"]
    lines = ["Gain from the EMF and differential S11 of the Verilog-A model, plain tt, lscale 1.0",
             f"(parameters from {run}/tt). Model figures, not transistors.", "",
             f"  frequency GHz   gain code 8 dB   S11 code 8 dB   gain code {best} dB   S11 code {best} dB"]
    freq = data[0]["frequency"]
    for index in range(0, freq.size, 50):
        row = [f"  {freq[index] / 1e9:13.3f}"]
        for code in (8, best):
            gain = data[code]["g0"][index]
            impedance = 1 / data[code]["y0"][index] - rs
            reflection = (impedance - rs) / (impedance + rs)
            row.append(f"{20 * np.log10(abs(gain)):16.2f}{20 * np.log10(abs(reflection)):16.2f}")
        lines.append("".join(row))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dubla.records")
    parser.add_argument("run", help="the model bench's folder of a signoff run, holding CORNER*/model.json")
    parser.add_argument("output", help="folder for the records")
    parser.add_argument("--work", default="build/records")
    args = parser.parse_args(argv)
    output, work = Path(args.output), Path(args.work)
    try:
        (output / "model_tuning.txt").write_text(tuning_record(Path(args.run), work))
        (output / "model_frequency.txt").write_text(frequency_record(Path(args.run), work))
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
