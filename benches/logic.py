#!/usr/bin/env python3
"""Self-checking bench and reset test of tune_fsm in Icarus, as one command bench."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# each test, its sources after the RTL, and the figures it must print
TESTS = {
    "tb_tune_fsm": (["benches/hold_path.sv", "tests/rtl/tb_tune_fsm.sv"],
                    ["failures", "cases", "cases_startup", "cases_recal", "cases_override",
                     "cases_sleep", "cases_recal_in_search", "cases_dip", "cases_override_in_search",
                     "late_82", "longest_cycles", "longest_retrack_cycles"]),
    "tb_tune_fsm_reset": (["benches/hold_path.sv", "tests/rtl/tb_tune_fsm_reset.sv"],
                          ["unknown_outputs", "reset_failures", "resets"]),
}
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
FAILURES_SHOWN = 20


class BenchError(Exception):
    pass


def run_test(name, rtl, folder):
    sources, expected = TESTS[name]
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(binary), str(rtl)]
                              + [str(ROOT / source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name} did not compile:\n{compiled.stdout}{compiled.stderr}")

    # each test bounds its own searches by a count of clock cycles
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} stopped with status {result.returncode}:\n"
                         + "\n".join((result.stdout + result.stderr).splitlines()[-10:]))

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)} (log in {log})")

    # the first failing cases, for the reader of the bench's log
    failing = [line for line in result.stdout.splitlines()
               if line.startswith(("FAIL", "RESET FAIL", "UNKNOWN"))]
    for line in failing[:FAILURES_SHOWN]:
        print(f"{name}: {line}", file=sys.stderr)
    if len(failing) > FAILURES_SHOWN:
        print(f"{name}: {len(failing) - FAILURES_SHOWN} more failing cases in {log}", file=sys.stderr)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl/tune_fsm.sv",
                        help="the search logic to test (default: rtl/tune_fsm.sv)")
    parser.add_argument("--out", type=Path, help="working folder (default: $SIGNOFF_DIR or build/logic)")
    arguments = parser.parse_args()

    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            print(f"logic: {tool} is not on PATH", file=sys.stderr)
            return 1
    if not arguments.rtl.is_file():
        print(f"logic: no {arguments.rtl}", file=sys.stderr)
        return 1

    try:
        bench = run_test("tb_tune_fsm", arguments.rtl.resolve(), folder)
        reset = run_test("tb_tune_fsm_reset", arguments.rtl.resolve(), folder)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {bench['failures'] + reset['reset_failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    for name in TESTS["tb_tune_fsm"][1][1:]:
        print(f"{name} = {bench[name]}")
    print(f"resets = {reset['resets']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
