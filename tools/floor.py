#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# floor.py  small products rerun at tighter step and tolerance
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import core                                               # noqa: E402
import path                                               # noqa: E402
import twotone_post                                       # noqa: E402
from blocks import BenchError, simulate                   # noqa: E402
from paua.rawfile import run_plot                         # noqa: E402

CORNER = "tt_1v80_27C"
OUT = ROOT / "build" / "floor"
AGREEMENT_DB = 0.5
SWEEP_LOW_DBM = -35.0


# ----------------------------------------------------------------------------
# Figures that each rerun is held to, in dB
# ----------------------------------------------------------------------------

def db(value):
    return 20 * np.log10(abs(value))


def twotone_figures(work):
    plot = run_plot(str(work / "twotone.raw"))
    values = {}
    for state, start in (("off", twotone_post.OFF), ("on", twotone_post.NORMAL)):
        lines = twotone_post.window_phasors(plot, start)
        values[f"imd3_{state}_low_dbc"] = db(lines[2] / lines[0])
        values[f"imd3_{state}_high_dbc"] = db(lines[3] / lines[1])
    return values


def core_figures(work):
    figures = core.core_figures(work)
    values = {}
    for window, tones, im3 in (("off", "tones", "im3_off"),
                               ("known", "tones_known", "im3_known")):
        for k, name in enumerate(("low", "high")):
            values[f"imd3_{window}_{name}_dbc"] = db(figures[im3][k] / figures[tones][k])
    return values


def detector_figures(work):
    return {"beat_db": db(path.detector_figures(work)["beat"])}


# ----------------------------------------------------------------------------
# Tight reruns
# ----------------------------------------------------------------------------

def tighten(deck):
    """Half the maximum step and a tenth of every tolerance."""
    deck, steps = re.subn(r"^tran 25p (\S+) 0 25p$", r"tran 12.5p \1 0 12.5p",
                          deck, flags=re.MULTILINE)
    deck, options = re.subn(r"^option method=trap reltol=(\S+) vntol=1n abstol=1p$",
                            lambda found: "option method=trap reltol="
                            f"{float(found[1]) / 10:g} vntol=0.1n abstol=0.1p",
                            deck, flags=re.MULTILINE)
    if steps != 1 or options != 1:
        raise BenchError("deck changed: its tran or option line was not found")
    return deck


def rerun(nominal, name, environment=None):
    tight = OUT / "tight" / name
    if tight.exists():
        shutil.rmtree(tight)
    shutil.copytree(nominal, tight, symlinks=True,
                    ignore=shutil.ignore_patterns("*.raw", "run.log"))
    deck = tight / "run.sp"
    deck.write_text(tighten(deck.read_text()))
    if environment is None:
        return simulate(tight)
    with open(tight / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=tight, check=True,
                       stdout=log, stderr=subprocess.STDOUT,
                       env={**os.environ, **environment})
    return tight


def signoff_sim(config, bench, out, *extra):
    command = ["signoff", "sim", config, bench, "--corner", CORNER,
               "-j", "1", "--out", str(out), *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # away from -25 dBm the two-tone rows' limits do not apply, so exit 1
    # only means a missed row there
    if done.returncode not in (0, 1):
        raise BenchError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    runs = sorted((out / "spec" / bench).glob(f"{CORNER}*"))
    if len(runs) != 1:
        raise BenchError(f"{out} holds {len(runs)} runs of {bench} at {CORNER}")
    return runs[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", help="also write the table here")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)

    # nominal runs: the model bench (its comparison at -25 dBm and its block
    # runs at -35 dBm) and the two-tone case at -35 dBm
    with ThreadPoolExecutor(2) as pool:
        model_job = pool.submit(signoff_sim, "signoff/paua.toml", "model",
                                OUT / "model")
        sweep_job = pool.submit(signoff_sim, "tools/trim.toml", "twotone",
                                OUT / "twotone_m35", "--at", f"prf={SWEEP_LOW_DBM:g}")
        model_run, sweep_run = model_job.result(), sweep_job.result()

    # the start-up file that signoff sim wrote loads the kit's OSDI models
    userinit = {"PDK": "ihp-sg13g2",
                "SPICE_USERINIT_DIR": str(OUT / "twotone_m35" / "spice")}
    cases = [("comparison at -25 dBm", model_run / "compare", twotone_figures, None),
             ("two-tone case at -35 dBm", sweep_run, twotone_figures, userinit),
             ("core run at -35 dBm", model_run / "core_35", core_figures, None),
             ("detector run at -35 dBm", model_run / "detector_m35",
              detector_figures, None)]
    with ThreadPoolExecutor(len(cases)) as pool:
        tights = list(pool.map(
            lambda case: rerun(case[1], case[1].name if case[3] is None
                               else "twotone_m35", case[3]), cases))

    lines, worst = [], 0.0
    for (title, nominal, figures, _), tight in zip(cases, tights):
        before, after = figures(nominal), figures(tight)
        lines.append(f"{title}, {nominal.relative_to(ROOT)}")
        for name, value in before.items():
            difference = after[name] - value
            worst = max(worst, abs(difference))
            lines.append(f"  {name:22s} nominal {value:8.2f}  tight {after[name]:8.2f}"
                         f"  difference {difference:+.2f} dB")
    verdict = "agrees" if worst <= AGREEMENT_DB else "MISSES"
    lines.append(f"floor: every figure {verdict} within {AGREEMENT_DB} dB "
                 f"(worst {worst:.2f} dB)")
    print("\n".join(lines))
    if args.record:
        header = ("# written by tools/floor.py (make floor) at "
                  f"{CORNER}: half the step and a tenth of the tolerances\n")
        pathlib.Path(args.record).write_text(header + "\n".join(lines) + "\n")
    return 0 if worst <= AGREEMENT_DB else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, subprocess.CalledProcessError) as error:
        sys.exit(f"floor: {error}")
