"""Input third-order intercept from the iip3 bench's two-tone transient."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dubla.spiceio import DataError, read_wrdata  # noqa: E402

TONES_HZ = (1.895e9, 1.905e9)
SOURCE_OHM = 100.0


def tone_amplitude(time, values, freq):
    """Peak amplitude at freq, which must sit on an exact bin of the record."""
    span = time[-1] - time[0] + (time[1] - time[0])
    cycles = freq * span
    if abs(cycles - round(cycles)) > 1e-3:
        raise DataError(f"{freq:.6g} Hz is not on a bin of a {span:.6g} s record")
    phase = np.exp(-2j * np.pi * freq * (time - time[0]))
    return 2.0 * abs(np.mean(values * phase))


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise DataError("SIGNOFF_DIR must be set")
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "iip3_tran.dat")
    for name in ("time", "vemf", "vout"):
        if name not in data:
            raise DataError(f"iip3_tran.dat has no vector {name}")
    time = data["time"]
    step = np.diff(time)
    if time.size < 1000 or np.ptp(step) > 1e-6 * step.mean():
        raise DataError("the record is short or not on a uniform time step")

    # the last point closes the period, so drop it
    time, emf, out = time[:-1], data["vemf"][:-1], data["vout"][:-1]

    low, high = TONES_HZ
    emf_peak = np.mean([tone_amplitude(time, emf, f) for f in TONES_HZ])
    pin_dbm = 10 * np.log10(emf_peak ** 2 / (8 * SOURCE_OHM) / 1e-3)
    fundamental = np.mean([tone_amplitude(time, out, f) for f in TONES_HZ])
    products = [tone_amplitude(time, out, 2 * low - high), tone_amplitude(time, out, 2 * high - low)]
    if min(products) <= 0 or fundamental <= 0:
        raise DataError("no tone or no third-order product in the output")

    # the larger product gives the lower intercept
    rejection_db = 20 * np.log10(fundamental / max(products))
    figures = {
        "iip3_dbm": pin_dbm + rejection_db / 2,
        "iip3_pin_dbm": pin_dbm,
        "iip3_gain_db": 20 * np.log10(fundamental / emf_peak),
        "im3_dbc": -rejection_db,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise DataError(f"{name} is not finite")
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (DataError, KeyError, ValueError) as error:
        print(f"iip3_post: {error}", file=sys.stderr)
        sys.exit(1)
