"""Folds the parallel fingers of Magic's flat extraction into one transistor each.

Magic writes every finger as a transistor of its own, which makes the whole-circuit transients
several times slower. Fingers with the same gate, body, model, length and finger width whose
drain and source join the same two nets are one device: it gets their total width, their count
as nf, and their junction areas summed net by net. Resistors, capacitors and the parasitic
capacitances pass through unchanged, and the ports take the schematic's order.
"""
import argparse
import re
import sys
from pathlib import Path

TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
JUNCTIONS = ("ad", "as", "pd", "ps")

# inner nets that the benches reach by name, for nodesets, initial conditions and probes
NAMED_NETS = {
    "bias": ["vgn", "vgp", "vr", "kick"],
    "comparator": ["hold1", "hold2", "inp", "inn", "t1_bot", "t2_bot", "t1_x", "t2_x", "t1_top", "t2_top",
                   "t1_g", "t2_g", "xa_bot", "xa_x", "xa_top", "xa_g"],
}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their + continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(lines, name):
    """Ports and body lines of one .subckt."""
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            break
    else:
        raise NetlistError(f"no .subckt {name}")
    body = []
    for line in lines[start + 1:]:
        if line.split()[0].lower() == ".ends":
            return words[2:], body
        body.append(line)
    raise NetlistError(f".subckt {name} has no .ends")


def parameters(words, line):
    values = {}
    for word in words:
        match = re.fullmatch(r"(\w+)=([-+.\deE]+)", word)
        if not match:
            raise NetlistError(f"cannot read parameter {word!r} in: {line}")
        values[match.group(1).lower()] = float(match.group(2))
    return values


def transistor(line):
    """(name, drain, gate, source, body, model, parameters) of a kit transistor line, else None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or words[5] not in TRANSISTORS:
        return None
    values = parameters(words[6:], line)
    for key in ("w", "l") + JUNCTIONS:
        if key not in values:
            raise NetlistError(f"transistor without {key}: {line}")
    values.setdefault("nf", 1.0)
    return words[0], words[1], words[2], words[3], words[4], words[5], values


def missing_nets(cell, body):
    """The cell's named inner nets that no line of the extracted body touches."""
    nets = {word for line in body for word in line.split()[1:]}
    return [net for net in NAMED_NETS.get(cell, []) if net not in nets]


def number(value):
    return f"{value:.6g}"


def merge(body):
    """The body with parallel fingers folded; the count of transistors before and after."""
    groups = {}
    order = []
    others = []
    count = 0
    for line in body:
        device = transistor(line)
        if device is None:
            others.append(line)
            continue
        count += 1
        name, drain, gate, source, bulk, model, values = device
        finger = values["w"] / values["nf"]
        key = (frozenset((drain, source)), gate, bulk, model, round(values["l"], 6), round(finger, 6))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                           "model": model, "l": values["l"], "w": 0.0, "nf": 0.0, "area": {}, "perimeter": {}}
            order.append(key)
        group = groups[key]
        group["w"] += values["w"]
        group["nf"] += values["nf"]
        for node, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            group["area"][node] = group["area"].get(node, 0.0) + area
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + perimeter

    merged = []
    for key in order:
        group = groups[key]
        drain, source = group["drain"], group["source"]
        if drain == source:
            # a shorted dummy: the whole junction sits on its one net
            ad, pd = group["area"][drain] / 2, group["perimeter"][drain] / 2
            area_s, ps = ad, pd
        else:
            ad, pd = group["area"][drain], group["perimeter"][drain]
            area_s, ps = group["area"][source], group["perimeter"][source]
        merged.append(f"{group['name']} {drain} {group['gate']} {source} {group['bulk']} {group['model']} "
                      f"ad={number(ad)} pd={number(pd)} as={number(area_s)} ps={number(ps)} "
                      f"w={number(group['w'])} l={number(group['l'])} nf={int(round(group['nf']))}")
    return merged + others, count, len(merged)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("extracted", type=Path, help="Magic's flat extraction")
    parser.add_argument("schematic", type=Path, help="the schematic netlist, for the port order")
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    for path in (args.extracted, args.schematic):
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
    extracted_ports, body = subckt(logical_lines(args.extracted.read_text()), args.cell)
    schematic_ports, _ = subckt(logical_lines(args.schematic.read_text()), args.cell)
    if sorted(extracted_ports) != sorted(schematic_ports):
        raise NetlistError(f"ports differ: layout {' '.join(extracted_ports)}, "
                           f"schematic {' '.join(schematic_ports)}")
    lines, before, after = merge(body)
    if before == 0:
        raise NetlistError(f"{args.extracted} holds no kit transistor")
    missing = missing_nets(args.cell, body)
    if missing:
        raise NetlistError(f"{args.extracted} lacks the labelled nets {' '.join(missing)}")

    text = [f"* {args.cell}, extracted by Magic (capacitance only) from its GDS, with parallel fingers",
            f"* folded by layout/merge_fingers.py: {before} transistors became {after}",
            f".subckt {args.cell} {' '.join(schematic_ports)}"] + lines + [f".ends {args.cell}"]
    args.output.write_text("\n".join(text) + "\n")
    print(f"{args.output}: {before} transistors folded into {after}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
