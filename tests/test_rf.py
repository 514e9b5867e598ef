import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dubla import rf
from dubla.spiceio import DataError, read_wrdata

CASES = Path(__file__).parent / "cases"
BENCHES = Path(__file__).parents[1] / "benches"

# the network of tests/cases/rlc_ports.sp
RSER, RDIFF, LDIFF, CDIFF, CCM = 20.0, 400.0, 4e-9, 1.754e-12, 0.5e-12
RSOURCE = 100.0
TEMP_C = 27.0

# the series RLC of tests/cases/rlc_grid.sp, tuned to 1.9 GHz
GRID_R, GRID_L, GRID_C = 40.0, 20e-9, 0.350835123415297e-12
F_RF = 1.9e9


def shunt_differential(freq):
    w = 2 * np.pi * freq
    rlc = 1 / (1 / RDIFF + 1 / (1j * w * LDIFF) + 1j * w * CDIFF)
    return 1 / (1 / rlc + 1j * w * CCM / 2)


def half_circuit_s(freq, mode):
    """S of the half circuit against 50 ohm: series RSER, then a shunt to ground."""
    w = 2 * np.pi * freq
    if mode == "dd":
        shunt = shunt_differential(freq) / 2
    else:
        shunt = 1 / (1j * w * CCM)
    a, b, c, d = 1 + RSER / shunt, RSER, 1 / shunt, 1.0
    z0 = 50.0
    den = a + b / z0 + c * z0 + d
    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = (a + b / z0 - c * z0 - d) / den
    s[:, 0, 1] = 2 * (a * d - b * c) / den
    s[:, 1, 0] = 2 / den
    s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / den
    return s


def gain_reference(freq):
    shunt = shunt_differential(freq)
    return shunt / (RSOURCE + 2 * RSER + shunt)


def series_rlc_s11(freq):
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    z = GRID_R + 1j * w * GRID_L + 1 / (1j * w * GRID_C)
    return (z - 50.0) / (z + 50.0)


def one_port_s11(data):
    return rf.sparams_from_port_voltages(rf.port_voltages(data, ports=1))[:, 0, 0]


# known answers

def test_resonance_of_the_gain(rlc_run):
    data = read_wrdata(rlc_run / "gain.dat")
    fine = np.linspace(1.5e9, 2.3e9, 80001)
    expected = fine[np.argmax(np.abs(gain_reference(fine)))]
    assert rf.peak_frequency(data["frequency"], data["g"]) == pytest.approx(expected, rel=2e-3)


def test_gain_at_resonance(rlc_run):
    data = read_wrdata(rlc_run / "gain.dat")
    measured = rf.gain_db(rf.at_frequency(data["frequency"], data["g"], 1.9e9))
    expected = rf.gain_db(gain_reference(np.array([1.9e9])))[0]
    assert measured == pytest.approx(expected, abs=0.01)


def test_mixed_mode_against_half_circuits(rlc_run):
    data = read_wrdata(rlc_run / "sp.dat")
    sdd, scc = rf.mixed_mode(rf.sparams_from_port_voltages(rf.port_voltages(data)))
    freq = data["frequency"]
    np.testing.assert_allclose(sdd, half_circuit_s(freq, "dd"), atol=1e-6)
    np.testing.assert_allclose(scc, half_circuit_s(freq, "cc"), atol=1e-6)


def test_rollett_of_a_lossy_passive_network(rlc_run):
    data = read_wrdata(rlc_run / "sp.dat")
    sdd, _ = rf.mixed_mode(rf.sparams_from_port_voltages(rf.port_voltages(data)))
    k, delta = rf.rollett(sdd)
    reference = rf.network(data["frequency"], sdd, z0=100.0)
    np.testing.assert_allclose(k, reference.stability, rtol=1e-9)
    assert np.all(k > 1) and np.all(delta < 1)


def test_noise_figure_of_the_resistors(rlc_run):
    gain = read_wrdata(rlc_run / "gain.dat")
    noise = read_wrdata(rlc_run / "noise.dat")
    g = np.array([rf.at_frequency(gain["frequency"], gain["g"], f) for f in noise["frequency"]])
    nf = rf.noise_figure_db(noise["onoise_spectrum"], g, RSOURCE, TEMP_C)
    # 20 ohm a side and 400 ohm across: F = 1 + (T/T0) (40 + 140^2/400) / 100
    expected = 10 * math.log10(1 + (TEMP_C + 273.15) / 290 * (2 * RSER + (RSOURCE + 2 * RSER) ** 2 / RDIFF) / RSOURCE)
    np.testing.assert_allclose(nf, expected, atol=0.01)


# a figure at 1.9 GHz comes from a point at 1.9 GHz, never from between two points

def sweep_lines(deck):
    """The sweeps of a deck's ac dec and noise lines: dec, points a decade, start, stop."""
    lines = [line.split() for line in Path(deck).read_text().splitlines()]
    ac = [line[1:] for line in lines if line[:2] == ["ac", "dec"]]
    noise = [line[-4:] for line in lines if line[:1] == ["noise"]]
    return ac, noise


def test_case_holds_the_rf_bench_sweeps():
    bench_ac, bench_noise = sweep_lines(BENCHES / "rf.sp")
    case_ac, case_noise = sweep_lines(CASES / "rlc_grid.sp")
    assert len(bench_ac) == 1 and len(bench_noise) == 1
    assert bench_ac[0] in case_ac and bench_noise[0] in case_noise


def test_rf_bench_sweeps_hold_every_noise_point(rlc_grid_run):
    sweep = read_wrdata(rlc_grid_run / "held.dat")["frequency"]
    noise = read_wrdata(rlc_grid_run / "noise.dat")["frequency"]
    assert noise.size == 9 and sweep.min() < 0.101e9 and sweep.max() > 9.9e9
    for frequency in (F_RF, *noise):
        assert np.min(np.abs(sweep - frequency)) <= 1e-6 * frequency
    assert np.min(np.abs(noise - F_RF)) <= 1e-6 * F_RF


def test_resonance_between_grid_points_is_refused(rlc_grid_run):
    data = read_wrdata(rlc_grid_run / "grid.dat")
    freq = data["frequency"]
    assert freq.min() < F_RF < freq.max()
    assert np.min(np.abs(freq - F_RF)) > 1e-3 * F_RF
    with pytest.raises(DataError):
        rf.at_frequency(freq, one_port_s11(data), F_RF)


@pytest.mark.parametrize("run", ["held.dat", "point.dat"])
def test_s11_at_a_point_of_the_run(rlc_grid_run, run):
    data = read_wrdata(rlc_grid_run / run)
    measured = rf.s_db(rf.at_frequency(data["frequency"], one_port_s11(data), F_RF))
    expected = rf.s_db(series_rlc_s11(F_RF))
    assert measured == pytest.approx(expected, abs=0.01)


def test_interpolation_between_grid_points_reads_better(rlc_grid_run):
    # a straight line between the points either side of the resonance cuts across the
    # S11 circle, which is why the measure refuses it
    data = read_wrdata(rlc_grid_run / "grid.dat")
    freq, s11 = data["frequency"], one_port_s11(data)
    above = int(np.searchsorted(freq, F_RF))
    share = (F_RF - freq[above - 1]) / (freq[above] - freq[above - 1])
    chord = s11[above - 1] + share * (s11[above] - s11[above - 1])
    assert rf.s_db(chord) < rf.s_db(series_rlc_s11(F_RF)) - 0.2


# the same checks catch a factor of 2, a swapped port and a missing sweep

def test_gain_off_by_two_is_caught(rlc_run):
    data = read_wrdata(rlc_run / "gain.dat")
    wrong = rf.gain_db(rf.at_frequency(data["frequency"], 2 * data["g"], 1.9e9))
    expected = rf.gain_db(gain_reference(np.array([1.9e9])))[0]
    assert wrong != pytest.approx(expected, abs=0.01)


def test_swapped_port_is_caught(rlc_run):
    data = read_wrdata(rlc_run / "sp.dat")
    v = rf.port_voltages(data)
    swapped = v[:, [2, 1, 0, 3], :][:, :, [2, 1, 0, 3]]
    sdd, _ = rf.mixed_mode(rf.sparams_from_port_voltages(swapped))
    assert not np.allclose(sdd, half_circuit_s(data["frequency"], "dd"), atol=1e-3)


def test_gain_sweep_that_misses_the_band_is_an_error(rlc_run):
    data = read_wrdata(rlc_run / "gain.dat")
    below = data["frequency"] < 1.5e9
    with pytest.raises(DataError):
        rf.at_frequency(data["frequency"][below], data["g"][below], 1.9e9)


def test_missing_port_run_is_an_error(rlc_run):
    data = read_wrdata(rlc_run / "sp.dat")
    del data["v43"]
    with pytest.raises(DataError):
        rf.port_voltages(data)


def test_port_runs_under_another_prefix(rlc_run):
    data = read_wrdata(rlc_run / "sp.dat")
    renamed = {("u" + name[1:] if name.startswith("v") else name): value for name, value in data.items()}
    np.testing.assert_array_equal(rf.port_voltages(renamed, prefix="u"), rf.port_voltages(data))
    with pytest.raises(DataError):
        rf.port_voltages(renamed)


def test_missing_sweep_file_is_an_error(tmp_path):
    with pytest.raises(DataError):
        read_wrdata(tmp_path / "gain.dat")


def test_peak_at_sweep_edge_is_an_error(rlc_run):
    data = read_wrdata(rlc_run / "gain.dat")
    upper = data["frequency"] > 2.0e9
    with pytest.raises(DataError):
        rf.peak_frequency(data["frequency"][upper], data["g"][upper])


# unreadable input

@pytest.mark.parametrize("text", ["", " frequency g g\n", " frequency g g\n 1e9 0.5\n",
                                  " frequency g g\n 1e9 0.5 x\n", "1e9 0.5 0.1\n",
                                  " frequency g g\n 1e9 nan 0\n"])
def test_garbled_file_is_an_error(tmp_path, text):
    path = tmp_path / "g.dat"
    path.write_text(text)
    with pytest.raises(DataError):
        read_wrdata(path)


def test_command_line_gain(rlc_run):
    result = subprocess.run([sys.executable, "-m", "dubla", "gain", str(rlc_run / "gain.dat"),
                             "--vector", "g", "--at", "1.9e9"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    expected = rf.gain_db(gain_reference(np.array([1.9e9])))[0]
    assert name == "gain_db" and float(value) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("text", [None, "", " frequency g g\n 1e9 1 x\n"])
def test_command_line_refuses_bad_input(tmp_path, text):
    path = tmp_path / "gain.dat"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, "-m", "dubla", "gain", str(path), "--vector", "g",
                             "--at", "1.9e9"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain_db" not in result.stdout
    assert "error" in result.stderr


@pytest.mark.parametrize("figures", [{0: -9.0, 1: -12.0}, {0: -12.0, 1: -9.0}])
def test_worst_picks_the_largest_in_either_order(figures):
    value, key = rf.worst(figures)
    assert value == -9.0 and figures[key] == -9.0


@pytest.mark.parametrize("figures", [{0: 1.3, 1: 1.1}, {0: 1.1, 1: 1.3}])
def test_worst_picks_the_least_in_either_order(figures):
    value, key = rf.worst(figures, largest=False)
    assert value == 1.1 and figures[key] == 1.1


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(DataError):
        rf.worst({})
    with pytest.raises(DataError):
        rf.worst({0: float("nan"), 1: 1.0})


def s_from_z(z, z0=50.0):
    identity = np.eye(z.shape[-1])
    return np.linalg.solve((z + z0 * identity).T, (z - z0 * identity).T).T


def test_open_port_of_a_tee_by_hand():
    # series 30 ohm, shunt 70 ohm, series 10 ohm: port 2 open leaves 100 ohm at port 1
    z = np.array([[30.0 + 70.0, 70.0], [70.0, 10.0 + 70.0]])
    s = s_from_z(z)[None, :, :]
    reduced = rf.open_ports(s, [0])
    assert reduced.shape == (1, 1, 1)
    assert reduced[0, 0, 0] == pytest.approx((100.0 - 50.0) / (100.0 + 50.0))


def test_open_outputs_of_a_four_port_keep_the_input_submatrix():
    w = 2 * np.pi * F_RF
    z = np.array([[60 + 1j * w * 3e-9, 10, 40, -5],
                  [10, 60 + 1j * w * 3e-9, -5, 40],
                  [40, -5, 250 + 1 / (1j * w * 1e-12), 30],
                  [-5, 40, 30, 250 + 1 / (1j * w * 1e-12)]], dtype=complex)
    reduced = rf.open_ports(s_from_z(z)[None, :, :], [0, 1])
    assert np.allclose(reduced[0], s_from_z(z[:2, :2]))

    # uncoupled pair of R to ground: the differential reflection is that of 2R against 100 ohm
    pair = rf.open_ports(s_from_z(np.diag([80.0, 80.0, 300.0, 300.0]).astype(complex))[None], [0, 1])
    assert rf.differential_s11(pair)[0] == pytest.approx((160.0 - 100.0) / (160.0 + 100.0))


def test_open_ports_refuses_an_open_network_and_bad_ports():
    with pytest.raises(DataError):
        rf.open_ports(np.eye(2)[None].astype(complex), [0])
    with pytest.raises(DataError):
        rf.open_ports(np.zeros((1, 2, 2), dtype=complex), [2])
    with pytest.raises(DataError):
        rf.open_ports(np.zeros((1, 2, 2), dtype=complex), [0, 0])


@pytest.mark.parametrize("pair", [(-11.6, -11.0), (-11.0, -11.6)])
def test_worse_match_in_either_order(pair):
    assert rf.worse_match(*pair) == -11.0


def test_worse_match_refuses_nan():
    with pytest.raises(DataError):
        rf.worse_match(-11.0, float("nan"))
