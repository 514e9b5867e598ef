import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "sp_check_record.py"


def make_run(root, rf, sp):
    post = root / "dubla" / "spec" / "rf" / "tt"
    check = root / "dubla" / "spec" / "sp_check" / "tt"
    post.mkdir(parents=True)
    check.mkdir(parents=True)
    post.joinpath("post.log").write_text("".join(f"{name} = {value}\n" for name, value in rf.items()))
    check.joinpath("run.log").write_text("".join(f"{name} = {value}\n" for name, value in sp.items()))


def run(root):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), "dubla:tt"], capture_output=True, text=True)


def test_agreeing_run_passes(tmp_path):
    make_run(tmp_path, {"s11_ports_db": -11.5, "s11_use_db": -11.0},
             {"sp_s11_db": -11.52, "sp_s11_use_db": -10.95})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "agrees within 0.1 dB" in result.stdout


@pytest.mark.parametrize("rf, sp", [
    ({"s11_ports_db": -11.5, "s11_use_db": -11.0}, {"sp_s11_db": -11.5, "sp_s11_use_db": -10.8}),
    ({"s11_ports_db": -11.5, "s11_use_db": -11.0}, {"sp_s11_db": -11.7, "sp_s11_use_db": -11.0}),
])
def test_a_difference_over_the_limit_fails(tmp_path, rf, sp):
    make_run(tmp_path, rf, sp)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "FAILED" in result.stdout


def test_a_missing_figure_fails(tmp_path):
    make_run(tmp_path, {"s11_ports_db": -11.5}, {"sp_s11_db": -11.5, "sp_s11_use_db": -11.0})
    result = run(tmp_path)
    assert result.returncode == 1
    assert "s11_use_db" in result.stderr
