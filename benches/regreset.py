#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# regreset.py  Icarus reset test of tcr, command bench of signoff
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "regreset" / "tb_regreset.sv"


def fail(message):
    print(f"regreset: {message}", file=sys.stderr)
    return 1


def main():
    parser = argparse.ArgumentParser(description="Count unknown tcr outputs after reset.")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "tcr.sv"), help="register source")
    parser.add_argument("--work", help="folder for the build and log")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            return fail(f"{tool} not found")

    if args.work:
        work_dir = pathlib.Path(args.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work_dir = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "regreset"
    else:
        (ROOT / "scratch").mkdir(exist_ok=True)
        work_dir = pathlib.Path(tempfile.mkdtemp(prefix="regreset_", dir=ROOT / "scratch"))
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / "tb_regreset.vvp"
    image.unlink(missing_ok=True)

    # build
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "tb_regreset",
         str(pathlib.Path(args.rtl).resolve()), str(TESTBENCH)],
        capture_output=True, text=True)
    (work_dir / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        return fail(f"iverilog failed:\n{build.stderr}")

    # simulate
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work_dir)
    (work_dir / "sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        return fail(f"vvp exited with {sim.returncode}:\n{sim.stdout}{sim.stderr}")
    if "$finish called" not in sim.stdout + sim.stderr:
        return fail("the simulation did not reach $finish")

    counts = {}
    for name in ("unknown_before_reset", "unknown_outputs"):
        match = re.search(rf"^{name} = (\d+)$", sim.stdout, re.MULTILINE)
        if match is None:
            return fail(f"no '{name}' line in the simulation output")
        counts[name] = int(match.group(1))

    # A start with no unknown output would make the test blind.
    if counts["unknown_before_reset"] == 0:
        return fail("no output was unknown before reset, so the start state was not unknown")

    print(f"unknown_before_reset = {counts['unknown_before_reset']}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
