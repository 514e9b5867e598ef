import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from dubla import rf
from dubla.spiceio import DataError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "rf_se.sp"
POST = ROOT / "benches" / "rf_se_post.py"
EMPTY_INCLUDES = ["spice/coils.spice", "benches/board.spice"]

F_RF = 1.9e9
W_RF = 2 * np.pi * F_RF
TEMP_C = 27.0
R_SOURCE = 50.0
ROOT_HALF = math.sqrt(0.5)

# the network of tests/cases/se_stand_in.spice
L_PRIMARY, L_HALF, K_PRIMARY, K_HALVES, C_CROSS = 2e-9, 1e-9, 0.75, 0.8, 40e-15
L_BOARD, R_CORE = 2e-9, 20.0
NODES = ["rf", "lgp", "lgn", "rfp", "rfn", "outp", "outn"]
PORTS = [0, 5, 6]


def bank_farad(code):
    return 100e-15 + 30e-15 * code


def winding_admittance(w):
    mutual = K_PRIMARY * math.sqrt(L_PRIMARY * L_HALF)
    inductance = np.array([[L_PRIMARY, mutual, mutual],
                           [mutual, L_HALF, K_HALVES * L_HALF],
                           [mutual, K_HALVES * L_HALF, L_HALF]])
    resistance = np.diag([W_RF * L_PRIMARY / 8, W_RF * L_HALF / 8, W_RF * L_HALF / 8])
    return np.linalg.inv(resistance + 1j * w * inductance)


def board_impedance(w):
    return 1j * w * L_BOARD + 2 * 3.14159265 * 1.9e9 * L_BOARD / 30


def nodal(freq, code, mixer):
    """Node admittance matrix of the stand-in; ground is left out."""
    index = {name: number for number, name in enumerate(NODES)}
    w = 2 * np.pi * freq
    y = np.zeros((len(NODES), len(NODES)), dtype=complex)

    def branch(a, b, admittance):
        y[index[a], index[a]] += admittance
        y[index[b], index[b]] += admittance
        y[index[a], index[b]] -= admittance
        y[index[b], index[a]] -= admittance

    # windings as (dotted end, other end), None for ground
    windings = [("rf", None), ("lgp", None), (None, "lgn")]
    coupled = winding_admittance(w)
    for k, ends_k in enumerate(windings):
        for j, ends_j in enumerate(windings):
            for node_k, sign_k in zip(ends_k, (1, -1)):
                for node_j, sign_j in zip(ends_j, (1, -1)):
                    if node_k and node_j:
                        y[index[node_k], index[node_j]] += sign_k * sign_j * coupled[k, j]

    branch("rf", "lgp", 1j * w * C_CROSS)
    branch("lgp", "rfp", 1 / board_impedance(w))
    branch("lgn", "rfn", 1 / board_impedance(w))
    branch("rfp", "outp", 1 / R_CORE)
    branch("rfn", "outn", 1 / R_CORE)
    branch("outp", "outn", 1j * w * bank_farad(code))
    if mixer:
        branch("outp", "outn", 1j * w * 1e-12 + 1 / 500)
    return y


def three_port(freq, code, mixer):
    """S of rf, outp and outn against 50 ohm, from the port impedance matrix."""
    s = np.empty((len(freq), 3, 3), dtype=complex)
    for number, f in enumerate(freq):
        z = np.linalg.inv(nodal(f, code, mixer))[np.ix_(PORTS, PORTS)]
        s[number] = (z - 50 * np.eye(3)) @ np.linalg.inv(z + 50 * np.eye(3))
    return s


def two_ports_by_admittance(freq, code, mixer):
    """Input-to-differential and input-to-common two-ports, transformed as admittances."""
    transform = np.array([[1, 0, 0], [0, ROOT_HALF, -ROOT_HALF], [0, ROOT_HALF, ROOT_HALF]])
    to_diff = np.empty((len(freq), 2, 2), dtype=complex)
    to_common = np.empty_like(to_diff)
    for number, f in enumerate(freq):
        z = np.linalg.inv(nodal(f, code, mixer))[np.ix_(PORTS, PORTS)]
        y = transform @ np.linalg.inv(z) @ transform.T
        s = (np.eye(3) - 50 * y) @ np.linalg.inv(np.eye(3) + 50 * y)
        to_diff[number] = s[np.ix_([0, 1], [0, 1])]
        to_common[number] = s[np.ix_([0, 2], [0, 2])]
    return to_diff, to_common


def source_run(freq, code):
    """Node voltages with 1 V EMF behind 50 ohm at rf and the mixer load on."""
    y = nodal(freq, code, mixer=True)
    y[0, 0] += 1 / R_SOURCE
    return np.linalg.solve(y, np.eye(len(NODES))[0] / R_SOURCE)


def expected_code(code, sweep):
    """Every figure that the post takes from one code, worked out on the nodal model."""
    w = W_RF
    v = source_run(F_RF, code)
    g = v[5] - v[6]
    i_in = (1 - v[0]) / R_SOURCE
    i_p = (v[1] - v[3]) / board_impedance(w)
    i_n = (v[2] - v[4]) / board_impedance(w)
    power_in = 0.5 * np.real(v[0] * np.conj(i_in))
    power_out = 0.5 * np.real(v[1] * np.conj(i_p) + v[2] * np.conj(i_n))

    # a passive network at one temperature: output noise is 4kT Re(Zout)
    y = nodal(F_RF, code, mixer=True)
    y[0, 0] += 1 / R_SOURCE
    drive = np.zeros(len(NODES))
    drive[5], drive[6] = 1, -1
    response = np.linalg.solve(y, drive)
    z_out = response[5] - response[6]
    factor = 1 + (TEMP_C + 273.15) / 290 * (np.real(z_out) / (R_SOURCE * abs(g) ** 2) - 1)

    z_pad = v[0] / i_in
    s11_ports = 20 * math.log10(abs(three_port([F_RF], code, True)[0, 0, 0]))
    s11_use = 20 * math.log10(abs((z_pad - 50) / (z_pad + 50)))
    figures = {
        "s11_db": max(s11_ports, s11_use),
        "s11_ports_db": s11_ports,
        "s11_use_db": s11_use,
        "gain_db": 20 * math.log10(abs(g)),
        "nf_db": 10 * math.log10(factor),
        "balun_loss_db": 10 * math.log10(power_in / power_out),
        "imbalance_db": 20 * math.log10(abs(v[3] / v[4])),
        "imbalance_deg": math.degrees(np.angle(-v[3] / v[4])),
        "pad_re_ohm": float(np.real(v[0] / i_in)),
    }
    for case, mixer in (("", True), ("_bare", False)):
        to_diff, to_common = two_ports_by_admittance(sweep, code, mixer)
        for mode, two_port in (("sd", to_diff), ("sc", to_common)):
            k, delta = rf.rollett(two_port)
            figures[f"k_min_{mode}{case}"] = k.min()
            figures[f"delta_max_{mode}{case}"] = delta.max()
    return figures


def peak_frequency(code):
    """Frequency of the largest gain, on a grid refined twice about its best point."""
    low, high = 1.0e9, 2.5e9
    for _ in range(3):
        grid = np.linspace(low, high, 401)
        gains = [abs(np.dot(source_run(f, code), np.eye(len(NODES))[5] - np.eye(len(NODES))[6]))
                 for f in grid]
        best = grid[int(np.argmax(gains))]
        step = grid[1] - grid[0]
        low, high = best - 2 * step, best + 2 * step
    return best


def run_post(folder, temp_c=TEMP_C):
    env = {"PATH": str(Path(sys.executable).parent) + ":/usr/bin:/bin",
           "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": str(temp_c)}
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="session")
def bench_run(tmp_path_factory):
    """The rf_se bench on the stand-in, run once in ngspice; a missing ngspice fails, never skips."""
    folder = tmp_path_factory.mktemp("rf_se")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for name in EMPTY_INCLUDES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("* left empty: the stand-in holds every part\n")
    shutil.copy(CASES / "se_stand_in.spice", folder / "spice" / "balun.spice")
    shutil.copy(BENCH, folder / "rf_se.sp")
    result = subprocess.run(["ngspice", "-b", "rf_se.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="session")
def expected(bench_run):
    sweep = read_wrdata(bench_run / "ports_code0.dat")["frequency"]
    return {code: expected_code(code, sweep) for code in range(16)}


def copy_run(source, target, rename=lambda code: code):
    target.mkdir()
    for path in source.glob("*_code*.dat"):
        stem, code = path.stem.split("_code")
        shutil.copy(path, target / f"{stem}_code{rename(int(code))}.dat")
    return target


# a balun known by hand: ideal, 1 to sqrt 2, centre tap grounded

IDEAL = np.array([[[0, ROOT_HALF, -ROOT_HALF],
                   [ROOT_HALF, -0.5, -0.5],
                   [-ROOT_HALF, -0.5, -0.5]]], dtype=complex)


def test_ideal_balun_by_hand():
    to_diff, to_common = rf.balun_mixed_mode(IDEAL)
    np.testing.assert_allclose(to_diff[0], [[0, 1], [1, 0]], atol=1e-12)
    np.testing.assert_allclose(to_common[0], [[0, 0], [0, -1]], atol=1e-12)


def test_ideal_balun_with_swapped_outputs_is_caught():
    swapped = IDEAL[:, [0, 2, 1], :][:, :, [0, 2, 1]]
    to_diff, _ = rf.balun_mixed_mode(swapped)
    assert not np.allclose(to_diff[0], [[0, 1], [1, 0]], atol=1e-3)


def test_ideal_balun_with_double_gain_is_caught():
    doubled = IDEAL.copy()
    doubled[:, 1:, 0] *= 2
    to_diff, _ = rf.balun_mixed_mode(doubled)
    assert not np.allclose(to_diff[0], [[0, 1], [1, 0]], atol=1e-3)


# the bench's port runs on the stand-in, against its nodal model

@pytest.mark.parametrize("code", [0, 8, 15])
@pytest.mark.parametrize("name, prefix, mixer", [("ports", "v", True), ("bare", "u", False)])
def test_three_port_from_the_bench(bench_run, code, name, prefix, mixer):
    data = read_wrdata(bench_run / f"{name}_code{code}.dat")
    s = rf.sparams_from_port_voltages(rf.port_voltages(data, ports=3, prefix=prefix))
    np.testing.assert_allclose(s, three_port(data["frequency"], code, mixer), atol=1e-6)


@pytest.mark.parametrize("code", [0, 8, 15])
def test_two_ports_against_the_admittance_route(bench_run, code):
    data = read_wrdata(bench_run / f"ports_code{code}.dat")
    to_diff, to_common = rf.balun_mixed_mode(rf.sparams_from_port_voltages(rf.port_voltages(data, ports=3)))
    expected_diff, expected_common = two_ports_by_admittance(data["frequency"], code, True)
    np.testing.assert_allclose(to_diff, expected_diff, atol=1e-6)
    np.testing.assert_allclose(to_common, expected_common, atol=1e-6)


def test_two_ports_against_scikit_rf(bench_run):
    data = read_wrdata(bench_run / "ports_code8.dat")
    s = rf.sparams_from_port_voltages(rf.port_voltages(data, ports=3))
    to_diff, to_common = rf.balun_mixed_mode(s)

    # scikit-rf pairs ports 0 and 1 and keeps port 2 single-ended: outputs first, input last
    network = rf.network(data["frequency"], s[:, [1, 2, 0], :][:, :, [1, 2, 0]])
    network.se2gmm(p=1)
    mixed = network.s
    np.testing.assert_allclose(to_diff, mixed[:, [2, 0], :][:, :, [2, 0]], atol=1e-9)
    np.testing.assert_allclose(to_common, mixed[:, [2, 1], :][:, :, [2, 1]], atol=1e-9)
    assert network.z0[0, 0] == pytest.approx(100) and network.z0[0, 1] == pytest.approx(25)


def test_swapped_output_port_is_caught(bench_run):
    data = read_wrdata(bench_run / "ports_code8.dat")
    v = rf.port_voltages(data, ports=3)[:, [0, 2, 1], :][:, :, [0, 2, 1]]
    to_diff, _ = rf.balun_mixed_mode(rf.sparams_from_port_voltages(v))
    expected_diff, _ = two_ports_by_admittance(data["frequency"], 8, True)
    assert not np.allclose(to_diff, expected_diff, atol=1e-3)


def test_one_point_at_exactly_the_carrier(bench_run):
    point = read_wrdata(bench_run / "point_code0.dat")
    noise = read_wrdata(bench_run / "noise_code0.dat")
    sweep = read_wrdata(bench_run / "ports_code0.dat")["frequency"]
    assert point["frequency"].tolist() == [F_RF]
    assert noise["frequency"][0] == F_RF
    # ngspice's decade grid from 0.1 GHz misses the carrier, hence the point run
    assert np.min(np.abs(sweep / F_RF - 1)) > 1e-3


# the bench's figures on the stand-in

def test_post_against_the_nodal_model(bench_run, expected):
    figures = printed(run_post(bench_run))

    def worst(name, pick):
        return pick(expected[code][name] for code in range(16))

    s11_code = max(range(16), key=lambda code: expected[code]["s11_db"])
    assert figures["s11_db"] == pytest.approx(expected[s11_code]["s11_db"], abs=1e-3)
    assert figures["s11_ports_db"] == pytest.approx(worst("s11_ports_db", max), abs=1e-3)
    assert figures["s11_use_db"] == pytest.approx(worst("s11_use_db", max), abs=1e-3)
    assert figures["nf_db"] == pytest.approx(worst("nf_db", max), abs=1e-3)
    assert figures["gain_max_db"] == pytest.approx(worst("gain_db", max), abs=1e-3)
    assert figures["balun_loss_db"] == pytest.approx(worst("balun_loss_db", max), abs=1e-3)
    assert figures["imbalance_db"] == pytest.approx(worst("imbalance_db", lambda x: max(abs(v) for v in x)),
                                                    abs=1e-4)
    assert figures["imbalance_deg"] == pytest.approx(worst("imbalance_deg", lambda x: max(abs(v) for v in x)),
                                                     abs=1e-3)
    assert figures["pad_re_ohm"] == pytest.approx(expected[s11_code]["pad_re_ohm"], abs=1e-3)
    assert figures["pad_re_min_ohm"] == pytest.approx(worst("pad_re_ohm", min), abs=1e-3)
    assert figures["pad_re_max_ohm"] == pytest.approx(worst("pad_re_ohm", max), abs=1e-3)
    for mode in ("sd", "sc", "sd_bare", "sc_bare"):
        assert figures[f"k_min_{mode}"] == pytest.approx(worst(f"k_min_{mode}", min), rel=1e-4)
        assert figures[f"delta_max_{mode}"] == pytest.approx(worst(f"delta_max_{mode}", max), abs=1e-4)
    assert figures["k_min"] == min(figures[f"k_min_{mode}"] for mode in ("sd", "sc", "sd_bare", "sc_bare"))
    assert figures["delta_max"] == max(figures[f"delta_max_{mode}"]
                                       for mode in ("sd", "sc", "sd_bare", "sc_bare"))
    for code in (0, 8, 15):
        assert figures[f"f_code{code}_ghz"] * 1e9 == pytest.approx(peak_frequency(code), rel=2e-3)


def test_post_takes_the_worst_in_either_order(bench_run, tmp_path):
    forward = printed(run_post(bench_run))
    reversed_run = copy_run(bench_run, tmp_path / "reversed", rename=lambda code: 15 - code)
    backward = printed(run_post(reversed_run))
    for name, value in forward.items():
        if name.startswith(("f_code", "range_")):
            continue
        assert backward[name] == value, name
    assert backward["f_code0_ghz"] == forward["f_code15_ghz"]
    assert backward["f_code15_ghz"] == forward["f_code0_ghz"]


def test_post_with_double_gain_is_caught(bench_run, tmp_path, expected):
    folder = copy_run(bench_run, tmp_path / "doubled")
    for code in range(16):
        path = folder / f"point_code{code}.dat"
        lines = path.read_text().splitlines()
        header = lines[0].split()
        columns = [number for number, name in enumerate(header) if name == "g"]
        values = lines[1].split()
        for column in columns:
            values[column] = repr(2 * float(values[column]))
        path.write_text(lines[0] + "\n " + " ".join(values) + "\n")
    figures = printed(run_post(folder))
    gain_max = max(expected[code]["gain_db"] for code in range(16))
    assert figures["gain_max_db"] == pytest.approx(gain_max + 20 * math.log10(2), abs=1e-3)
    assert figures["gain_max_db"] != pytest.approx(gain_max, abs=0.01)


# refused input

@pytest.mark.parametrize("stem", ["ports", "bare", "gain", "point", "noise"])
def test_post_refuses_a_missing_file(bench_run, tmp_path, stem):
    folder = copy_run(bench_run, tmp_path / "missing")
    (folder / f"{stem}_code7.dat").unlink()
    result = run_post(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{stem}_code7.dat" in result.stderr


def header_and_rows(text):
    lines = text.splitlines()
    return lines[0], lines[1:]


def short_rows(text):
    header, rows = header_and_rows(text)
    return "\n".join([header] + [" ".join(row.split()[:-1]) for row in rows]) + "\n"


def renamed_vector(text):
    header, rows = header_and_rows(text)
    names = header.split()
    names[1] = names[2] = "renamed"
    return "\n".join([" ".join(names)] + rows) + "\n"


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.splitlines()[0] + "\n",
    lambda text: text.replace("e+09", "e+0x", 1),
    short_rows,
    renamed_vector,
])
@pytest.mark.parametrize("stem", ["ports", "point", "gain"])
def test_post_refuses_a_garbled_file(bench_run, tmp_path, stem, garble):
    folder = copy_run(bench_run, tmp_path / "garbled")
    path = folder / f"{stem}_code3.dat"
    path.write_text(garble(path.read_text()))
    result = run_post(folder)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_refuses_a_run_without_the_carrier(bench_run, tmp_path):
    folder = copy_run(bench_run, tmp_path / "shifted")
    path = folder / "point_code5.dat"
    path.write_text(path.read_text().replace("1.90000000e+09", "1.91000000e+09", 1))
    assert run_post(folder).returncode != 0


def test_post_refuses_missing_settings(bench_run):
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("shape", [(5, 2, 2), (5, 4, 4), (5, 3, 2), (3, 3)])
def test_balun_mixed_mode_refuses_other_shapes(shape):
    with pytest.raises(DataError):
        rf.balun_mixed_mode(np.zeros(shape))


# balun figures known by hand

def test_balun_loss_by_hand():
    # 10 mW in, 2.5 mW out of each secondary pad
    assert rf.balun_loss_db(1.0, 0.02, 0.5, 0.01, -0.5, -0.01) == pytest.approx(10 * math.log10(2))
    assert rf.balun_loss_db(1.0, 0.02, 1.0, 0.01, -1.0, -0.01) == pytest.approx(0.0)


@pytest.mark.parametrize("args", [(1.0, 0.02, 1.0, 0.02, -1.0, -0.02), (1.0, -0.02, 0.5, 0.01, -0.5, -0.01),
                                  (1.0, 0.02, 0.5, -0.01, -0.5, 0.01), (1.0, 0.02, 0.5j, 0.01, -0.5j, -0.01)])
def test_balun_loss_refuses_impossible_powers(args):
    with pytest.raises(DataError):
        rf.balun_loss_db(*args)


def test_imbalance_by_hand():
    amplitude, phase = rf.imbalance(10 ** (1 / 20), -1.0)
    assert amplitude == pytest.approx(1.0) and phase == pytest.approx(0.0)
    amplitude, phase = rf.imbalance(np.exp(1j * math.radians(10)), -1.0)
    assert amplitude == pytest.approx(0.0) and phase == pytest.approx(10.0)
    amplitude, phase = rf.imbalance(1.0, -np.exp(1j * math.radians(10)))
    assert amplitude == pytest.approx(0.0) and phase == pytest.approx(-10.0)


def test_imbalance_refuses_a_dead_side():
    with pytest.raises(DataError):
        rf.imbalance(1.0, 0.0)


@pytest.mark.parametrize("figures", [{0: -1.2, 1: 0.8}, {0: 0.8, 1: -1.2}])
def test_worst_magnitude_in_either_order(figures):
    value, key = rf.worst_magnitude(figures)
    assert value == -1.2 and figures[key] == -1.2


@pytest.mark.parametrize("figures", [{0: 1.2, 1: -0.8}, {0: -0.8, 1: 1.2}])
def test_worst_magnitude_keeps_a_positive_sign(figures):
    assert rf.worst_magnitude(figures)[0] == 1.2


def test_worst_magnitude_refuses_nothing_and_nan():
    with pytest.raises(DataError):
        rf.worst_magnitude({})
    with pytest.raises(DataError):
        rf.worst_magnitude({0: float("nan"), 1: 1.0})
