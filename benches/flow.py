#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  routed tcr, route violations and worst slacks
# ----------------------------------------------------------------------------

import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLATFORM_LIB = "platforms/ihp-sg13g2/lib"
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# report parsers
# ----------------------------------------------------------------------------

def read_route_violations(path):
    """Violation count left by the detailed router, from its metrics file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no route metrics")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowReportError(f"{path}: no violation count")
    return count


def read_slacks(path):
    """Worst slack in ns of each check at each corner, from sta.tcl's report."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no timing report")
    slacks = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(setup|hold) (slow|fast) (\S+)", line.strip())
        if not match:
            raise FlowReportError(f"{path}:{number}: unread line '{line}'")
        check, corner, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"{path}:{number}: no number in '{line}'") from None
        # OpenSTA gives a huge slack where no path is timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowReportError(f"{path}:{number}: no timed path ({text})")
        if (check, corner) in slacks:
            raise FlowReportError(f"{path}:{number}: {check} {corner} twice")
        slacks[check, corner] = value
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowReportError(f"{path}: missing {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[check, corner] for corner in CORNERS)


# ----------------------------------------------------------------------------
# flow and timing runs
# ----------------------------------------------------------------------------

def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"flow.py: {command[0]} failed ({result.returncode}), see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("flow.py: FLOW_HOME is not set")
    if "SIGNOFF_DIR" in os.environ:
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    work.parent.mkdir(parents=True, exist_ok=True)
    run(["flow/run.sh", str(work)], work.parent / "flow_run.log")

    results = work / "results" / "ihp-sg13g2" / "tcr" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "tcr" / "base"
    libraries = pathlib.Path(flow_home) / PLATFORM_LIB
    needed = [results / "6_final.odb", results / "6_final.gds",
              results / "6_final.spef", libraries / SLOW_LIB, libraries / FAST_LIB]
    for path in needed:
        if not path.is_file() or path.stat().st_size == 0:
            sys.exit(f"flow.py: {path} is missing")

    # Routed design at both corners with the derated constraints
    report = work / "timing.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ,
               SLOW_LIB=str(libraries / SLOW_LIB),
               FAST_LIB=str(libraries / FAST_LIB),
               FINAL_ODB=str(results / "6_final.odb"),
               FINAL_SPEF=str(results / "6_final.spef"),
               TCR_SDC=str(ROOT / "flow" / "constraint.sdc"),
               TIMING_REPORT=str(report))
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2",
         "flow/sta.tcl"], work / "sta.log", env)

    try:
        violations = read_route_violations(logs / "5_2_route.json")
        slacks = read_slacks(report)
    except FlowReportError as error:
        sys.exit(f"flow.py: {error}")

    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check} slack at {corner}: {slacks[check, corner]:.4f} ns",
                  file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")


if __name__ == "__main__":
    main()
