#!/usr/bin/env python3
# ==============================================================================
# logic_flow.py   back end through ORFS, then timed at two corners
# ==============================================================================
"""Runs flow/run.sh into build/flow, counts the detailed router's violations,
times the routed block at the slow and the fast corner with a 5 % derate on
parasitics extracted for each, and prints the flow's design area and its
power estimate at the 20 MHz clock."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "backend" / "base"
LIBERTY = Path("libs.ref/sky130_fd_sc_hd/lib")
RULES = Path("libs.tech/openlane")
CORNERS = {
    "slow": (LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib", RULES / "rules.openrcx.sky130A.max.calibre"),
    "fast": (LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib", RULES / "rules.openrcx.sky130A.min.calibre"),
}

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"^corner (setup|hold) slack (-?\d+\.\d+)$", re.MULTILINE)
SLACK_LIMIT_NS = 1e3
AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 \d+(?:\.\d+)?% utilization\.$", re.MULTILINE)
POWER_SECTION = "finish report_power"
POWER_CORNER = re.compile(r"^Corner: (\w+)$")
POWER_TOTAL = re.compile(r"^Total\s+\S+\s+\S+\s+\S+\s+(\d+\.\d+e[-+]\d+)\s+100\.0%$")


class FlowError(RuntimeError):
    pass


def kit(relative):
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / relative


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
def route_violations(log_text, report_text):
    """Violations left by the last detailed routing iteration. The DRC report
    lists each one, and the two must agree."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type"))
    if listed != int(counts[-1]):
        raise FlowError(f"the route log counts {counts[-1]} violations, its DRC report lists {listed}")
    return int(counts[-1])


def slacks(text):
    """Setup and hold slack in ns from one timing session."""
    found = dict(SLACK.findall(text))
    if set(found) != {"setup", "hold"} or len(SLACK.findall(text)) != 2:
        raise FlowError("the timing session printed no single setup and hold slack")
    values = {kind: float(value) for kind, value in found.items()}
    # OpenSTA reports a huge slack when no path is timed
    if any(abs(value) > SLACK_LIMIT_NS for value in values.values()):
        raise FlowError("a slack is unbounded, so no path was timed")
    return values["setup"], values["hold"]


def design_area(text):
    """Standard-cell area in um^2 from the final report's log."""
    found = AREA.findall(text)
    if len(found) != 1:
        raise FlowError(f"{len(found)} design area lines in the final report, 1 expected")
    return float(found[0])


def power(text):
    """Total power in W at each corner of the final report's power section."""
    if POWER_SECTION not in text:
        raise FlowError("the final report has no power section")
    section = text.split(POWER_SECTION, 1)[1].split("=" * 20, 1)[0]
    totals, corner = {}, None
    for line in section.splitlines():
        line = line.strip()
        if POWER_CORNER.match(line):
            corner = POWER_CORNER.match(line).group(1)
        elif line.startswith("Total"):
            match = POWER_TOTAL.match(line)
            if corner is None or match is None or corner in totals:
                raise FlowError(f"unreadable power total: {line}")
            totals[corner] = float(match.group(1))
            corner = None
    if set(totals) != set(CORNERS):
        raise FlowError(f"power totals for {sorted(totals)}, expected {sorted(CORNERS)}")
    return totals


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT,
                                env={**os.environ, **(environment or {})})
    text = Path(log).read_text()
    if result.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-5:])
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}: {tail}")
    return text


def time_corner(name):
    liberty, rules = (kit(path) for path in CORNERS[name])
    for path in (liberty, rules):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    environment = {
        "STA_LIBERTY": str(liberty),
        "STA_RULES": str(rules),
        "STA_ODB": str(WORK / "results" / STAGE / "6_final.odb"),
        "STA_SDC": str(ROOT / "flow" / "constraint.sdc"),
        "STA_OUT": str(WORK / f"sta_{name}"),
    }
    text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "sta.tcl")],
               WORK / f"sta_{name}.log", environment)
    return slacks(text)


def main():
    start = time.monotonic()
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(WORK)], cwd=ROOT)
    if result.returncode != 0:
        raise FlowError("flow/run.sh failed")
    print(f"flow wall time {time.monotonic() - start:.0f} s")

    log = WORK / "logs" / STAGE / "5_2_route.log"
    report = WORK / "reports" / STAGE / "5_route_drc.rpt"
    final_log = WORK / "logs" / STAGE / "6_report.log"
    final_report = WORK / "reports" / STAGE / "6_finish.rpt"
    for path in (log, report, final_log, final_report):
        if not path.is_file():
            raise FlowError(f"{path.relative_to(ROOT)} is missing")
    violations = route_violations(log.read_text(), report.read_text())
    area = design_area(final_log.read_text())
    totals = power(final_report.read_text())

    figures = {}
    for name in CORNERS:
        figures[f"setup_slack_{name}_ns"], figures[f"hold_slack_{name}_ns"] = time_corner(name)

    print(f"route_violations = {violations}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"area_um2 = {area:.0f}")
    for name in CORNERS:
        print(f"power_{name}_mw = {1e3 * totals[name]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"logic_flow: {error}")
