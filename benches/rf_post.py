"""Figures of the rf bench from its sixteen per-code data sets."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dubla import rf  # noqa: E402
from dubla.spiceio import DataError, read_wrdata  # noqa: E402

CODES = range(16)
F_RF = 1.9e9
F_LOW = 0.1e9
F_HIGH = 10e9
SOURCE_OHM = 100.0


def in_band(freq):
    band = (freq >= F_LOW * (1 - 1e-6)) & (freq <= F_HIGH * (1 + 1e-6))
    if freq.min() > F_LOW * 1.01 or freq.max() < F_HIGH * 0.99:
        raise DataError(f"sweep {freq.min():.4g} to {freq.max():.4g} Hz does not span 0.1 to 10 GHz")
    return band


def code_figures(folder, code):
    ports = read_wrdata(folder / f"sp_code{code}.dat")
    bare = read_wrdata(folder / f"bare_code{code}.dat")
    gain = read_wrdata(folder / f"gain_code{code}.dat")
    noise = read_wrdata(folder / f"noise_code{code}.dat")
    for name, data, vector in (("gain", gain, "g"), ("noise", noise, "onoise_spectrum")):
        if vector not in data:
            raise DataError(f"{name}_code{code}.dat has no vector {vector}")

    freq = ports["frequency"]
    band = in_band(freq)
    s = rf.sparams_from_port_voltages(rf.port_voltages(ports))
    sdd, scc = rf.mixed_mode(s)
    k_dd, delta_dd = rf.rollett(sdd[band])
    k_cc, delta_cc = rf.rollett(scc[band])

    # the core's own two-port, with the mixer load outside its ports
    if not np.array_equal(bare["frequency"], freq):
        raise DataError(f"bare_code{code}.dat has another sweep than sp_code{code}.dat")
    s_bare = rf.sparams_from_port_voltages(rf.port_voltages(bare, prefix="u"))
    sdd_bare, scc_bare = rf.mixed_mode(s_bare)
    k_dd_bare, delta_dd_bare = rf.rollett(sdd_bare[band])
    k_cc_bare, delta_cc_bare = rf.rollett(scc_bare[band])

    temp_c = float(os.environ["SIGNOFF_TEMP"])
    g_rf = rf.at_frequency(gain["frequency"], gain["g"], F_RF)
    onoise_rf = rf.at_frequency(noise["frequency"], noise["onoise_spectrum"], F_RF)

    # S11 with 50 ohm ports beside the mixer load, and as in use with the mixer load alone
    s_rf = rf.at_frequency(freq, s, F_RF)[None, :, :]
    s11_ports = float(rf.s_db(rf.at_frequency(freq, sdd[:, 0, 0], F_RF)))
    s11_use = float(rf.s_db(rf.differential_s11(rf.open_ports(s_rf, [0, 1]))[0]))

    return {
        "s11_db": rf.worse_match(s11_ports, s11_use),
        "s11_ports_db": s11_ports,
        "s11_use_db": s11_use,
        "k_min_dd": float(k_dd.min()),
        "k_min_cc": float(k_cc.min()),
        "delta_max_dd": float(delta_dd.max()),
        "delta_max_cc": float(delta_cc.max()),
        "k_min_dd_bare": float(k_dd_bare.min()),
        "k_min_cc_bare": float(k_cc_bare.min()),
        "delta_max_dd_bare": float(delta_dd_bare.max()),
        "delta_max_cc_bare": float(delta_cc_bare.max()),
        "nf_db": float(rf.noise_figure_db(onoise_rf, g_rf, SOURCE_OHM, temp_c)),
        "gain_db": float(rf.gain_db(g_rf)),
        "f_peak": rf.peak_frequency(gain["frequency"], gain["g"]),
    }


def print_figures(figures):
    """Print every figure as name = value, once all of them are known to be finite."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise DataError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main():
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_TEMP" not in os.environ:
        raise DataError("SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    per_code = {code: code_figures(folder, code) for code in CODES}

    def column(name):
        return {code: figures[name] for code, figures in per_code.items()}

    s11, _ = rf.worst(column("s11_db"), largest=True)
    s11_ports, _ = rf.worst(column("s11_ports_db"), largest=True)
    s11_use, _ = rf.worst(column("s11_use_db"), largest=True)
    nf, _ = rf.worst(column("nf_db"), largest=True)
    gain_max, _ = rf.worst(column("gain_db"), largest=True)
    k_dd, _ = rf.worst(column("k_min_dd"), largest=False)
    k_cc, _ = rf.worst(column("k_min_cc"), largest=False)
    delta_dd, _ = rf.worst(column("delta_max_dd"), largest=True)
    delta_cc, _ = rf.worst(column("delta_max_cc"), largest=True)
    k_dd_bare, _ = rf.worst(column("k_min_dd_bare"), largest=False)
    k_cc_bare, _ = rf.worst(column("k_min_cc_bare"), largest=False)
    delta_dd_bare, _ = rf.worst(column("delta_max_dd_bare"), largest=True)
    delta_cc_bare, _ = rf.worst(column("delta_max_cc_bare"), largest=True)
    f_code0 = per_code[0]["f_peak"]
    f_code8 = per_code[8]["f_peak"]
    f_code15 = per_code[15]["f_peak"]

    figures = {
        "s11_db": s11,
        "s11_ports_db": s11_ports,
        "s11_use_db": s11_use,
        "k_min": min(k_dd, k_cc, k_dd_bare, k_cc_bare),
        "delta_max": max(delta_dd, delta_cc, delta_dd_bare, delta_cc_bare),
        "k_min_dd": k_dd,
        "k_min_cc": k_cc,
        "delta_max_dd": delta_dd,
        "delta_max_cc": delta_cc,
        "k_min_dd_bare": k_dd_bare,
        "k_min_cc_bare": k_cc_bare,
        "delta_max_dd_bare": delta_dd_bare,
        "delta_max_cc_bare": delta_cc_bare,
        "nf_db": nf,
        "gain_max_db": gain_max,
        "f_code0_ghz": f_code0 / 1e9,
        "f_code8_ghz": f_code8 / 1e9,
        "f_code15_ghz": f_code15 / 1e9,
        "range_lo_pct": 100.0 * (f_code15 / f_code8 - 1.0),
        "range_hi_pct": 100.0 * (f_code0 / f_code8 - 1.0),
    }
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (DataError, KeyError, ValueError) as error:
        print(f"rf_post: {error}", file=sys.stderr)
        sys.exit(1)
