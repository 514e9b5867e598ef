"""Fitting the Verilog-A model of the RF path (model/dubla_lna.va) to transistor runs."""
import re
from pathlib import Path

import numpy as np

from .spiceio import DataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

F_TONE = 1.9e9
OMEGA = 2 * np.pi * F_TONE
TONE_DBM = -25.0
SOURCE_OHM = 100.0

# codes at which the output node is fitted: the bank's ends
FIT_CODES = (0, 15)

PATH_VECTORS = "v(outp) v(outn) v(rfp) v(rfn) i(vinp) i(vinn) i(vop) i(von)"

# test current of the output node runs, each side
INJECTED_A = 1e-3


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    match = re.fullmatch(r"([-+.\deE]+)([fpnumkg]?)", text.strip().lower())
    if not match:
        raise DataError(f"cannot read the number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def _find(path, subckt, pattern):
    text = (ROOT / path).read_text()
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    match = re.search(pattern, body.group(0), re.MULTILINE) if body else None
    if not match:
        raise DataError(f"{path} has no subcircuit {subckt} with a line matching {pattern!r}")
    return match.group(1)


def passives():
    """Board and coil values, read from the SPICE files that the transistor benches use."""
    return {
        "lg": _number(_find("benches/board.spice", "board_lg", r"params: lg=(\S+)")),
        "qlg": _number(_find("benches/board.spice", "board_lg", r"^r1 mid b \{.*\*lg/(\d+)\}")),
        "ls": _number(_find("spice/coils.spice", "coil_ls", r"^\.param lcoil=(\S+)")),
        "lt": _number(_find("spice/coils.spice", "coil_load", r"^\.param lnominal=(\S+)")),
        "qt": _number(_find("spice/coils.spice", "coil_load", r"^r1 mid b \{.*\*lcoil/(\d+)\}")),
        "rs": SOURCE_OHM / 2,
    }


def tag(lscale):
    return f"l{round(lscale * 100):03d}"


def emf_peak():
    """Peak differential EMF of the calibration tone."""
    return np.sqrt(8 * 1e-3 * 10 ** (TONE_DBM / 10) * SOURCE_OHM)


def amplitude(gain_db):
    """Peak tone amplitude on each output for a gain from the EMF."""
    return 10 ** (gain_db / 20) * emf_peak() / 2


def _vector(data, name, path):
    if name not in data:
        raise DataError(f"{path} has no {name}")
    return complex(np.atleast_1d(data[name])[0])


def _ports(path):
    data = read_wrdata(path)
    get = {name: _vector(data, name, path) for name in PATH_VECTORS.split()}
    return {
        "v1": get["v(rfp)"] - get["v(rfn)"],
        "i1": (get["i(vinp)"] - get["i(vinn)"]) / 2,
        "v2": get["v(outp)"] - get["v(outn)"],
        "i2": -(get["i(vop)"] - get["i(von)"]) / 2,
    }


def read_path(folder):
    """Gain at every code, and the two excitations at the fitted codes."""
    folder = Path(folder)
    ports = [_ports(folder / f"path_code{code}.dat") for code in range(16)]
    gains = [float(20 * np.log10(abs(port["v2"]))) for port in ports]
    runs = {code: (ports[code], _ports(folder / f"inject_code{code}.dat")) for code in FIT_CODES}
    return {"gain_db": gains, "runs": runs}


def half_circuit(runs):
    """Core Y-parameters of one side, and the output node's admittance of one side."""
    source, injected = runs
    currents = np.array([[source["i1"], injected["i1"]], [source["i2"], injected["i2"]]])
    voltages = np.array([[source["v1"], injected["v1"]], [source["v2"], injected["v2"]]])
    core = 2 * currents @ np.linalg.inv(voltages)
    node = INJECTED_A / (injected["v2"] / 2)
    return core, node


def fit(measured):
    """Model parameters from the transistor runs at the fitted codes, lscale 1."""
    values = passives()
    coil = 1 / (OMEGA * values["lt"] / values["qt"] + 1j * OMEGA * values["lt"])
    tank = {}
    cores = {}
    for code in FIT_CODES:
        cores[code], node = half_circuit(measured["runs"][code])
        rest = node - coil
        tank[code] = (rest.imag / OMEGA, rest.real)

    # input network and transconductance from the core at code 0; rg takes what the real part
    # holds beyond omega_T*Ls, and turns negative where the gate wiring's capacitance shunts the input
    core = cores[FIT_CODES[0]]
    impedance = 1 / core[0, 0]
    reactance = OMEGA * values["ls"] - impedance.imag
    if reactance <= 0:
        raise DataError(f"the core's input reactance {impedance.imag:.1f} ohm leaves no Cgs with Ls")
    cgs = 1 / (OMEGA * reactance)
    gm = OMEGA * cgs * abs(core[1, 0] / core[0, 0])
    rg = impedance.real - gm / cgs * values["ls"]

    low, high = FIT_CODES
    span = high - low
    parameters = dict(values)
    parameters.update({
        "cgs": cgs,
        "gm": gm,
        "rg": rg,
        "c0": tank[low][0],
        "cu": (tank[high][0] - tank[low][0]) / span,
        "g0": tank[low][1],
        "gu": (tank[high][1] - tank[low][1]) / span,
        "fq": F_TONE,
    })
    return parameters


CARD_KEYS = ("rs", "lg", "qlg", "ls", "cgs", "gm", "rg", "lt", "qt", "c0", "cu", "g0", "gu", "fq")


def card(name, parameters, lscale):
    values = " ".join(f"{key}={parameters[key]:.9g}" for key in CARD_KEYS)
    return f".model {name} dubla_lna {values} lscale={lscale}"


def printed(parameters):
    return {
        "gm_ms": parameters["gm"] * 1e3,
        "cgs_ff": parameters["cgs"] * 1e15,
        "ft_ghz": parameters["gm"] / parameters["cgs"] / (2 * np.pi) / 1e9,
        "rg_ohm": parameters["rg"],
        "c0_pf": parameters["c0"] * 1e12,
        "cu_ff": parameters["cu"] * 1e15,
        "g0_ms": parameters["g0"] * 1e3,
        "gu_us": parameters["gu"] * 1e6,
    }


def read_model(folder, lscales):
    """Gain of the model in dB at every code, for each lscale."""
    gains = {lscale: [] for lscale in lscales}
    for code in range(16):
        path = Path(folder) / f"model_code{code}.dat"
        data = read_wrdata(path)
        for lscale in lscales:
            gains[lscale].append(float(20 * np.log10(abs(_vector(data, f"gain{tag(lscale)}", path)))))
    return gains


class Detector:
    """Detector level against tone amplitude, piecewise linear in dB between the measured points."""

    def __init__(self, amplitudes, levels):
        order = np.argsort(amplitudes)
        self.db = 20 * np.log10(np.asarray(amplitudes, dtype=float)[order])
        self.levels = np.asarray(levels, dtype=float)[order]
        if np.any(np.diff(self.levels) <= 0):
            raise DataError(f"the detector level does not rise with the tone: {list(self.levels)}")

    def slope(self, amplitude):
        """Volts per dB of the segment that holds the amplitude."""
        index = int(np.clip(np.searchsorted(self.db, 20 * np.log10(amplitude)), 1, self.db.size - 1))
        return (self.levels[index] - self.levels[index - 1]) / (self.db[index] - self.db[index - 1])

    def level(self, amplitude):
        db = 20 * np.log10(amplitude)
        if db < self.db[0]:
            return float(self.levels[0] + (db - self.db[0]) * self.slope(10 ** (self.db[0] / 20)))
        if db > self.db[-1]:
            return float(self.levels[-1] + (db - self.db[-1]) * self.slope(10 ** (self.db[-1] / 20)))
        return float(np.interp(db, self.db, self.levels))
