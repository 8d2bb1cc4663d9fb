#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py  model bench, block runs and model figures
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import balance_post                                       # noqa: E402
from paua import model                                    # noqa: E402
from paua.rawfile import run_plot                         # noqa: E402
from paua.spectrum import db, fit_phasor, phasors, resample  # noqa: E402

P_REF = -25.0
SWEEP_DBM = np.arange(-35.0, -14.5, 1.0)
DET_LEVELS = (-35.0, -25.0, -15.0)
DET_WINDOW = 100e-9
BUFFER_WINDOW = 1200e-9
PERIOD = 200e-9
CELL_SPAN = 0.1
PARALLEL = 2

ERROR_LINE = re.compile(r"^\s*(error|.*simulation\(s\) aborted|.*doanalyses:.*"
                        r"failed|.*timestep too small)", re.I | re.M)


# The kit's compact models are OSDI modules, which a deck run from its own
# folder must load itself.
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.tech/ngspice/osdi"
SPICEINIT = "set num_threads=1\n" + "".join(
    f"osdi '{OSDI / name}'\n"
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def inline(text, seen=()):
    """The deck body with its project includes pasted in."""
    out = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and not match[1].startswith("/"):
            path = ROOT / match[1]
            if path in seen:
                continue
            out.append(inline(path.read_text(), seen + (path,)))
        else:
            out.append(line)
    return "\n".join(out)


def set_param(text, name, value):
    pattern = re.compile(rf"(^\.param\b.*?\b{name}\s*=\s*)([^\s]+)", re.M | re.I)
    if not pattern.search(text):
        raise BenchError(f"deck has no .param {name}")
    return pattern.sub(lambda m: m[1] + f"{value:.6g}", text, count=1)


def write_deck(work, source, params=None, edit=None):
    """Run folder with the corner header, the netlist and the deck body."""
    work.mkdir(parents=True, exist_ok=True)
    title, _, body = source.read_text().partition("\n")
    body = inline(body)
    for name, value in (params or {}).items():
        body = set_param(body, name, value)
    if edit:
        body = edit(body)
    shutil.copy(os.environ["SIGNOFF_NETLIST"], work / "cells.spice")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    (work / "run.sp").write_text(
        f"{title}\n{header}\n.include cells.spice\n{body}\n")
    (work / ".spiceinit").write_text(SPICEINIT)
    return work


def simulate(work):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work,
                              stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    text = (work / "run.log").read_text(errors="replace")
    bad = ERROR_LINE.search(text)
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit {done.returncode}"
        raise BenchError(f"{work.name}: ngspice failed ({reason})")
    return work


def run_all(works):
    with ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(simulate, works))


def add_vectors(body):
    """Balance deck with the model's extra vectors saved and written."""
    extra = " v(det) v(xcore.grf_pa) v(rfp) v(rfn) v(outa) v(outb) v(vglo)"
    for pattern in (r"^save .*$", r"^write balance\.raw .*$"):
        body, count = re.subn(pattern, lambda m: m[0] + extra, body,
                              count=1, flags=re.M)
        if count != 1:
            raise BenchError(f"balance deck has no line {pattern}")
    return body


# ----------------------------------------------------------------------------
# Chain run, the balance deck's drive
# ----------------------------------------------------------------------------

def window_mean(plot, vector, start):
    return float(np.mean(resample(plot["time"], vector, start,
                                  balance_post.WINDOW)))


def chain_figures(work):
    plot = run_plot(str(work / "balance.raw"))
    off = balance_post.if_phasors(plot, balance_post.OFF)
    known = balance_post.if_phasors(plot, balance_post.KNOWN)
    normal = balance_post.if_phasors(plot, balance_post.NORMAL)

    injected = (balance_post.beat_phasor(plot, "v(vgrf)", balance_post.KNOWN)
                - balance_post.beat_phasor(plot, "v(vgrf)", balance_post.OFF))
    delivered = balance_post.beat_phasor(plot, "v(vgrf)", balance_post.NORMAL)
    beat = balance_post.beat_phasor(plot, "v(det)", balance_post.NORMAL)
    if abs(injected) < 1e-6 or abs(beat) < 1e-7:
        raise BenchError("the known injection or the detector beat is missing")

    gate = balance_post.window_phasors(
        plot, plot["v(xcore.grf_pa)"], balance_post.OFF, (900e6, 910e6))
    pins = balance_post.window_phasors(
        plot, plot["v(rfp)"] - plot["v(rfn)"], balance_post.OFF, (900e6, 910e6))
    core = balance_post.window_phasors(
        plot, plot["v(outa)"] - plot["v(outb)"], balance_post.OFF, (15e6, 25e6))
    effect = (known[2:] - off[2:]) / np.array([np.conj(injected), injected])

    # The transistors' two-tone figure is the balance deck's normal window:
    # the whole signal chain in normal mode at -25 dBm per tone with the
    # trimmed code, as in the two-tone case but without the register.
    achieved = db(np.abs(off[2:]) / np.abs(normal[2:])) - db(
        np.abs(off[:2]) / np.abs(normal[:2]))

    return {"off": off, "effect": effect, "beat": beat,
            "delivered": delivered, "achieved": achieved,
            "gate": float(np.mean(np.abs(gate))),
            "pins": float(np.mean(np.abs(pins))),
            "core_tone": float(np.mean(np.abs(core))),
            "vout": window_mean(plot, plot["v(outa)"], balance_post.OFF),
            "vgrf": window_mean(plot, plot["v(vgrf)"], balance_post.NORMAL),
            "vglo": window_mean(plot, plot["v(vglo)"], balance_post.NORMAL)}


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def buffer_b3(work):
    """IM3 of the buffer per IF tone cubed, both products."""
    plot = run_plot(str(work / "buffer.raw"))
    samples = resample(plot["time"], plot["v(ifp)"] - plot["v(ifn)"],
                       BUFFER_WINDOW, PERIOD)
    tones = phasors(samples, PERIOD, (15e6, 25e6, 5e6, 35e6), BUFFER_WINDOW)
    low, high, im_low, im_high = tones
    return (im_low / (low ** 2 * np.conj(high)),
            im_high / (high ** 2 * np.conj(low)))


def detector_shape(works, pins):
    conversion = []
    for work, level in zip(works, DET_LEVELS):
        plot = run_plot(str(work / "detector.raw"))
        beat = fit_phasor(plot["time"], plot["v(det)"], DET_WINDOW, PERIOD, 10e6)
        tone = pins * 10 ** ((level - P_REF) / 20)
        conversion.append(abs(beat) / tone ** 2)
    reference = conversion[DET_LEVELS.index(P_REF)]
    return [float(db(value / reference)) for value in conversion]


def cell_coefficients(work, center):
    data = np.loadtxt(work / "cell_sweep.txt")
    gate, current = data[:, 0] - center, data[:, 1]
    near = np.abs(gate) <= CELL_SPAN
    fit = np.polynomial.polynomial.polyfit(gate[near], current[near], 5)
    return fit[1], fit[2], fit[3]


def run_post(work, script):
    """A bench's post script on a run folder of this bench; its output."""
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    (work / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{work.name}: {script} failed: {done.stderr.strip()}")
    return done.stdout


def noise_terms(work):
    values = dict(re.findall(r"^(\w+) = (\S+)$", run_post(work, "noise_post.py"), re.M))
    try:
        return ((float(values["noise_out_a_nv"]) * 1e-9) ** 2,
                (float(values["noise_out_b_nv"]) * 1e-9) ** 2,
                10 ** (float(values["noise_conv_gain_db"]) / 20))
    except (KeyError, ValueError) as error:
        raise BenchError(f"noise post printed no {error}") from error


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def build_params(chain, b3, shape, cell, noise):
    source = model.source_amplitude(P_REF)
    off = chain["off"]
    tones = off[:2]
    buffer_low = b3[0] * tones[0] ** 2 * np.conj(tones[1])
    buffer_high = b3[1] * tones[1] ** 2 * np.conj(tones[0])
    core = off[2:] - np.array([buffer_low, buffer_high])
    a2 = chain["effect"] / tones
    a3 = core / (tones * 0.75 * chain["gate"] ** 2)

    def pair(value):
        return [float(abs(value)), float(np.degrees(np.angle(value)))]

    return {
        "generated_by": "benches/model/run.py, block runs at "
                        + os.environ.get("SIGNOFF_CORNER", "unknown corner"),
        "p_ref_dbm": P_REF,
        "gate_gain": chain["gate"] / source,
        "tone_gain_low": pair(tones[0] / source),
        "tone_gain_high": pair(tones[1] / source),
        "gm1": float(cell[0]), "gm2": float(cell[1]), "gm3": float(cell[2]),
        "a2_low": pair(a2[0]), "a2_high": pair(a2[1]),
        "a3_low": pair(a3[0]), "a3_high": pair(a3[1]),
        "buffer_b3_low": pair(b3[0]), "buffer_b3_high": pair(b3[1]),
        "det_conv": pair(chain["beat"] / source ** 2),
        "det_levels_dbm": list(DET_LEVELS),
        "det_shape_db": shape,
        "path_gain": pair(chain["delivered"] / chain["beat"]),
        "noise_out_a": noise[0], "noise_out_b": noise[1],
        "noise_gain": noise[2],
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--export", help="also write the parameters here")
    args = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    here = ROOT / "benches/model"

    # chain and noise first, the block runs take their levels from the chain
    chain_work = write_deck(folder / "chain", ROOT / "benches/balance.sp",
                            edit=add_vectors)
    noise_work = write_deck(folder / "noise", ROOT / "benches/noise.sp")
    run_all([chain_work, noise_work])
    chain = chain_figures(chain_work)

    # balance figures of the same chain run, printed for the stretch rows
    print(run_post(chain_work, "balance_post.py"), end="")
    noise = noise_terms(noise_work)

    works = [write_deck(folder / "buffer", here / "buffer.sp",
                        {"atone": chain["core_tone"] / 2, "vout": chain["vout"]}),
             write_deck(folder / "cell", here / "cell.sp",
                        {"vgrf": chain["vgrf"], "vglo": chain["vglo"],
                         "vout": chain["vout"]})]
    for level in DET_LEVELS:
        arf = chain["pins"] * 10 ** ((level - P_REF) / 20)
        works.append(write_deck(folder / f"detector_{-level:.0f}",
                                here / "detector.sp", {"arf": arf}))
    run_all(works)

    b3 = buffer_b3(works[0])
    cell = cell_coefficients(works[1], chain["vgrf"])
    shape = detector_shape(works[2:], chain["pins"])

    raw = build_params(chain, b3, shape, cell, noise)
    params = model.check_params(raw)
    text = json.dumps(raw, indent=2) + "\n"
    (folder / "params.json").write_text(text)
    if args.export:
        pathlib.Path(args.export).write_text(text)

    predicted = model.suppression_pair_db(params, P_REF)
    achieved = chain["achieved"]
    sweep = [model.suppression_db(params, level) for level in SWEEP_DBM]
    ratio = model.ratio(params, P_REF)
    static_ratio = cell[2] / cell[1]

    print(f"model_gate_mv = {1e3 * chain['gate']:.3f}")
    print(f"model_gm1_ma_v = {1e3 * cell[0]:.4f}")
    print(f"model_gm2_ma_v2 = {1e3 * cell[1]:.4f}")
    print(f"model_gm3_ma_v3 = {1e3 * cell[2]:.4f}")
    print(f"model_static_a3_a2 = {static_ratio:.4f}")
    for name, k in (("low", 0), ("high", 1)):
        effective = params[f"a3_{name}"] / params[f"a2_{name}"]
        print(f"model_a3_a2_{name} = {abs(effective):.4f}")
        print(f"model_a3_a2_{name}_deg = {np.degrees(np.angle(effective)):.2f}")
        print(f"model_ratio_{name} = {abs(ratio[k]):.4f}")
        print(f"model_ratio_{name}_deg = {np.degrees(np.angle(ratio[k])):.2f}")
        print(f"model_buffer_{name}_dbc = "
              f"{db(abs(params[f'buffer_b3_{name}'])) + 2 * db(abs(chain['off'][k])):.2f}")
        print(f"model_supp_{name}_db = {predicted[k]:.2f}")
        print(f"chain_supp_{name}_db = {achieved[k]:.2f}")
    print(f"model_det_conv = {abs(params['det_conv']):.5f}")
    for level, value in zip(DET_LEVELS, shape):
        print(f"model_det_shape_{-level:.0f}_db = {value:.3f}")
    print(f"model_path_gain = {abs(params['path_gain']):.4f}")
    print(f"model_path_deg = {np.degrees(np.angle(params['path_gain'])):.2f}")
    print(f"model_nf_dsb_db = {model.nf_dsb_db(params):.2f}")
    print(f"model_supp_db = {min(predicted):.2f}")
    print(f"chain_supp_db = {min(achieved):.2f}")
    print(f"supp_error_db = {abs(min(predicted) - min(achieved)):.2f}")
    print(f"supp_min_db = {min(sweep):.2f}")
    if not all(math.isfinite(value) for value in sweep):
        raise BenchError("model suppression is not finite over the sweep")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
