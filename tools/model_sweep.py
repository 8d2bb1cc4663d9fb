#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_sweep.py  model against transistor two-tone over the level
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from paua import model                                    # noqa: E402

LEVELS_DBM = (-35.0, -30.0, -25.0, -20.0, -15.0)
CORNER = "tt_1v80_27C"


def transistor_suppression(config, level):
    """Worse-product suppression of the two-tone case at one level."""
    command = ["signoff", "sim", config, "twotone", "--corner", CORNER,
               "--at", f"prf={level:g}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = re.findall(r"imd3_supp_db\s*=\s*(-?[\d.]+(?:e-?\d+)?)", done.stdout)
    if done.returncode != 0 or len(found) != 1:
        sys.exit(f"model_sweep: two-tone run at {level:g} dBm gave no "
                 f"single imd3_supp_db (exit {done.returncode})\n{done.stdout}"
                 f"{done.stderr}")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/paua.toml")
    parser.add_argument("--params", default="tests/cases/model/params_tt.json")
    args = parser.parse_args()
    params = model.load_params(ROOT / args.params)

    print(f"{'dBm':>6} {'transistors':>12} {'model':>8} {'error':>7}")
    worst = 0.0
    for level in LEVELS_DBM:
        measured = transistor_suppression(args.config, level)
        predicted = model.suppression_db(params, level)
        worst = max(worst, abs(predicted - measured))
        print(f"{level:6.1f} {measured:12.2f} {predicted:8.2f} "
              f"{predicted - measured:7.2f}", flush=True)
    print(f"sweep_error_max_db = {worst:.2f}")


if __name__ == "__main__":
    main()
