"""Figures of the single-ended variant's rf bench from its sixteen per-code data sets."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dubla import rf  # noqa: E402
from dubla.spiceio import DataError, read_wrdata  # noqa: E402
from rf_post import F_RF, in_band, print_figures  # noqa: E402

CODES = range(16)
SOURCE_OHM = 50.0
POINT_VECTORS = ["g", "vpri", "ipri", "vsecp", "isecp", "vsecn", "isecn", "vgatep", "vgaten"]


def read(path, vectors):
    data = read_wrdata(path)
    missing = [name for name in vectors if name not in data]
    if missing:
        raise DataError(f"{path.name} has no vector {' '.join(missing)}")
    return data


def stability(data, prefix, band):
    """Least K and largest |Delta| to the differential and to the common-mode output."""
    s = rf.sparams_from_port_voltages(rf.port_voltages(data, ports=3, prefix=prefix))
    to_diff, to_common = rf.balun_mixed_mode(s[band])
    k_diff, delta_diff = rf.rollett(to_diff)
    k_common, delta_common = rf.rollett(to_common)
    return float(k_diff.min()), float(k_common.min()), float(delta_diff.max()), float(delta_common.max())


def code_figures(folder, code, temp_c):
    ports = read(folder / f"ports_code{code}.dat", [])
    bare = read(folder / f"bare_code{code}.dat", [])
    gain = read(folder / f"gain_code{code}.dat", ["g"])
    point = read(folder / f"point_code{code}.dat", POINT_VECTORS)
    noise = read(folder / f"noise_code{code}.dat", ["onoise_spectrum"])

    # stability over the sweep, mixer load inside and outside the two-port
    freq = ports["frequency"]
    band = in_band(freq)
    if not np.array_equal(bare["frequency"], freq):
        raise DataError(f"bare_code{code}.dat has another sweep than ports_code{code}.dat")
    figures = {}
    for case, data, prefix in (("", ports, "v"), ("_bare", bare, "u")):
        k_diff, k_common, delta_diff, delta_common = stability(data, prefix, band)
        figures[f"k_min_sd{case}"] = k_diff
        figures[f"k_min_sc{case}"] = k_common
        figures[f"delta_max_sd{case}"] = delta_diff
        figures[f"delta_max_sc{case}"] = delta_common

    # figures at 1.9 GHz, from the point run alone
    def at_rf(vector):
        return rf.at_frequency(point["frequency"], vector, F_RF)

    s_point = rf.sparams_from_port_voltages(rf.port_voltages(point, ports=3))
    g_rf = at_rf(point["g"])
    v_pad, i_pad = at_rf(point["vpri"]), at_rf(point["ipri"])
    amplitude_db, phase_deg = rf.imbalance(at_rf(point["vgatep"]), at_rf(point["vgaten"]))
    onoise_rf = rf.at_frequency(noise["frequency"], noise["onoise_spectrum"], F_RF)

    # S11 with 50 ohm ports beside the mixer load, and as in use with the mixer load alone
    s_rf = at_rf(s_point)[None, :, :]
    s11_ports = float(rf.s_db(s_rf[0, 0, 0]))
    s11_use = float(rf.s_db(rf.open_ports(s_rf, [0])[0, 0, 0]))
    figures.update({
        "s11_db": rf.worse_match(s11_ports, s11_use),
        "s11_ports_db": s11_ports,
        "s11_use_db": s11_use,
        "nf_db": float(rf.noise_figure_db(onoise_rf, g_rf, SOURCE_OHM, temp_c)),
        "gain_db": float(rf.gain_db(g_rf)),
        "balun_loss_db": float(rf.balun_loss_db(v_pad, i_pad, at_rf(point["vsecp"]), at_rf(point["isecp"]),
                                                at_rf(point["vsecn"]), at_rf(point["isecn"]))),
        "imbalance_db": float(amplitude_db),
        "imbalance_deg": float(phase_deg),
        "pad_re_ohm": float(np.real(v_pad / i_pad)),
        "f_peak": rf.peak_frequency(gain["frequency"], gain["g"]),
    })
    return figures


def tuning_figures(f_code0, f_code8, f_code15):
    return {
        "f_code0_ghz": f_code0 / 1e9,
        "f_code8_ghz": f_code8 / 1e9,
        "f_code15_ghz": f_code15 / 1e9,
        "range_lo_pct": 100.0 * (f_code15 / f_code8 - 1.0),
        "range_hi_pct": 100.0 * (f_code0 / f_code8 - 1.0),
    }


def main():
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_TEMP" not in os.environ:
        raise DataError("SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    per_code = {code: code_figures(folder, code, temp_c) for code in CODES}

    def column(name):
        return {code: figures[name] for code, figures in per_code.items()}

    def largest(name):
        return rf.worst(column(name), largest=True)[0]

    def least(name):
        return rf.worst(column(name), largest=False)[0]

    # the pad's real part is given at the code of the worst match
    s11, s11_code = rf.worst(column("s11_db"), largest=True)
    split = {
        "k_min_sd": least("k_min_sd"),
        "k_min_sc": least("k_min_sc"),
        "delta_max_sd": largest("delta_max_sd"),
        "delta_max_sc": largest("delta_max_sc"),
        "k_min_sd_bare": least("k_min_sd_bare"),
        "k_min_sc_bare": least("k_min_sc_bare"),
        "delta_max_sd_bare": largest("delta_max_sd_bare"),
        "delta_max_sc_bare": largest("delta_max_sc_bare"),
    }
    figures = {
        "s11_db": s11,
        "s11_ports_db": largest("s11_ports_db"),
        "s11_use_db": largest("s11_use_db"),
        "nf_db": largest("nf_db"),
        "k_min": min(value for name, value in split.items() if name.startswith("k_min")),
        "delta_max": max(value for name, value in split.items() if name.startswith("delta_max")),
        **split,
        "balun_loss_db": largest("balun_loss_db"),
        "imbalance_db": abs(rf.worst_magnitude(column("imbalance_db"))[0]),
        "imbalance_deg": abs(rf.worst_magnitude(column("imbalance_deg"))[0]),
        "pad_re_ohm": per_code[s11_code]["pad_re_ohm"],
        "pad_re_min_ohm": least("pad_re_ohm"),
        "pad_re_max_ohm": largest("pad_re_ohm"),
        "gain_max_db": largest("gain_db"),
        **tuning_figures(per_code[0]["f_peak"], per_code[8]["f_peak"], per_code[15]["f_peak"]),
    }
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (DataError, KeyError, ValueError) as error:
        print(f"rf_se_post: {error}", file=sys.stderr)
        sys.exit(1)
