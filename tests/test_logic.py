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


# search_levels, the model bench's run of the logic
@pytest.fixture(scope="module")
def search_levels(icarus, tmp_path_factory):
    binary = tmp_path_factory.mktemp("search_levels") / "search_levels.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "search_levels", "-o", str(binary),
                    str(ROOT / "benches/search_levels.sv"), str(ROOT / "benches/hold_path.sv"),
                    str(ROOT / "rtl/tune_fsm.sv")], check=True)
    return binary


def levels_file(folder, peak, step=0.010, count=16):
    path = folder / f"peak_{peak}_{count}.txt"
    path.write_text("".join(f"{0.8 - step * abs(code - peak):.6f}\n" for code in range(count)))
    return path


def search(binary, *arguments):
    return subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)


@pytest.mark.parametrize("peak, cycles", [(10, 61), (4, 79), (0, 97), (15, 85), (8, 55)])
def test_search_levels_finds_peak(search_levels, tmp_path, peak, cycles):
    result = search(search_levels, f"+levels={levels_file(tmp_path, peak)}", "+offset_mv=2.5",
                    "+share=0.96")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [f"final_code = {peak}", f"cycles = {cycles}"]


def test_search_levels_offset_splits_small_steps(search_levels, tmp_path):
    # 3 mV steps against a 4 mV offset: every pair ties and the search stays at 8
    levels = levels_file(tmp_path, 12, step=0.003)
    result = search(search_levels, f"+levels={levels}", "+offset_mv=-4", "+share=0.96")
    assert figures(result.stdout) == {"final_code": 8, "cycles": 55}


@pytest.mark.parametrize("problem", ["short", "long", "garbled", "missing", "no_offset", "no_share"])
def test_search_levels_refuses_bad_input(search_levels, tmp_path, problem):
    levels = levels_file(tmp_path, 10, count={"short": 15, "long": 17}.get(problem, 16))
    if problem == "garbled":
        levels.write_text(levels.read_text().replace("0.790000", "0.79O000", 1))
    if problem == "missing":
        levels = tmp_path / "none.txt"
    arguments = [f"+levels={levels}", "+offset_mv=1", "+share=0.96"]
    arguments = [argument for argument in arguments
                 if not (problem == "no_offset" and "offset" in argument)
                 and not (problem == "no_share" and "share" in argument)]
    result = search(search_levels, *arguments)
    assert result.returncode != 0, result.stdout
    assert "final_code" not in result.stdout


STUB = """`timescale 1ns/1ps
module tune_fsm (input logic clk, rst_n, bias_ok, cmp, output logic [3:0] code,
                 output logic det_en, trk1, trk2, swap, strobe, done);
  assign code = 4'd8;
  assign {{det_en, trk1, trk2, swap, strobe}} = 5'b0;
  assign done = {done};
endmodule
"""


@pytest.mark.parametrize("done", ["1'b0", "1'bx"], ids=["never_done", "unknown_done"])
def test_search_levels_stops_on_a_stuck_search(icarus, tmp_path, done):
    stub = tmp_path / "tune_fsm.sv"
    stub.write_text(STUB.format(done=done))
    binary = tmp_path / "stuck.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "search_levels", "-o", str(binary),
                    str(ROOT / "benches/search_levels.sv"), str(ROOT / "benches/hold_path.sv"),
                    str(stub)], check=True)
    result = search(binary, f"+levels={levels_file(tmp_path, 10)}", "+offset_mv=0", "+share=0.96")
    assert result.returncode != 0, result.stdout
    assert "final_code" not in result.stdout
