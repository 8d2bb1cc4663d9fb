#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# regbench.py  cocotb register bench, command bench of signoff
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "regbench"))

from runner import BenchError, run  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Run the cocotb bench of tcr.")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "tcr.sv"), help="register source")
    args = parser.parse_args()

    if os.environ.get("SIGNOFF_DIR"):
        work_dir = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "regbench"
    else:
        (ROOT / "scratch").mkdir(exist_ok=True)
        work_dir = pathlib.Path(tempfile.mkdtemp(prefix="regbench_", dir=ROOT / "scratch"))

    try:
        summary = run(work_dir, rtl=args.rtl)
    except BenchError as error:
        print(f"regbench: {error}", file=sys.stderr)
        return 1

    for check in summary["failed"]:
        print(f"failed: {check['name']}: {check['seen']}, expected {check['wanted']}")
    for code, supp_db in sorted(summary["suppression_db"].items()):
        print(f"model suppression with inj_off, mon_det, mon_bias at {code}: {supp_db:.2f} dB")
    print(f"checks = {summary['checks']}")
    print(f"failures = {summary['failures']}")
    print(f"modes_checked = {len(summary['modes_checked'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
