"""Figures of the balun bench: the single-ended path at 1.9 GHz, nominal and with kpri and cwind moved."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dubla import rf  # noqa: E402
from dubla.spiceio import DataError, read_wrdata  # noqa: E402
from rf_post import F_RF, print_figures  # noqa: E402
from rf_se_post import POINT_VECTORS, SOURCE_OHM, read  # noqa: E402

CODES = range(16)
CASES = {0: "", 1: "_kpri070", 2: "_cwind1p2"}


def code_figures(folder, case, code, temp_c):
    point = read(folder / f"point_case{case}_code{code}.dat", POINT_VECTORS)
    noise = read(folder / f"noise_case{case}_code{code}.dat", ["onoise_spectrum"])

    def at_rf(name):
        return rf.at_frequency(point["frequency"], point[name], F_RF)

    g = at_rf("g")
    z_pad = at_rf("vpri") / at_rf("ipri")
    amplitude_db, phase_deg = rf.imbalance(at_rf("vgatep"), at_rf("vgaten"))
    onoise = rf.at_frequency(noise["frequency"], noise["onoise_spectrum"], F_RF)
    return {
        "s11_use_db": float(rf.s_db((z_pad - SOURCE_OHM) / (z_pad + SOURCE_OHM))),
        "loss_db": float(rf.balun_loss_db(at_rf("vpri"), at_rf("ipri"), at_rf("vsecp"), at_rf("isecp"),
                                          at_rf("vsecn"), at_rf("isecn"))),
        "imbalance_db": float(amplitude_db),
        "imbalance_deg": float(phase_deg),
        "gain_db": float(rf.gain_db(g)),
        "nf_db": float(rf.noise_figure_db(onoise, g, SOURCE_OHM, temp_c)),
    }


def main():
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_TEMP" not in os.environ:
        raise DataError("SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    figures = {}
    for case, suffix in CASES.items():
        per_code = {code: code_figures(folder, case, code, temp_c) for code in CODES}

        def column(name):
            return {code: values[name] for code, values in per_code.items()}

        figures.update({
            f"s11_use_db{suffix}": rf.worst(column("s11_use_db"), largest=True)[0],
            f"loss_db{suffix}": rf.worst(column("loss_db"), largest=True)[0],
            f"imbalance_db{suffix}": abs(rf.worst_magnitude(column("imbalance_db"))[0]),
            f"imbalance_deg{suffix}": abs(rf.worst_magnitude(column("imbalance_deg"))[0]),
            f"gain_best_db{suffix}": rf.worst(column("gain_db"), largest=True)[0],
            f"gain_worst_db{suffix}": rf.worst(column("gain_db"), largest=False)[0],
            f"nf_db{suffix}": rf.worst(column("nf_db"), largest=True)[0],
        })
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (DataError, KeyError, ValueError) as error:
        print(f"balun_post: {error}", file=sys.stderr)
        sys.exit(1)
