import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "benches/logic.py"
SLIP = ROOT / "tests/faults/tune_fsm_search_slip.patch"


def figures(text):
    return {match.group(1): int(match.group(2))
            for match in re.finditer(r"^(\w+) = (-?\d+)$", text, re.MULTILINE)}


def run_logic(folder, rtl=None):
    command = [sys.executable, str(LOGIC), "--out", str(folder)]
    if rtl:
        command += ["--rtl", str(rtl)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"


def test_logic_bench_passes(icarus, tmp_path):
    result = run_logic(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["failures"] == 0, result.stderr
    assert found["unknown_outputs"] == 0, result.stderr
    assert found["cases"] > 1000
    for kind in ("startup", "recal", "override", "sleep", "recal_in_search", "dip",
                 "override_in_search"):
        assert found[f"cases_{kind}"] > 0, kind
    assert found["cases_recal"] >= 16 * 121
    assert found["resets"] >= 50
    assert found["longest_cycles"] <= 124


def test_logic_bench_catches_search_slip(icarus, tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(SLIP)], cwd=tmp_path, check=True,
                   capture_output=True)
    result = run_logic(tmp_path / "run", tmp_path / "rtl/tune_fsm.sv")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["failures"] > 0


def test_logic_bench_fails_on_garbled_rtl(icarus, tmp_path):
    source = (ROOT / "rtl/tune_fsm.sv").read_text()
    garbled = tmp_path / "tune_fsm.sv"
    garbled.write_text(source[: len(source) // 2])
    assert run_logic(tmp_path / "garbled", garbled).returncode != 0
    assert run_logic(tmp_path / "missing", tmp_path / "none.sv").returncode != 0
