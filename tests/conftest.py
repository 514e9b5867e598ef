import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def rlc_run(tmp_path_factory):
    """The RLC deck run once in ngspice; a missing ngspice fails, never skips."""
    folder = tmp_path_factory.mktemp("rlc")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(CASES / "rlc_ports.sp")], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder
