#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py   recombination and decimation testbench in Icarus
# ==============================================================================
"""Prints failures of the 20 MS/s word, decimate_failures of the 5 MS/s word
and unknown_outputs summed over the main cases, and slip_failures of the Y1
slip case, which must be caught."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/decimate_taps.sv", "rtl/recombine.sv", "rtl/decimate.sv", "rtl/backend.sv",
           "rtl/tb/backend_tb.sv"]
CASES = ROOT / "tests" / "cases"
MAIN_CASES = ["sine", "full_scale", "small", "trimmed_pins", "extreme_pins", "bubbles", "reset",
              "decimated_sine", "largest_values", "pin_changes"]
SLIP_CASE = "slip_y1"
SUMMARY = re.compile(r"^case (.+): cycles (\d+), failures (\d+), decimate failures (\d+), "
                     r"unknown outputs (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def parse_summary(text):
    """Cycles, failures, decimate failures and unknown outputs from one
    testbench run."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} summary lines in the testbench output, 1 expected")
    return tuple(int(field) for field in found[0][1:])


def clock_lines(path):
    return sum(1 for line in path.read_text().splitlines() if line.strip() and not line.startswith("#"))


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{command[0]} exited with {result.returncode}: " + " | ".join(tail))
    return result.stdout


def run_case(image, name):
    path = CASES / f"logic_{name}.txt"
    if not path.is_file():
        raise BenchError(f"case file {path.relative_to(ROOT)} is missing")
    cycles, failures, decimated, unknown = parse_summary(run(["vvp", "-n", str(image), f"+case={path}"]))
    expected = clock_lines(path)
    if cycles != expected:
        raise BenchError(f"case {name}: {cycles} clocks compared, {expected} in the file")
    print(f"case {name:14s} {cycles:5d} clocks {failures:5d} failing {decimated:5d} decimated failing "
          f"{unknown:5d} unknown")
    return failures, decimated, unknown


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "backend_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *SOURCES])

    failures = decimated = unknown = 0
    for name in MAIN_CASES:
        case_failures, case_decimated, case_unknown = run_case(image, name)
        failures += case_failures
        decimated += case_decimated
        unknown += case_unknown
    slip_failures, _, _ = run_case(image, SLIP_CASE)

    print(f"failures = {failures}")
    print(f"decimate_failures = {decimated}")
    print(f"unknown_outputs = {unknown}")
    print(f"slip_failures = {slip_failures}")

    # a bench that passes the slipped stream cannot see a Y1 slip at all
    if slip_failures == 0:
        raise BenchError("the Y1 slip case passed, so the testbench does not see a slip")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"logic_bench: {error}")
