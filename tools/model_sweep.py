#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_sweep.py  model against transistor two-tone over the level
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from paua import model                                    # noqa: E402

LEVELS_DBM = (-35.0, -30.0, -25.0, -20.0, -15.0)
CORNER = "tt_1v80_27C"


def transistor_suppression(config, level):
    """Worse-product suppression of the two-tone case at one level."""
    out = ROOT / "build" / "model_sweep" / f"prf_{level:g}"
    command = ["signoff", "sim", config, "twotone", "--corner", CORNER,
               "--at", f"prf={level:g}", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = re.findall(r"imd3_supp_db\s*=\s*(-?[\d.]+(?:e-?\d+)?)", done.stdout)
    # signoff sim exits 1 when a row is missed, and away from -25 dBm the
    # rows' limits do not apply; any other exit is a failed run
    if done.returncode not in (0, 1) or len(found) != 1:
        sys.exit(f"model_sweep: two-tone run at {level:g} dBm gave no "
                 f"single imd3_supp_db (exit {done.returncode})\n{done.stdout}"
                 f"{done.stderr}")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser()
    # the two-tone bench alone, without paua.toml's cold crossing rows
    parser.add_argument("--config", default="tools/trim.toml")
    parser.add_argument("--params", default="tests/cases/model/params_tt.json")
    parser.add_argument("--record", help="also write the table here")
    args = parser.parse_args()
    params = model.load_params(ROOT / args.params)

    with ThreadPoolExecutor(len(LEVELS_DBM)) as pool:
        measured_all = list(pool.map(
            lambda level: transistor_suppression(args.config, level), LEVELS_DBM))

    lines = [f"{'dBm':>6} {'transistors':>12} {'model':>8} {'error':>7}"]
    worst = 0.0
    for level, measured in zip(LEVELS_DBM, measured_all):
        predicted = model.suppression_db(params, level)
        worst = max(worst, abs(predicted - measured))
        lines.append(f"{level:6.1f} {measured:12.2f} {predicted:8.2f} "
                     f"{predicted - measured:7.2f}")
    lines.append(f"sweep_error_max_db = {worst:.2f}")
    print("\n".join(lines))
    if args.record:
        header = (f"# written by tools/model_sweep.py (make model-sweep): "
                  f"two-tone case at {CORNER} on {args.config}, "
                  f"model parameters {args.params}\n")
        pathlib.Path(args.record).write_text(header + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
