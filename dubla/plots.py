"""Datasheet plots from bench outputs: the calibration waveform and the gain of every code."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import rf  # noqa: E402
from .spiceio import DataError, read_wrdata  # noqa: E402


def calibration(transient, output, title):
    data = read_wrdata(transient)
    time = data["time"] * 1e6
    levels = {bit: data[f"v(code{bit})"] > 0.5 * np.max(data["v(done)"]) for bit in range(4)}
    code = sum(levels[bit].astype(int) << bit for bit in range(4))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(time, data["v(xdut.xanalog.vdet)"], label="vdet", lw=0.6, color="0.6")
    axes[0].plot(time, data["v(xdut.xanalog.xcmp.hold1)"], label="hold 1", lw=1)
    axes[0].plot(time, data["v(xdut.xanalog.xcmp.hold2)"], label="hold 2", lw=1)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[1].plot(time, data["v(xdut.trk1)"], label="trk1")
    axes[1].plot(time, data["v(xdut.trk2)"] + 2.2, label="trk2 (offset)")
    axes[1].plot(time, data["v(xdut.strobe)"] + 4.4, label="strobe (offset)")
    axes[1].plot(time, data["v(done)"] + 6.6, label="done (offset)")
    axes[1].set_yticks([])
    axes[1].legend(loc="upper left", fontsize=8)
    axes[2].step(time, code, where="post")
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def gain_by_code(folder, output, title):
    figure, axis = plt.subplots(figsize=(7, 4))
    for code in range(16):
        data = read_wrdata(Path(folder) / f"gain_code{code}.dat")
        band = (data["frequency"] > 1.4e9) & (data["frequency"] < 2.6e9)
        axis.plot(data["frequency"][band] / 1e9, rf.gain_db(data["g"][band]), lw=0.8,
                  color=plt.cm.viridis(code / 15))
    axis.axvline(1.9, color="k", lw=0.5, ls="--")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain from source EMF (dB)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dubla.plots")
    parser.add_argument("kind", choices=["calibration", "gain"])
    parser.add_argument("source", help="transient.dat, or the rf run's folder")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        if args.kind == "calibration":
            calibration(args.source, args.output, args.title)
        else:
            gain_by_code(args.source, args.output, args.title)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
