import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches/search_levels.sv", ROOT / "benches/hold_path.sv"]


def figures(text):
    return {match.group(1): int(match.group(2))
            for match in re.finditer(r"^(\w+) = (-?\d+)$", text, re.MULTILINE)}


def compile_with(rtl, binary):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    subprocess.run(["iverilog", "-g2012", "-s", "search_levels", "-o", str(binary), *map(str, SOURCES), str(rtl)],
                   check=True)
    return binary


@pytest.fixture(scope="module")
def search_levels(tmp_path_factory):
    return compile_with(ROOT / "rtl/tune_fsm.sv", tmp_path_factory.mktemp("search_levels") / "search_levels.vvp")


def levels_file(folder, peak, step=0.010, count=16):
    path = folder / f"peak_{peak}_{count}.txt"
    path.write_text("".join(f"{0.8 - step * abs(code - peak):.6f}\n" for code in range(count)))
    return path


def search(binary, *arguments):
    return subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)


# start-up cycles from bias_ok, then each re-track's cycles from recal
@pytest.mark.parametrize("peak, cycles, from_0, from_15",
                         [(10, 64, 121, 86), (4, 85, 79, 128), (0, 106, 51, 149), (15, 92, 149, 51), (8, 57, 107, 100)])
def test_search_levels_finds_peak(search_levels, tmp_path, peak, cycles, from_0, from_15):
    result = search(search_levels, f"+levels={levels_file(tmp_path, peak)}", "+offset_mv=2.5", "+share=0.96")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        f"final_code = {peak}", f"cycles = {cycles}",
        f"retrack_from_0_code = {peak}", f"retrack_from_0_cycles = {from_0}",
        f"retrack_from_15_code = {peak}", f"retrack_from_15_cycles = {from_15}"]


def test_search_levels_offset_splits_small_steps(search_levels, tmp_path):
    # 3 mV steps against a 4 mV offset: every pair ties and each search stays where it starts
    levels = levels_file(tmp_path, 12, step=0.003)
    result = search(search_levels, f"+levels={levels}", "+offset_mv=-4", "+share=0.96")
    assert figures(result.stdout) == {"final_code": 8, "cycles": 57,
                                      "retrack_from_0_code": 0, "retrack_from_0_cycles": 51,
                                      "retrack_from_15_code": 15, "retrack_from_15_cycles": 51}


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
module tune_fsm (input logic clk, rst_n, en, override, input logic [3:0] code_in,
                 input logic recal, bias_ok, cmp, output logic [3:0] code,
                 output logic det_en, trk1, trk2, swap, strobe, done, core_en);
  logic [3:0] held = 4'd8;
  always @(posedge clk) if (override) held <= code_in;
  assign code = override ? code_in : held;
  assign {{det_en, trk1, trk2, swap, strobe}} = 5'b0;
  assign core_en = en;
  assign done = {done};
endmodule
"""


@pytest.mark.parametrize("done", ["1'b0", "1'bx"], ids=["never_done", "unknown_done"])
def test_search_levels_stops_on_a_stuck_search(tmp_path, done):
    stub = tmp_path / "tune_fsm.sv"
    stub.write_text(STUB.format(done=done))
    binary = compile_with(stub, tmp_path / "stuck.vvp")
    result = search(binary, f"+levels={levels_file(tmp_path, 10)}", "+offset_mv=0", "+share=0.96")
    assert result.returncode != 0, result.stdout
    assert "final_code" not in result.stdout


def test_search_levels_stops_when_recal_starts_nothing(tmp_path):
    # done always high: the start-up passes, and the recal from 0 must fail
    stub = tmp_path / "tune_fsm.sv"
    stub.write_text(STUB.format(done="1'b1"))
    binary = compile_with(stub, tmp_path / "deaf.vvp")
    result = search(binary, f"+levels={levels_file(tmp_path, 10)}", "+offset_mv=0", "+share=0.96")
    assert result.returncode != 0, result.stdout
    assert "final_code = 8" in result.stdout
    assert "retrack_from_0_code" not in result.stdout
    assert "recal from 0" in result.stdout + result.stderr
