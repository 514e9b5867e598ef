import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import comparator_first as bench  # noqa: E402

VDD = 1.62
STROBE_AT = 800e-9


def drive_lines(*rows):
    return "period 12.0563\n" + "".join(f"{moment:.4f} {' '.join(bits)}\n" for moment, bits in rows)


# the search logic's drives from power-up, as first_step.sv prints them
def test_logic_raises_swap_before_the_first_strobe(tmp_path):
    waves = bench.drives({"folder": tmp_path})
    strobe_at = next(moment for moment, bit in waves["strobe"] if bit)
    settle_at = next(moment for moment, bit in waves["trk1"] if bit)
    swap_changes = [change for change in waves["swap"] if change[0] <= strobe_at]
    # swap rises with the settle, falls four cycles later and stays low to the first strobe
    assert swap_changes[1:] == [(settle_at, 1), (pytest.approx(settle_at + 4 / bench.CLOCK_HZ, abs=0.1e-9), 0)]
    assert strobe_at - settle_at == pytest.approx(43 / bench.CLOCK_HZ, abs=0.1e-9)


def test_waves_from_reads_changes():
    waves = bench.waves_from(drive_lines((6.028, "00000"), (283.316, "11100"), (331.54, "11000"),
                                         (765.556, "01001"), (801.724, "00011")))
    assert waves["swap"] == [(0.0, 0), (pytest.approx(283.316e-9), 1), (pytest.approx(331.54e-9), 0)]
    assert waves["strobe"] == [(0.0, 0), (pytest.approx(801.724e-9), 1)]
    assert waves["b0"] == [(0.0, 0), (pytest.approx(765.556e-9), 1)]


@pytest.mark.parametrize("text", [
    drive_lines((6.028, "00000"), (283.316, "11x00")),
    drive_lines((6.028, "0000")),
    drive_lines((6.028, "00000"), (283.316, "11000")),
    "period 12.0563\n",
])
def test_waves_from_refuses(text):
    with pytest.raises(bench.BenchError):
        bench.waves_from(text)


def transient(cmp_level, hold1=0.350, hold2=0.365, drop=()):
    time = np.linspace(0, STROBE_AT + 13e-9, 2001)
    after = time >= STROBE_AT
    data = {
        "time": time,
        "v(strobe)": np.where(after, VDD, 0.0),
        "v(swap)": np.zeros_like(time),
        "v(cmp)": np.where(time > STROBE_AT + 3e-9, cmp_level, VDD - cmp_level),
        "v(xdut.hold1)": np.full_like(time, hold1),
        "v(xdut.hold2)": np.full_like(time, hold2),
        "v(xdut.inp)": np.full_like(time, hold1),
        "v(xdut.inn)": np.full_like(time, hold2),
    }
    for name in drop:
        del data[name]
    return data


@pytest.mark.parametrize("cmp_level, wrong", [(0.0, 0), (VDD, 1), (VDD / 2, 1)])
def test_first_decision_counts_against_the_holds(cmp_level, wrong):
    result = bench.first_decision({"vdd": VDD}, transient(cmp_level), STROBE_AT)
    assert result["wrong"] == wrong
    assert result["held_mv"] == pytest.approx(15.0)
    assert result["inputs_mv"] == pytest.approx(15.0)


@pytest.mark.parametrize("data", [
    transient(0.0, hold1=0.365, hold2=0.350),
    transient(0.0, hold2=0.352),
    transient(0.0, drop=("v(cmp)",)),
])
def test_first_decision_refuses(data):
    with pytest.raises(bench.BenchError):
        bench.first_decision({"vdd": VDD}, data, STROBE_AT)


def test_first_decision_needs_the_sampling_edge():
    data = transient(0.0)
    keep = data["time"] < STROBE_AT + 10e-9
    data = {name: wave[keep] for name, wave in data.items()}
    with pytest.raises(bench.BenchError):
        bench.first_decision({"vdd": VDD}, data, STROBE_AT)
