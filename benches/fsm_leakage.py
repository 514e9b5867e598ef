#!/usr/bin/env python3
"""Sleep leakage of tune_fsm from its own gate-level netlist over the kit's sky130_fd_sc_hd cells."""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/tune_fsm.sv"
TOP = "tune_fsm"

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS = PDK / "libs.ref/sky130_fd_sc_hd"
CELL_NETLIST = CELLS / "spice/sky130_fd_sc_hd.spice"
MODELS = PDK / "libs.tech/combined/sky130.lib.spice"

# Mapping uses the typical Liberty at every corner, so that each corner simulates the same netlist
MAP_LIBERTY = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# the platform's own exclusions: multi-supply and probe cells
DONT_USE = ("*lpflow*", "*probe*")

POWER_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}

CPU_LIMIT_S = 30
GMIN = 1e-18


class LeakageError(Exception):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# gate-level netlist
def synthesise(folder):
    if not RTL.is_file():
        raise LeakageError(f"{RTL} is missing")
    exclusions = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script = folder / "synth.ys"
    script.write_text(f"""read_slang {RTL} --top {TOP}
synth -top {TOP} -flatten
dfflibmap -liberty {MAP_LIBERTY} {exclusions}
abc -liberty {MAP_LIBERTY} {exclusions}
setundef -zero
opt_clean -purge
stat -liberty {MAP_LIBERTY}
write_json {TOP}_gates.json
write_verilog -noattr {TOP}_gates.v
""")
    try:
        done = subprocess.run(["yosys", "-q", "-l", "synth.log", script.name], cwd=folder,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise LeakageError("yosys is not on PATH") from None
    netlist = folder / f"{TOP}_gates.json"
    if done.returncode != 0 or not netlist.is_file():
        raise LeakageError(f"yosys gave no netlist (exit {done.returncode}); see {folder / 'synth.log'}")
    return json.loads(netlist.read_text())["modules"][TOP]


def subckt_pins(names):
    pins = {}
    for line in CELL_NETLIST.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in names:
            pins[words[1]] = words[2:]
    missing = sorted(set(names) - set(pins))
    if missing:
        raise LeakageError(f"{CELL_NETLIST.name} has no subcircuit for {', '.join(missing)}")
    return pins


def spice_netlist(module):
    """The mapped module as a subcircuit, its ports in yosys' order, then vdd and vss."""
    names, taken = {}, {"vdd", "vss", "low"}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[0].startswith("$")):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                label = re.sub(r"\W", "_", name.lstrip("\\$")) + (f"_{index}" if len(net["bits"]) > 1 else "")
                if label.lower() in taken:
                    label = f"{label}_n{bit}"
                names[bit] = label
                taken.add(label.lower())

    def node(bit, where):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if isinstance(bit, int):
            return names.get(bit, f"n{bit}")
        raise LeakageError(f"{where} is left '{bit}' by synthesis")

    # A port bit tied to a constant or shared with another port is left out, so that no two
    # pins of the subcircuit name one node
    ports, seen = [], {"vdd", "vss"}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            label = node(bit, name)
            if label not in seen:
                ports.append((label, port["direction"]))
                seen.add(label)

    cells = [cell["type"] for cell in module["cells"].values()]
    pins = subckt_pins(set(cells))
    lines = [f".subckt {TOP}_gates {' '.join(name for name, _ in ports)} vdd vss"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        nets = []
        for pin in pins[cell["type"]]:
            if pin in POWER_PINS:
                nets.append(POWER_PINS[pin])
            elif pin in cell["connections"]:
                nets.append(node(cell["connections"][pin][0], f"{cell['type']} pin {pin}"))
            else:
                raise LeakageError(f"{cell['type']} pin {pin} is not connected")
        lines.append(f"x{index} {' '.join(nets)} {cell['type']}")
    lines.append(f".ends {TOP}_gates")
    return "\n".join(lines) + "\n", ports, cells, pins


# Liberty cross-check
def liberty_corners():
    found = []
    for path in sorted((CELLS / "lib").glob("sky130_fd_sc_hd__*.lib")):
        match = re.fullmatch(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d+)\.lib", path.name)
        if match:
            temp = -int(match[3]) if match[2] else int(match[3])
            found.append((match[1], temp, float(f"{match[4]}.{match[5]}"), path))
    return found


def nearest_liberty(corner):
    same = [entry for entry in liberty_corners() if entry[0] == corner["process"]]
    if not same:
        raise LeakageError(f"no sky130_fd_sc_hd Liberty for process {corner['process']}")
    return min(same, key=lambda entry: (abs(entry[1] - corner["temp"]), abs(entry[2] - corner["vdd"])))


def liberty_leakage_ua(path, volts, cells):
    """State-averaged cell leakage summed over the netlist's cells, as a supply current."""
    power_nw, cell = {}, None
    for line in path.read_text().splitlines():
        if match := re.match(r'\s*cell\s*\(\s*"?([\w]+)"?\s*\)', line):
            cell = match[1]
        elif cell and (match := re.match(r"\s*cell_leakage_power\s*:\s*([-+.\deE]+)", line)):
            power_nw[cell] = float(match[1])
    units = re.search(r'leakage_power_unit\s*:\s*"1nW"', path.read_text())
    if not units:
        raise LeakageError(f"{path.name}: leakage is not in nW")
    missing = sorted(set(cells) - set(power_nw))
    if missing:
        raise LeakageError(f"{path.name} gives no leakage for {', '.join(missing)}")
    return sum(power_nw[name] for name in cells) * 1e-9 / volts * 1e6


# operating point in sleep
def sleep_deck(header, netlist, ports, vdd):
    inputs = [name for name, direction in ports if direction == "input"]
    pins = " ".join(name if direction != "input" else "low" for name, direction in ports)
    return f"""* tune_fsm in sleep: gate-level netlist on the kit's cells, every input low, clock stopped
.include {header}
.include {CELL_NETLIST}
.include {netlist}

* ngspice puts gmin across every junction, and its default of 1 pS alone would pass about 2 pA
* a junction at 1.8 V, more than a cell leaks at tt
.option gmin={GMIN}

vsup vdd 0 {vdd}
vgnd vss 0 0
* inputs {' '.join(inputs)}
vlow low 0 0
xfsm {pins} vdd vss {TOP}_gates

.control
set num_threads=1
op
let leak_ua = -i(vsup) * 1e6
echo "logic_op_leak_ua = $&leak_ua"
.endc
.end
"""


def simulate(folder, header, netlist, ports, vdd, spice_env=None):
    deck = folder / "sleep.sp"
    deck.write_text(sleep_deck(header, netlist, ports, vdd))
    log = folder / "sleep.log"
    try:
        with log.open("w") as handle:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=spice_env).returncode
    except FileNotFoundError:
        raise LeakageError("ngspice is not on PATH") from None
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    found = re.search(r"^logic_op_leak_ua = ([-+.\deE]+)\s*$", text, re.MULTILINE)
    if status != 0 or errors or not found:
        raise LeakageError(f"ngspice gave no operating point; see {log}")
    # A failed operating point quietly turns into a transient one, so name the method used.
    method = "transient" if re.search(r"transient op", text, re.IGNORECASE) else "direct"
    if re.search(r"gmin stepping|source stepping", text, re.IGNORECASE) and method == "direct":
        method = "stepping"
    return float(found[1]), method


def measure(folder, env, spice_env=None):
    """Leakage of tune_fsm at a corner. env holds header (the models), vdd and temp, and process
    unless SIGNOFF_PROCESS gives it, as a bench's environment does."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header = Path(env["header"])
        corner = {"process": env.get("process") or os.environ["SIGNOFF_PROCESS"],
                  "vdd": float(env["vdd"]), "temp": float(env["temp"])}
    except KeyError as missing:
        raise LeakageError(f"{missing.args[0]} is not given") from None
    if not header.is_file():
        raise LeakageError(f"{header} is missing")
    if not CELL_NETLIST.is_file():
        raise LeakageError(f"{CELL_NETLIST} is missing")
    start_cpu, start_wall = children_cpu(), time.monotonic()

    module = synthesise(folder)
    text, ports, cells, pins = spice_netlist(module)
    netlist = folder / f"{TOP}_gates.spice"
    netlist.write_text(f"* {TOP} mapped by yosys onto sky130_fd_sc_hd\n{text}")
    # Every input is low, rst_n too, so only a storage cell without reset or set may settle either way
    storage = [name for name in cells if "CLK" in pins[name] or "GATE" in pins[name] or "GATE_N" in pins[name]]
    free = [name for name in storage if not {"RESET_B", "SET_B"} & set(pins[name])]

    op_ua, method = simulate(folder, header, netlist, ports, corner["vdd"], spice_env)

    process, temp, volts, liberty = nearest_liberty(corner)
    liberty_ua = liberty_leakage_ua(liberty, volts, cells)

    cpu = children_cpu() - start_cpu
    if op_ua <= 0:
        raise LeakageError(f"supply current {op_ua} uA is not a leakage; see {folder / 'sleep.log'}")
    return {
        "logic_leak_ua": op_ua,
        "logic_leak_liberty_ua": liberty_ua,
        "liberty": liberty.name,
        "op_method": method,
        "cells": len(cells),
        "flops": len(storage),
        "unreset_flops": len(free),
        "cpu_s": cpu,
        "wall_s": time.monotonic() - start_wall,
    }


def report(result, corner_name):
    print(f"corner = {corner_name}")
    print(f"cells = {result['cells']}")
    print(f"flops = {result['flops']}")
    print(f"unreset_flops = {result['unreset_flops']}")
    print(f"op_method = {result['op_method']}")
    print(f"logic_leak_ua = {result['logic_leak_ua']:.6g}")
    print(f"logic_leak_liberty_ua = {result['logic_leak_liberty_ua']:.6g} ({result['liberty']})")
    print(f"logic_leak_cpu_s = {result['cpu_s']:.3g}")


# standalone runs: the corner from the locked limits, the models as signoff expands them
def limits_corner(name):
    limits = tomllib.loads((ROOT / "signoff/dubla.limits.toml").read_text())
    for entry in limits.get("corner", []):
        if entry["name"] == name:
            return entry
    raise LeakageError(f"corner {name} is not in signoff/dubla.limits.toml")


def model_cards(section, path=MODELS):
    text = path.read_text()
    body = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise LeakageError(f"{path.name} has no section {section}")
    for line in body[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from model_cards(words[2], path.parent / words[1])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def write_header(folder, corner):
    text = "\n".join(model_cards(corner["process"]))
    # The kit pairs passive corners with typical transistors only, so they are swapped in here as signoff does
    if corner.get("res", "typ") != "typ":
        text = text.replace("res_nom", f"res_{corner['res']}").replace("cap_nom", f"cap_{corner['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{corner['res']}__cap_{corner['cap']}")
    header = folder / "header.spice"
    header.write_text(f"{text}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return header, {**os.environ, "SPICE_USERINIT_DIR": str(folder)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of signoff/dubla.limits.toml; default: signoff's SIGNOFF_CORNER")
    parser.add_argument("--out", type=Path, help="run folder; default: SIGNOFF_DIR, or build/fsm_leakage/CORNER")
    arguments = parser.parse_args()

    if arguments.corner is None and "SIGNOFF_HEADER" in os.environ:
        try:
            env = {"name": os.environ["SIGNOFF_CORNER"], "header": os.environ["SIGNOFF_HEADER"],
                   "process": os.environ["SIGNOFF_PROCESS"], "vdd": os.environ["SIGNOFF_VDD"],
                   "temp": os.environ["SIGNOFF_TEMP"]}
        except KeyError as missing:
            raise LeakageError(f"{missing.args[0]} is not set") from None
        folder = arguments.out or Path(os.environ["SIGNOFF_DIR"])
        spice_env = None
    else:
        env = limits_corner(arguments.corner or "tt")
        folder = arguments.out or ROOT / "build/fsm_leakage" / env["name"]
        folder.mkdir(parents=True, exist_ok=True)
        env["header"], spice_env = write_header(folder, env)

    result = measure(folder, env, spice_env)
    report(result, env["name"])
    if result["cpu_s"] > CPU_LIMIT_S:
        raise LeakageError(f"{result['cpu_s']:.1f} s of CPU, over {CPU_LIMIT_S} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LeakageError as error:
        print(f"fsm leakage error: {error}", file=sys.stderr)
        sys.exit(1)
