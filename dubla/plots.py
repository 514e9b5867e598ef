"""Datasheet plots from bench outputs: calibration, modes, gain, S11 and noise of every code, and the tuning curve."""
import argparse
import json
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


def finish_match(figure, s11_axis, nf_axis, s11_label, title, output):
    for axis, label in ((s11_axis, s11_label), (nf_axis, "noise figure (dB)")):
        axis.axvline(1.9, color="k", lw=0.5, ls="--")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def match_and_noise(folder, output, title, temp_c=27.0):
    figure, (s11_axis, nf_axis) = plt.subplots(1, 2, figsize=(8, 3.6))
    for code in range(16):
        color = plt.cm.viridis(code / 15)
        ports = read_wrdata(Path(folder) / f"sp_code{code}.dat")
        freq = ports["frequency"]
        band = (freq > 1.0e9) & (freq < 3.0e9)
        s = rf.sparams_from_port_voltages(rf.port_voltages(ports))
        s11_use = rf.differential_s11(rf.open_ports(s[band], [0, 1]))
        s11_axis.plot(freq[band] / 1e9, rf.s_db(s11_use), lw=0.8, color=color)
        noise = read_wrdata(Path(folder) / f"noise_code{code}.dat")
        gain = read_wrdata(Path(folder) / f"gain_code{code}.dat")
        points = noise["frequency"]
        gains = np.array([rf.at_frequency(gain["frequency"], gain["g"], f) for f in points])
        nf_axis.plot(points / 1e9, rf.noise_figure_db(noise["onoise_spectrum"], gains, 100.0, temp_c),
                     lw=0.8, marker=".", color=color)
    finish_match(figure, s11_axis, nf_axis, "differential S11, mixer load alone (dB)", title, output)


def match_and_noise_se(folder, output, title, temp_c=27.0):
    """S11 at the pad with the mixer load alone, and the noise figure from 50 ohm, from make balun."""
    figure, (s11_axis, nf_axis) = plt.subplots(1, 2, figsize=(8, 3.6))
    for code in range(16):
        color = plt.cm.viridis(code / 15)
        sweep = read_wrdata(Path(folder) / f"sweep_code{code}.dat")
        noise = read_wrdata(Path(folder) / f"noise_sweep_code{code}.dat")
        if not np.allclose(noise["frequency"], sweep["frequency"], rtol=1e-9):
            raise DataError(f"noise_sweep_code{code}.dat has another sweep than sweep_code{code}.dat")
        z_pad = sweep["vpri"] / sweep["ipri"]
        freq = sweep["frequency"] / 1e9
        s11_axis.plot(freq, rf.s_db((z_pad - 50.0) / (z_pad + 50.0)), lw=0.8, color=color)
        nf_axis.plot(freq, rf.noise_figure_db(noise["onoise_spectrum"], sweep["g"], 50.0, temp_c),
                     lw=0.8, color=color)
    finish_match(figure, s11_axis, nf_axis, "S11 at pad rf, mixer load alone (dB)", title, output)


def tuning(folder, output, title, corners=("tt", "ss_hot", "ss_cold", "ff_cold")):
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(8, 5.5))
    codes = np.arange(16)
    for axis, corner in zip(axes.flat, corners):
        path = Path(folder) / corner / "model.json"
        if not path.is_file():
            raise DataError(f"{path}: no such file")
        report = json.loads(path.read_text())
        for lscale, style in (("0.9", ":"), ("1.0", "-"), ("1.1", "--")):
            axis.plot(codes, report["model_gain_db"][lscale], ls=style, color="C0", lw=1,
                      label=f"model, lscale {lscale}")
        axis.plot(codes, report["transistor_gain_db"], "o", color="C1", ms=3.5, label="transistors, lscale 1.0")
        axis.set_title(corner, fontsize=9)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("bank code")
        axis.set_xticks(range(0, 16, 3))
    for axis in axes[:, 0]:
        axis.set_ylabel("gain at 1.9 GHz (dB)")
    axes[0, 0].legend(fontsize=7, loc="lower center")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def modes(transient, output, title):
    data = read_wrdata(transient)
    time = data["time"] * 1e6
    vdd = float(np.max(data["v(en)"]))
    levels = {bit: data[f"v(code{bit})"] > 0.5 * vdd for bit in range(4)}
    code = sum(levels[bit].astype(int) << bit for bit in range(4))
    core = np.abs(data["l.xlsp.l1#branch"] + data["l.xlsn.l1#branch"]) * 1e3

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), height_ratios=[2, 2, 1.4])
    pins = ["en", "override", "recal", "bias_ok", "core_en", "done"]
    for index, pin in enumerate(pins):
        offset = 1.3 * (len(pins) - 1 - index)
        axes[0].plot(time, data[f"v({pin})"] / vdd + offset, lw=0.9)
        axes[0].text(time[0] - 0.02 * time[-1], offset + 0.3, pin, ha="right", fontsize=8)
    axes[0].set_yticks([])
    axes[1].step(time, code, where="post")
    axes[1].set_ylabel("code")
    axes[1].set_yticks(range(0, 16, 3))
    axes[1].grid(alpha=0.3)
    window = max(1, int(np.searchsorted(data["time"], data["time"][0] + 10e-9)))
    inner = slice(window // 2, len(time) - window // 2)
    axes[2].plot(time[inner], np.convolve(core, np.ones(window) / window, mode="same")[inner], lw=0.8)
    axes[2].set_ylabel("core mA")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dubla.plots")
    parser.add_argument("kind", choices=["calibration", "gain", "match", "match-se", "tuning", "modes"])
    parser.add_argument("source", help="transient.dat, the rf run's folder, or the model bench's")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        plot = {"calibration": calibration, "gain": gain_by_code, "match": match_and_noise,
                "match-se": match_and_noise_se, "tuning": tuning, "modes": modes}
        plot[args.kind](args.source, args.output, args.title)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
