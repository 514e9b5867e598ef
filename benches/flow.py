#!/usr/bin/env python3
"""Flow bench: tune_fsm through the stock ORFS flow, then its violations and slack at both Liberty corners."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
LINE = re.compile(r"^(checks|timing)\s+(?:(\w+)\s+)?(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def parse(text):
    """Figures of flow/run.sh, keyed as ("checks", name) or (corner, name)."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        group, corner, name, value = match.groups()
        key = (corner if group == "timing" else "checks", name)
        if (group == "timing") != (corner is not None):
            raise BenchError(f"garbled line: {line!r}")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise BenchError(f"{group} {name} is not a number: {value!r}")
        figures[key] = number
    return figures


def figure(figures, group, name):
    try:
        return figures[(group, name)]
    except KeyError:
        raise BenchError(f"flow/run.sh printed no {group} {name}") from None


def summarise(figures):
    count = lambda name: int(figure(figures, "checks", name))
    if figure(figures, "checks", "design_is_routed") != 1:
        raise BenchError("the final database is not routed")
    drc = max(count("route_drc"), count("drc"))
    results = {"violations": drc + count("antenna") + count("unrouted")}
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            results[f"{kind}_slack_{corner}_ns"] = figure(figures, corner, f"{kind}_slack_ns")
    results["derate_pct"] = min(
        figure(figures, corner, f"derate_{side}_pct") for corner in CORNERS for side in ("late", "early")
    )
    results["cells"] = count("cells")
    for name in ("cmp_registers", "rst_n_unsynchronised_registers"):
        results[name] = count(name)
    results["core_area_um2"] = figure(figures, "checks", "core_area_um2")
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = folder / "work"
    run = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stderr[-3000:])
        raise BenchError(f"flow/run.sh failed with exit {run.returncode}, log in {folder / 'run.log'}")

    results = summarise(parse(run.stdout))
    for line in run.stdout.splitlines():
        if line.startswith("flow time:"):
            print(line)
    print(f"violations = {results['violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {results[f'setup_slack_{corner}_ns']:.4f}")
    for corner in CORNERS:
        print(f"hold_slack_{corner}_ns = {results[f'hold_slack_{corner}_ns']:.4f}")
    print(f"derate_pct = {results['derate_pct']:.2f}")
    print(f"cells = {results['cells']}")
    print(f"cmp_registers = {results['cmp_registers']}")
    print(f"rst_n_unsynchronised_registers = {results['rst_n_unsynchronised_registers']}")
    print(f"core_area_um2 = {results['core_area_um2']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"flow bench: {error}")
