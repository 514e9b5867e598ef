#!/usr/bin/env python3
"""Types out xschem/comparator.sch, whose devices sit on a regular grid with a label on every pin."""

from pathlib import Path

KIT = "sky130_fd_pr"
JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)

# Transistor pins relative to the symbol origin (drain, gate, source, bulk)
NFET_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PFET_PINS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}

# Device sizes in um
SWITCH_N = (10, 0.15)
SWITCH_P = (20, 0.15)
CROSS_N = (6, 0.15)
CROSS_P = (12, 0.15)
INPUT = (10, 1.5, 2)
LATCH_N = (2, 0.15)
LATCH_P = (2, 0.15)
RESET_N = (0.5, 0.15)
TAIL = (8, 0.15)
TAIL_DRIVE_P = (1, 0.15)
TAIL_DRIVE_N = (0.5, 0.5)
HOLD_UNIT = (34, 34)
SWAP_DELAY_P = (1, 1)
SWAP_DELAY_N = (0.5, 1)
STROBE_DELAY_P = (1, 0.5)
STROBE_DELAY_N = (0.5, 0.5)
HOLD_UNITS = 2
WIRE_FF = {"vin": 20, "hold1": 10, "hold2": 10, "inp": 2, "inn": 2, "clk": 5}


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, x, y, net, right=False):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def fet(self, kind, name, x, y, nets, size, note):
        width, length = size[0], size[1]
        fingers = size[2] if len(size) > 2 else 1
        self.lines.append(
            f"C {{{KIT}/{kind}_01v8.sym}} {x} {y} 0 0 {{name={name} W={width} L={length} nf={fingers} mult=1 "
            f"{JUNCTIONS} model={kind}_01v8 spiceprefix=X}}")
        pins = NFET_PINS if kind == "nfet" else PFET_PINS
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, right=dx > 0)
        self.note(x + 60, y + 30, note)

    def nfet(self, name, x, y, d, g, s, b, size, note):
        self.fet("nfet", name, x, y, {"d": d, "g": g, "s": s, "b": b}, size, note)

    def pfet(self, name, x, y, d, g, s, b, size, note):
        self.fet("pfet", name, x, y, {"d": d, "g": g, "s": s, "b": b}, size, note)

    def mim(self, name, x, y, top, bottom, size, note):
        self.lines.append(
            f"C {{{KIT}/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={size[0]} L={size[1]} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.note(x + 40, y + 40, note)

    def wire_load(self, name, x, y, net, farads):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={farads}}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")

    def port(self, kind, x, y, net):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p_{net} lab={net}}}")

    def inverter(self, name, x, y, source, out, note, pfet=(2, 0.15), nfet=(1, 0.15)):
        self.pfet(f"MP{name}", x, y, out, source, "vdd", "vdd", pfet, note)
        self.nfet(f"MN{name}", x, y + 120, out, source, "vss", "vss", nfet, "")

    def transmission_gate(self, name, x, y, a, b, on, off, nsize, psize, note, well="vdd"):
        self.nfet(f"MN{name}", x, y, a, on, b, "vss", nsize, note)
        self.pfet(f"MP{name}", x + 200, y, a, off, b, well, psize,
                  "own n-well on the hold node, no body effect near mid-rail" if well != "vdd" else "")

    def nand(self, name, x, y, first, second, out, note):
        self.pfet(f"MP{name}a", x, y, out, first, "vdd", "vdd", (1, 0.15), note)
        self.pfet(f"MP{name}b", x + 200, y, out, second, "vdd", "vdd", (1, 0.15), "")
        self.nfet(f"MN{name}a", x, y + 120, out, first, f"{name.lower()}_mid", "vss", (1, 0.15), "")
        self.nfet(f"MN{name}b", x, y + 240, f"{name.lower()}_mid", second, "vss", "vss", (1, 0.15), "")

def build():
    sheet = Sheet()

    # ports, in .subckt order
    for row, (kind, net) in enumerate([("ipin", "vin"), ("ipin", "trk1"), ("ipin", "trk2"), ("ipin", "swap"),
                                       ("ipin", "strobe"), ("opin", "cmp"), ("iopin", "vdd"), ("iopin", "vss")]):
        sheet.port(kind, -400, row * 40, net)

    # logic input buffers
    x = 0
    for source, first, second in [("strobe_late", "strobe_b", "clk"), ("trk1", "trk1_b", "trk1_on"),
                                  ("trk2", "trk2_b", "trk2_on"), ("swap_late", "swap_b", "swap_on")]:
        sheet.inverter(f"{source}1", x, -800, source, first, "local buffer, small first stage")
        big = (8, 0.15) if source == "strobe_late" else (4, 0.15)
        sheet.inverter(f"{source}2", x + 200, -800, first, second,
                       "drives the tail driver" if source == "strobe_late" else "drives the switch gates",
                       pfet=big, nfet=(big[0] // 2, 0.15))
        x += 500

    # strobe and swap delays
    sheet.note(x, -1000, "trk and strobe change on one clock edge, so the StrongARM starts only once the track switch is open")
    sheet.inverter("strobed1", x, -800, "strobe", "strobe_d1", "long L for delay", pfet=STROBE_DELAY_P, nfet=STROBE_DELAY_N)
    sheet.inverter("strobed2", x + 200, -800, "strobe_d1", "strobe_late", "as strobed1", pfet=STROBE_DELAY_P, nfet=STROBE_DELAY_N)
    x += 500
    sheet.note(x, -900, "swap and strobe change on one clock edge, so the crossbar moves only once the StrongARM is back in reset")
    chain = ["swap", "swap_d1", "swap_d2", "swap_d3", "swap_late"]
    for stage in range(4):
        sheet.inverter(f"swapd{stage + 1}", x + 200 * stage, -800, chain[stage], chain[stage + 1],
                       "long L for delay" if stage == 0 else "", pfet=SWAP_DELAY_P, nfet=SWAP_DELAY_N)

    # track switches
    sheet.transmission_gate("T1", 0, -400, "vin", "hold1", "trk1_on", "trk1_b", SWITCH_N, SWITCH_P,
                            "track switch, complementary so it conducts from 0.3 V to vdd-0.4 V", well="hold1")
    sheet.transmission_gate("T2", 500, -400, "vin", "hold2", "trk2_on", "trk2_b", SWITCH_N, SWITCH_P,
                            "same as T1, so injection is common to both holds", well="hold2")

    # hold capacitors
    for unit in range(HOLD_UNITS):
        sheet.mim(f"CH1{'ab'[unit]}", 1100 + unit * 200, -400, "hold1", "vss", HOLD_UNIT,
                  "hold 1, 50x the StrongARM input at least")
        sheet.mim(f"CH2{'ab'[unit]}", 1500 + unit * 200, -400, "hold2", "vss", HOLD_UNIT,
                  "hold 2, same units as hold 1")

    # swap crossbar
    sheet.transmission_gate("X1", 0, 0, "hold1", "inp", "swap_b", "swap_on", CROSS_N, CROSS_P,
                            "crossbar, sized against its diffusion on the StrongARM input", well="hold1")
    sheet.transmission_gate("X2", 500, 0, "hold2", "inn", "swap_b", "swap_on", CROSS_N, CROSS_P, "as X1", well="hold2")
    sheet.transmission_gate("X3", 1000, 0, "hold1", "inn", "swap_on", "swap_b", CROSS_N, CROSS_P, "as X1", well="hold1")
    sheet.transmission_gate("X4", 1500, 0, "hold2", "inp", "swap_on", "swap_b", CROSS_N, CROSS_P, "as X1", well="hold2")

    # StrongARM, pfet input for detector levels from 0.3 V up
    sheet.inverter("TAILDRV", 1700, 600, "clk", "tail_on_b", "long-L pull-down, a slower tail edge kicks the held levels less",
                   pfet=TAIL_DRIVE_P, nfet=TAIL_DRIVE_N)
    sheet.pfet("MTAIL", 600, 200, "tail", "tail_on_b", "vdd", "vdd", TAIL, "tail, sets the evaluation speed")
    sheet.pfet("MINP", 400, 400, "dp", "inp", "tail", "tail", INPUT, "input pair, 15 um2 for offset, well on tail for headroom")
    sheet.pfet("MINN", 800, 400, "dn", "inn", "tail", "tail", INPUT, "as MINP")
    sheet.pfet("MLPP", 400, 600, "ln", "lp", "dp", "vdd", LATCH_P, "latch pfet, minimum L, regenerates in time at ss_hot")
    sheet.pfet("MLPN", 800, 600, "lp", "ln", "dn", "vdd", LATCH_P, "as MLPP")
    sheet.nfet("MLNP", 400, 800, "ln", "lp", "vss", "vss", LATCH_N, "latch nfet, as MLPP")
    sheet.nfet("MLNN", 800, 800, "lp", "ln", "vss", "vss", LATCH_N, "as MLNP")
    sheet.nfet("MRLP", 1100, 800, "ln", "strobe_b", "vss", "vss", RESET_N, "reset, a full cycle is available")
    sheet.nfet("MRLN", 1300, 800, "lp", "strobe_b", "vss", "vss", RESET_N, "as MRLP")
    sheet.nfet("MRDP", 1100, 500, "dp", "strobe_b", "vss", "vss", RESET_N, "reset of the pair drains")
    sheet.nfet("MRDN", 1300, 500, "dn", "strobe_b", "vss", "vss", RESET_N, "as MRDP")

    # SR latch and output; lp rises when inp is above inn
    sheet.inverter("SET", 1700, 200, "lp", "set_n", "isolates lp from the latch state", pfet=(1, 0.15), nfet=(0.5, 0.15))
    sheet.inverter("RST", 1900, 200, "ln", "reset_n", "as SET, so ln and lp see equal loads", pfet=(1, 0.15), nfet=(0.5, 0.15))
    sheet.nand("NQ", 2100, 200, "set_n", "qb", "q", "SR latch, holds cmp while the StrongARM resets")
    sheet.nand("NQB", 2500, 200, "reset_n", "q", "qb", "as NQ")
    sheet.inverter("OUT", 2900, 200, "qb", "cmp", "output buffer")
    sheet.inverter("DUM", 3100, 200, "q", "q_load", "dummy load, keeps q and qb alike")

    # wire estimates
    for index, (net, femto) in enumerate(WIRE_FF.items()):
        sheet.wire_load(f"CW{index}", 3500 + index * 120, 0, net, f"{femto}f")
    sheet.note(3500, 80, "wire estimates")
    return sheet


def main():
    sheet = build()
    header = [
        "v {xschem version=3.4.5 file_version=1.2",
        "* Typed out by xschem/comparator_sch.py; edit the script and run it again.",
        "}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
    ]
    out = Path(__file__).with_name("comparator.sch")
    out.write_text("\n".join(header + sheet.lines) + "\n")


if __name__ == "__main__":
    main()
