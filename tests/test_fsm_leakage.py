import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/fsm_leakage.py"
SPEC = importlib.util.spec_from_file_location("fsm_leakage", SCRIPT)
leakage = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(leakage)


def corner(process, vdd, temp):
    return {"process": process, "vdd": vdd, "temp": temp}


@pytest.mark.parametrize("point, name", [
    (corner("tt", 1.8, 27), "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    (corner("ss", 1.62, 85), "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    (corner("ss", 1.62, -40), "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
    (corner("ff", 1.98, -40), "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
])
def test_nearest_liberty(point, name):
    assert leakage.nearest_liberty(point)[3].name == name


def test_liberty_sum_is_a_current():
    # inv_1 at tt and 25 C: 0.0053266820 nW averaged over its states, at 1.8 V
    liberty = leakage.CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    current = leakage.liberty_leakage_ua(liberty, 1.8, ["sky130_fd_sc_hd__inv_1"] * 2)
    assert current == pytest.approx(2 * 0.0053266820e-9 / 1.8 * 1e6, rel=1e-6)


# a hand-made yosys module: an inverter into a flop, one output tied low, one wire named twice
MODULE = {
    "ports": {"clk": {"direction": "input", "bits": [2]}, "d": {"direction": "input", "bits": [3]},
              "q": {"direction": "output", "bits": [4, "0"]}, "q_copy": {"direction": "output", "bits": [4]}},
    "cells": {
        "$inv": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [3], "Y": [5]}},
        "$flop": {"type": "sky130_fd_sc_hd__dfxtp_1", "connections": {"CLK": [2], "D": [5], "Q": [4]}},
    },
    "netnames": {"$auto": {"bits": [5]}, "clk": {"bits": [2]}, "d": {"bits": [3]}, "q": {"bits": [4, "0"]},
                 "q_copy": {"bits": [4]}, "inverted": {"bits": [5]}},
}


def test_netlist_follows_the_kit_pin_order():
    text, ports, cells, pins = leakage.spice_netlist(MODULE)
    lines = text.splitlines()
    assert lines[0] == ".subckt tune_fsm_gates clk d q_0 vdd vss"
    assert ports == [("clk", "input"), ("d", "input"), ("q_0", "output")]
    assert "x0 clk inverted vss vss vdd vdd q_0 sky130_fd_sc_hd__dfxtp_1" in lines
    assert "x1 d vss vss vdd vdd inverted sky130_fd_sc_hd__inv_1" in lines
    assert sorted(cells) == ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1"]


def test_netlist_refuses_an_unknown_bit():
    module = {**MODULE, "cells": {"$inv": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["x"], "Y": [5]}}}}
    with pytest.raises(leakage.LeakageError, match="left 'x'"):
        leakage.spice_netlist(module)


def test_netlist_refuses_a_cell_the_kit_lacks():
    module = {**MODULE, "cells": {"$inv": {"type": "sky130_fd_sc_hd__inv_99", "connections": {"A": [3], "Y": [5]}}}}
    with pytest.raises(leakage.LeakageError, match="no subcircuit"):
        leakage.spice_netlist(module)


def script(folder, path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(SCRIPT), "--corner", "tt", "--out", str(folder)],
                          env=environment | {"PATH": path}, capture_output=True, text=True)


def test_fails_without_yosys(tmp_path):
    # a PATH that holds ngspice alone
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").symlink_to(shutil.which("ngspice"))
    result = script(tmp_path / "run", str(tools))
    assert result.returncode != 0
    assert "yosys" in result.stderr
    assert "logic_leak_ua" not in result.stdout


def test_fails_without_ngspice(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "yosys").symlink_to(shutil.which("yosys"))
    result = script(tmp_path / "run", str(tools))
    assert result.returncode != 0
    assert "ngspice" in result.stderr
    assert "logic_leak_ua" not in result.stdout
