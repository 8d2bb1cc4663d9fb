#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# floor.py  two-tone case at tighter step and tolerance
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "tt_1v80_27C"
RUN = ROOT / "build" / "signoff" / "trim.sim.twotone" / "spec" / "twotone" / CORNER
FLOOR = ROOT / "build" / "floor" / CORNER
AGREEMENT_DB = 0.5
NAMES = ("imd3_off_low_dbc", "imd3_off_high_dbc",
         "imd3_on_low_dbc", "imd3_on_high_dbc")


def figures(text):
    found = dict(re.findall(r"^(\w+) = (-?[0-9.]+)$", text, re.MULTILINE))
    missing = [name for name in NAMES if name not in found]
    if missing:
        sys.exit(f"post script printed no {missing}")
    return {name: float(found[name]) for name in NAMES}


def post(folder):
    result = subprocess.run(
        [sys.executable, "benches/twotone_post.py"], cwd=ROOT, text=True,
        capture_output=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    if result.returncode != 0:
        sys.exit(f"post script failed:\n{result.stderr}")
    return figures(result.stdout)


def tighten(deck):
    """Half the maximum step and a tenth of every tolerance."""
    deck, steps = re.subn(r"^tran 25p 1000n 0 25p$", "tran 12.5p 1000n 0 12.5p",
                          deck, flags=re.MULTILINE)
    deck, options = re.subn(r"^option method=trap reltol=1e-5 vntol=1n abstol=1p$",
                            "option method=trap reltol=1e-6 vntol=0.1n abstol=0.1p",
                            deck, flags=re.MULTILINE)
    if steps != 1 or options != 1:
        sys.exit("twotone deck changed: the tran or option line was not found")
    return deck


def main():
    subprocess.run(["signoff", "sim", "tools/trim.toml", "twotone",
                    "--corner", CORNER], cwd=ROOT, check=True)
    nominal = post(RUN)

    if FLOOR.exists():
        shutil.rmtree(FLOOR)
    shutil.copytree(RUN, FLOOR, symlinks=True)
    (FLOOR / "twotone.raw").unlink()
    deck = FLOOR / "run.sp"
    deck.write_text(tighten(deck.read_text()))
    # the start-up file that signoff sim wrote loads the kit's OSDI models
    environment = {**os.environ, "PDK": "ihp-sg13g2",
                   "SPICE_USERINIT_DIR": str(RUN.parents[2] / "spice")}
    with open(FLOOR / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", str(deck)], cwd=FLOOR, check=True,
                       stdout=log, stderr=subprocess.STDOUT, env=environment)
    tight = post(FLOOR)

    worst = 0.0
    for name in NAMES:
        difference = tight[name] - nominal[name]
        worst = max(worst, abs(difference))
        print(f"{name:18s} nominal {nominal[name]:8.2f}  tight {tight[name]:8.2f}"
              f"  difference {difference:+.2f} dB")
    verdict = "agrees" if worst <= AGREEMENT_DB else "MISSES"
    print(f"floor: IMD3 {verdict} within {AGREEMENT_DB} dB (worst {worst:.2f} dB)")
    return 0 if worst <= AGREEMENT_DB else 1


if __name__ == "__main__":
    sys.exit(main())
