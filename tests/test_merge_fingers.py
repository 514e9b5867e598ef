import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NFET = "sky130_fd_pr__nfet_01v8"

EXTRACTED = f"""* NGSPICE file created from cell.ext
.subckt cell vss out in
X0 out in mid vss {NFET} ad=1.5 pd=10 as=0.8 ps=5 w=5 l=0.15
X1 mid in out vss {NFET} ad=0.7 pd=4 as=1.2 ps=8
+ w=5 l=0.15
X2 out in mid vss {NFET} ad=0 pd=0 as=0 ps=0 w=5 l=0.15
X3 out other mid vss {NFET} ad=0.3 pd=2 as=0.3 ps=2 w=5 l=0.15
X4 vss vss vss vss {NFET} ad=1 pd=6 as=1 ps=6 w=5 l=0.15
X5 vss vss vss vss {NFET} ad=1 pd=6 as=1 ps=6 w=5 l=0.15
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
C0 out vss 1.5f
.ends
"""

SCHEMATIC = ".subckt cell in out vss\n.ends cell\n"


def transistors(lines):
    found = {}
    for line in lines:
        device = merge_fingers.transistor(line)
        if device:
            found[device[0]] = device
    return found


def test_parallel_fingers_fold_into_one_device():
    _, body = merge_fingers.subckt(merge_fingers.logical_lines(EXTRACTED), "cell")
    lines, before, after = merge_fingers.merge(body)
    assert (before, after) == (6, 3)
    devices = transistors(lines)
    _, drain, gate, source, _, _, values = devices["X0"]
    assert (drain, gate, source) == ("out", "in", "mid")
    assert values["w"] == pytest.approx(15) and values["nf"] == 3
    # areas follow the nets, so the swapped finger's source area lands on the drain side
    assert values["ad"] == pytest.approx(1.5 + 1.2 + 0)
    assert values["as"] == pytest.approx(0.8 + 0.7 + 0)
    assert values["pd"] == pytest.approx(18) and values["ps"] == pytest.approx(9)


def test_other_gate_stays_apart_and_passives_pass_through():
    _, body = merge_fingers.subckt(merge_fingers.logical_lines(EXTRACTED), "cell")
    lines, _, _ = merge_fingers.merge(body)
    devices = transistors(lines)
    assert devices["X3"][6]["w"] == pytest.approx(5) and devices["X3"][6]["nf"] == 1
    assert "X6 out vss sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5" in lines
    assert "C0 out vss 1.5f" in lines


def test_shorted_dummies_keep_their_junction():
    _, body = merge_fingers.subckt(merge_fingers.logical_lines(EXTRACTED), "cell")
    lines, _, _ = merge_fingers.merge(body)
    values = transistors(lines)["X4"][6]
    assert values["nf"] == 2
    assert values["ad"] + values["as"] == pytest.approx(4)


def run(tmp_path, extracted, schematic):
    (tmp_path / "cell.spice").write_text(extracted)
    (tmp_path / "schematic.spice").write_text(schematic)
    return subprocess.run([sys.executable, str(SCRIPT), "cell", str(tmp_path / "cell.spice"),
                           str(tmp_path / "schematic.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


def test_ports_take_the_schematic_order(tmp_path):
    result = run(tmp_path, EXTRACTED, SCHEMATIC)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.spice").read_text()
    assert ".subckt cell in out vss\n" in text
    assert "6 transistors became 3" in text


@pytest.mark.parametrize("extracted, schematic", [
    (EXTRACTED, ".subckt cell in out vss vdd\n.ends\n"),
    (EXTRACTED.replace("w=5 l=0.15\nX2", "w=five l=0.15\nX2"), SCHEMATIC),
    (EXTRACTED.replace(".ends\n", ""), SCHEMATIC),
    ("* nothing here\n.subckt cell in out vss\nC0 out vss 1f\n.ends\n", SCHEMATIC),
])
def test_bad_input_fails(tmp_path, extracted, schematic):
    result = run(tmp_path, extracted, schematic)
    assert result.returncode == 1
    assert "merge_fingers:" in result.stderr


def test_missing_extraction_fails(tmp_path):
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, str(SCRIPT), "cell", str(tmp_path / "none.spice"),
                             str(tmp_path / "schematic.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "missing" in result.stderr


def test_named_inner_nets_are_required():
    body = ["X1 vgp vgn vr vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1",
            "C1 kick vss 1f"]
    assert merge_fingers.missing_nets("bias", body) == []
    assert merge_fingers.missing_nets("bias", body[:1]) == ["kick"]
    assert merge_fingers.missing_nets("comparator", body)[:2] == ["hold1", "hold2"]
    assert merge_fingers.missing_nets("cap_bank", []) == []


def test_low_threshold_fingers_fold():
    lines = [f"X{index} d g s vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=0.5"
             for index in range(2)]
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (2, 1)
    assert "w=2 " in merged[0] and "nf=2" in merged[0]
