import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_case(deck, folder):
    """One deck of tests/cases run in ngspice; a missing ngspice fails, never skips."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="session")
def rlc_run(tmp_path_factory):
    return run_case("rlc_ports.sp", tmp_path_factory.mktemp("rlc"))


@pytest.fixture(scope="session")
def rlc_grid_run(tmp_path_factory):
    return run_case("rlc_grid.sp", tmp_path_factory.mktemp("rlc_grid"))


# Listed misses: failing cases that stay in and are reported, without failing the run
KNOWN_MISSES = Path(__file__).parent / "known_misses.txt"


def pytest_collection_modifyitems(config, items):
    if not KNOWN_MISSES.is_file():
        return
    misses = {}
    for line in KNOWN_MISSES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            node, _, reason = line.partition(" ")
            misses[node] = reason.strip()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.nodeid]}", strict=False))
