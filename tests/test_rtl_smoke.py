import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_search_smoke_cases(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    binary = tmp_path / "tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/tune_fsm.sv"),
                    str(ROOT / "tests/rtl/tb_tune_fsm_smoke.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    lines = result.stdout.splitlines()
    cases = [line for line in lines if line.startswith(("PASS ", "FAIL "))]
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(cases) >= 9, result.stdout
    assert not [line for line in cases if line.startswith("FAIL")], result.stdout
    assert "PASS all cases" in lines, result.stdout
