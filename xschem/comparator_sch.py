#!/usr/bin/env python3
"""Types out xschem/comparator.sch: the holds, boot switches and delay chains around the drawn StrongARM."""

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

# Device sizes in um: (W, L) or (W, L, nf)
TRACK = (12, 0.15)
BOOT_TRACK = (10, 10)
BOOT_CROSS = (6, 6)
BOOT_SMALL = (1, 0.15)
# Gate pull-down pair: twice the minimum, so the switch gate falls against the drawn wiring on it
BOOT_PULL = (2, 0.15)
CROSS = (2, 0.15)
HOLD_UNIT = (32, 32)
HOLD_UNITS = 5
# Delay chains: L sets the delay. W is four times the minimum so that the drawn wiring, about
# 13 fF a stage, adds little to it (with 1/0.5 and 0.5/0.5 the strobe delay grew from 1.2 ns to
# 4 ns at ss_cold once drawn).
DELAY_P = (4, 1)
DELAY_N = (2, 1)
# The strobe chain's L is 0.35: drawn, it took 1.7 ns from strobe to clk at ss_cold with L 0.5,
# while hold 2's switch is off 0.5 ns after strobe (1.2 ns with L 0.35).
STROBE_DELAY_P = (4, 0.35)
STROBE_DELAY_N = (2, 0.35)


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

    def port(self, kind, x, y, net):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p_{net} lab={net}}}")

    def inverter(self, name, x, y, source, out, note, pfet=(2, 0.15), nfet=(1, 0.15)):
        self.pfet(f"MP{name}", x, y, out, source, "vdd", "vdd", pfet, note)
        self.nfet(f"MN{name}", x, y + 120, out, source, "vss", "vss", nfet, "pull-down of the inverter above")

    def bootstrap(self, name, x, y, on, off, size, note):
        """Drives {name}_g to vin + vdd while on is high and to ground while off is high."""
        prefix = name.lower()
        boot, top, bottom, pgate = f"{prefix}_g", f"{prefix}_top", f"{prefix}_bot", f"{prefix}_x"
        self.mim(f"CB{name}", x, y, top, bottom, size, note)
        self.nfet(f"MB{name}1", x + 200, y, bottom, off, "vss", "vss", BOOT_SMALL, "empties the bottom plate while off")
        self.pfet(f"MB{name}2", x + 400, y, "vdd", boot, top, top, BOOT_SMALL, "charges the top plate to vdd while off")
        self.nfet(f"MB{name}3", x + 600, y, f"{prefix}_c", off, "vss", "vss", BOOT_PULL, "pulls the switch gate low")
        self.nfet(f"MB{name}4", x + 800, y, boot, "vdd", f"{prefix}_c", "vss", BOOT_PULL,
                  "cascode, keeps the boosted gate off MB3's drain")
        self.nfet(f"MB{name}5", x + 1000, y, bottom, boot, "vin", "vss", BOOT_SMALL, "puts vin under the capacitor while on")
        self.pfet(f"MB{name}6", x + 1200, y, boot, pgate, top, top, BOOT_SMALL, "lifts the switch gate to vin + vdd")
        self.pfet(f"MB{name}7", x + 1400, y, pgate, boot, f"{prefix}_y", top, BOOT_SMALL, "turns MB6 off while off")
        # MB10 opens the path of MB7 as soon as on rises, so MB8 meets no pull-up at the start
        # whatever the wiring on pgate and boot (MB7 alone is fully on until boot rises).
        self.pfet(f"MB{name}10", x + 2000, y, f"{prefix}_y", on, top, top, BOOT_SMALL, "breaks MB7's path while on")
        self.nfet(f"MB{name}8", x + 1600, y, pgate, on, bottom, "vss", BOOT_SMALL, "turns MB6 on at the start")
        self.nfet(f"MB{name}9", x + 1800, y, pgate, boot, bottom, "vss", BOOT_SMALL, "keeps MB6 on once the gate is up")
        return boot

    def subcircuit(self, name, x, y, symbol, pins):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}}}")
        for pin, (dx, dy) in pins.items():
            self.label(x + dx, y + dy, pin, right=dx > 0)


def build():
    sheet = Sheet()

    # ports, in .subckt order
    for row, (kind, net) in enumerate([("ipin", "vin"), ("ipin", "trk1"), ("ipin", "trk2"), ("ipin", "swap"),
                                       ("ipin", "strobe"), ("opin", "cmp"), ("iopin", "vdd"), ("iopin", "vss")]):
        sheet.port(kind, -400, row * 40, net)

    # logic input buffers
    sheet.inverter("clkb", 0, -800, "strobe_late", "clk_b", "drives the pfet tail and the fp, fn reset",
                   pfet=(4, 0.15), nfet=(2, 0.15))
    sheet.inverter("clk", 200, -800, "clk_b", "clk", "drives the nfet tail and the precharge, drawn on the StrongARM's axis",
                   pfet=(4, 0.15, 2), nfet=(2, 0.15, 2))
    x = 500
    for source, first, second in [("trk1", "trk1_b", "trk1_on"), ("trk2", "trk2_b", "trk2_on"),
                                  ("swap_late", "swap_b", "swap_on")]:
        sheet.inverter(f"{source}1", x, -800, source, first, "local buffer, small first stage")
        sheet.inverter(f"{source}2", x + 200, -800, first, second, "drives the switch gates",
                       pfet=(4, 0.15), nfet=(2, 0.15))
        x += 500

    # strobe and swap delays
    sheet.note(x, -1000, "trk and strobe change on one clock edge, so the comparator starts only once the hold "
                         "switch is open and its step has passed the crossbar")
    chain = ["strobe", "strobe_d1", "strobe_d2", "strobe_d3", "strobe_late"]
    for stage in range(4):
        sheet.inverter(f"strobed{stage + 1}", x + 200 * stage, -800, chain[stage], chain[stage + 1],
                       "long L for delay", pfet=STROBE_DELAY_P, nfet=STROBE_DELAY_N)
    x += 1000
    sheet.note(x, -900, "swap and strobe change on one clock edge, so the crossbar moves only once the comparator is back in reset")
    chain = ["swap", "swap_d1", "swap_d2", "swap_d3", "swap_d4", "swap_d5", "swap_late"]
    for stage in range(6):
        sheet.inverter(f"swapd{stage + 1}", x + 200 * stage, -800, chain[stage], chain[stage + 1],
                       "long L for delay", pfet=DELAY_P, nfet=DELAY_N)

    # track switches, bootstrapped: a plain gate is nearly off at 0.8 V with 1.62 V at -40 C
    gate = sheet.bootstrap("T1", 400, -600, "trk1_on", "trk1_b", BOOT_TRACK, "boot capacitor, 10x the switch gate")
    sheet.nfet("MNT1", 0, -600, "vin", gate, "hold1", "vss", TRACK, "track switch, 50 to 110 ohm from 0.3 to 1.3 V")
    gate = sheet.bootstrap("T2", 400, -400, "trk2_on", "trk2_b", BOOT_TRACK, "as CBT1")
    sheet.nfet("MNT2", 0, -400, "vin", gate, "hold2", "vss", TRACK, "as MNT1, so injection is common to both holds")

    # hold capacitors
    for unit in range(HOLD_UNITS):
        sheet.mim(f"CH1{'abcde'[unit]}", 2600 + unit * 200, -600, "hold1", "vss", HOLD_UNIT,
                  "hold 1, 10 pF at tt, over 50x the StrongARM input")
        sheet.mim(f"CH2{'abcde'[unit]}", 2600 + unit * 200, -400, "hold2", "vss", HOLD_UNIT,
                  "hold 2, same units as hold 1")

    # swap crossbar, bootstrapped from vin like the track switches so that a step on a hold reaches
    # the comparator within the strobe delay at mid-rail; the holds are within mV of each other,
    # so a brief overlap of the two phases moves no charge worth counting
    straight = sheet.bootstrap("XA", 400, -200, "swap_b", "swap_on", BOOT_CROSS, "boot capacitor, 4x the two gates")
    crossed = sheet.bootstrap("XB", 400, 0, "swap_on", "swap_b", BOOT_CROSS, "as CBXA")
    sheet.nfet("MX1", 0, -200, "hold1", straight, "inp", "vss", CROSS, "crossbar, small: its diffusion loads the input")
    sheet.nfet("MX2", 200, -200, "hold2", straight, "inn", "vss", CROSS, "as MX1")
    sheet.nfet("MX3", 0, 0, "hold1", crossed, "inn", "vss", CROSS, "as MX1")
    sheet.nfet("MX4", 200, 0, "hold2", crossed, "inp", "vss", CROSS, "as MX1")

    # StrongARM and its SR latch, drawn in strongarm.sch
    sheet.subcircuit("xsa", 1600, 500, "strongarm.sym", {
        "inp": (-80, -30), "inn": (-80, -10), "clk": (-80, 10), "clk_b": (-80, 30),
        "cmp": (80, 0), "vdd": (0, -70), "vss": (0, 70)})
    return sheet


def main():
    sheet = build()
    header = [
        "v {xschem version=3.4.5 file_version=1.2",
        "* Typed out by xschem/comparator_sch.py; edit the script and run it again. The StrongARM is drawn in strongarm.sch.",
        "}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
    ]
    out = Path(__file__).with_name("comparator.sch")
    out.write_text("\n".join(header + sheet.lines) + "\n")


if __name__ == "__main__":
    main()
