#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core.py  input network and core block runs
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from blocks import (ROOT, WINDOW, BenchError, echoed, folder,  # noqa: E402
                    load, run_all, simulate, sine_phase_deg, window_mean,
                    window_phasors, write_deck)
from paua.spectrum import db, resample, source_amplitude     # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import balance_post                                          # noqa: E402

HERE = ROOT / "benches/model"
P_REF = -25.0
SWEEP_LEVELS = (-35.0, -15.0)

RF = (900e6, 910e6)
TONES = (15e6, 25e6)
PRODUCTS = (5e6, 35e6)
BEAT = 10e6
IM3_RF = 890e6
LO = 885e6
NEAR_LO = tuple(1e6 * f for f in range(860, 935, 5) if f != 885)

# windows: injection off, known injection
OFF, KNOWN = 400e-9, 1050e-9

def rf_width():
    """Width of one RF device, from the schematic."""
    text = (ROOT / "cells/mix_core.spice").read_text()
    found = re.search(r"^Xrf_pa\s.*?\bw=([0-9.]+)u", text, re.M)
    if not found:
        raise BenchError("no width for Xrf_pa in cells/mix_core.spice")
    return float(found[1]) * 1e-6


GATES = ("v(xcore.grf_pa)", "v(xcore.grf_pb)",
         "v(xcore.grf_na)", "v(xcore.grf_nb)")
RF_CURRENT = "i(@n.xcore.xrf_pa.nsg13_hv_nmos[ids])"
VECTORS = ("v(ifp)", "v(ifn)", "v(vgrf)", "v(outa)", "v(outb)", "v(rfp)",
           "v(rfn)", "v(vref)", "v(vglo)", RF_CURRENT) + GATES


# ----------------------------------------------------------------------------
# Input network
# ----------------------------------------------------------------------------

def input_network(work: pathlib.Path, vgrf: float) -> dict:
    simulate(write_deck(work, HERE / "input.sp", {"vgrf": vgrf}))
    parts = [f"{kind}_{frequency}_{part}" for kind in ("pin", "gate")
             for frequency in (900, 910) for part in ("re", "im")]
    values = echoed(work, parts + ["vref", "vglo", "vgrf", "vbd"])

    def phasor(kind):
        return np.array([complex(values[f"{kind}_{frequency}_re"],
                                 values[f"{kind}_{frequency}_im"])
                         for frequency in (900, 910)])

    pins, gates = phasor("pin"), phasor("gate")
    if not (np.all(np.abs(pins) > 1e-3) and np.all(np.abs(gates) > 1e-3)):
        raise BenchError(f"{work.name}: no RF reaches the pins or the gates")
    return {"pins": pins, "gates": gates,
            "vref": values["vref"], "vglo": values["vglo"],
            "vgrf": values["vgrf"], "vbd": values["vbd"]}


# ----------------------------------------------------------------------------
# Core run
# ----------------------------------------------------------------------------

def level_name(level_dbm):
    return f"core_{-level_dbm:g}".replace(".", "p").replace("-", "m")


def core_deck(work: pathlib.Path, vgrf: float, pins: np.ndarray,
              level_dbm: float) -> pathlib.Path:
    # The whole circuit's source is SIN(0 s f), the cosine phasor -j s.
    drive = -1j * source_amplitude(level_dbm) * np.asarray(pins)
    params = {"vgrf": vgrf,
              "arf1": abs(drive[0]), "phrf1": sine_phase_deg(drive[0]),
              "arf2": abs(drive[1]), "phrf2": sine_phase_deg(drive[1])}
    return write_deck(work / level_name(level_dbm), HERE / "core.sp", params)


def lo_free_phasor(plot, signal, start, frequency):
    """Phasor of a line near the LO line, with the LO line's settle fitted out.

    The RF device carries 0.4 mA at the LO, and its slow settle leaks about
    5 nA into 880 and 890 MHz under a plain Hann window, which swamps the
    gm3 product at -35 dBm. The weighted fit gives the LO line a quadratic
    envelope instead.
    """
    points = 16384
    grid = start + WINDOW * np.arange(points) / points
    samples = resample(plot["time"], signal, start, WINDOW, points=points)
    span = (grid - start) / WINDOW - 0.5
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    weight = np.sqrt(hann)
    columns = [np.ones(points)]
    for order in range(3):
        columns += [span ** order * np.cos(2 * np.pi * LO * grid),
                    span ** order * np.sin(2 * np.pi * LO * grid)]
    first = len(columns)
    for line in NEAR_LO:
        columns += [np.cos(2 * np.pi * line * grid),
                    np.sin(2 * np.pi * line * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns) * weight[:, None],
                                   samples * weight, rcond=None)
    k = first + 2 * NEAR_LO.index(frequency)
    return complex(solution[k], -solution[k + 1])


def core_figures(work: pathlib.Path) -> dict:
    try:
        return read_core(work)
    except (OSError, ValueError) as error:
        raise BenchError(f"{work.name}: {error}") from error


def read_core(work):
    plot = load(work, "core.raw", VECTORS)

    def at(name, start, frequencies):
        return window_phasors(plot, plot[name], start, frequencies)

    def mean(name):
        return window_mean(plot, plot[name], OFF)

    buffered = plot["v(ifp)"] - plot["v(ifn)"]
    off = window_phasors(plot, buffered, OFF, TONES + PRODUCTS)
    known = window_phasors(plot, buffered, KNOWN, TONES + PRODUCTS)
    injected = (at("v(vgrf)", KNOWN, (BEAT,))[0]
                - at("v(vgrf)", OFF, (BEAT,))[0])

    plus = plot[GATES[0]] + plot[GATES[1]]
    minus = plot[GATES[2]] + plot[GATES[3]]
    gates = window_phasors(plot, (plus - minus) / 4, OFF, RF)
    pin = plot["v(rfp)"] - plot["v(rfn)"]
    pins = window_phasors(plot, pin, OFF, RF)
    unbuffered = plot["v(outa)"] - plot["v(outb)"]
    core = window_phasors(plot, unbuffered, OFF, TONES)

    # Effective figures of device pa with the LO switching, whose current
    # also carries LO mixing products. Magnitudes, because the extraction
    # swaps its drain and source.
    current = np.abs(at(RF_CURRENT, OFF, RF))
    product = abs(lo_free_phasor(plot, plot[RF_CURRENT], OFF, IM3_RF))
    gate_pa = np.abs(at(GATES[0], OFF, RF))
    gm1 = float(np.mean(current / gate_pa))
    gm3 = float(product / (0.75 * gate_pa[0] ** 2 * gate_pa[1]))

    # mean density of device pa over whole LO periods, A/m = uA/um
    density = abs(mean(RF_CURRENT)) / rf_width()

    # drain margin at the LO peaks and triode share, as the balance deck reads them
    margin, share = balance_post.drain_figures(plot, OFF)

    if np.min(np.abs(off[:2])) < 1e-4:
        raise BenchError(f"{work.name}: the IF tones are missing")
    if abs(injected) < 1e-4:
        raise BenchError(f"{work.name}: the known injection is missing")

    return {"tones": off[:2], "im3_off": off[2:],
            "tones_known": known[:2], "im3_known": known[2:],
            "injected": complex(injected),
            "gates": gates, "pins": pins, "out_tones": core,
            "vout": mean("v(outa)"), "vref": mean("v(vref)"),
            "vglo": mean("v(vglo)"), "vgrf": mean("v(vgrf)"),
            "gm1_eff": gm1, "gm3_eff": gm3,
            "density": density,
            "drain_margin": float(margin), "triode_share": float(share)}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def cpu_seconds(work):
    text = (work / "run.log").read_text(errors="replace")
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if not found:
        raise BenchError(f"{work.name}: no analysis time in run.log")
    return float(found[-1])


def degrees(value):
    return float(np.degrees(np.angle(value)))


def report(name, network, figures, level_dbm):
    tones, im3 = figures["tones"], figures["im3_off"]
    injected = figures["injected"]
    effect = ((figures["im3_known"] - im3) / tones
              / np.array([np.conj(injected), injected]))
    predicted = source_amplitude(level_dbm) * np.abs(network["gates"])
    need = -(im3 / tones) / effect
    lines = {"need_low_mv": 1e3 * abs(need[0]),
             "need_low_deg": -degrees(need[0]),
             "need_high_mv": 1e3 * abs(need[1]),
             "need_high_deg": degrees(need[1]),
             "density_ua_um": figures["density"],
             "drain_margin_v": figures["drain_margin"],
             "triode_share": figures["triode_share"],
"tone_low_mv": 1e3 * abs(tones[0]),
             "tone_high_mv": 1e3 * abs(tones[1]),
             "imd3_off_low_dbc": db(abs(im3[0]) / abs(tones[0])),
             "imd3_off_high_dbc": db(abs(im3[1]) / abs(tones[1])),
             "injected_mv": 1e3 * abs(injected),
             "injected_deg": degrees(injected),
             "effect_low_per_v": abs(effect[0]),
             "effect_low_deg": degrees(effect[0]),
             "effect_high_per_v": abs(effect[1]),
             "effect_high_deg": degrees(effect[1]),
             "gate_ratio_900": abs(figures["gates"][0]) / predicted[0],
             "gate_ratio_910": abs(figures["gates"][1]) / predicted[1],
             "gate_mv": 1e3 * float(np.mean(np.abs(figures["gates"]))),
             "pin_mv": 1e3 * float(np.mean(np.abs(figures["pins"]))),
             "out_tone_mv": 1e3 * np.mean(np.abs(figures["out_tones"])),
             "gm1_eff_ma_v": 1e3 * figures["gm1_eff"],
             "gm3_eff_ma_v3": 1e3 * figures["gm3_eff"],
             "vout": figures["vout"], "vref": figures["vref"],
             "vglo": figures["vglo"], "vgrf": figures["vgrf"]}
    for key, value in lines.items():
        print(f"{name}_{key} = {value:.5g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--levels", action="store_true",
                        help="also run the core at -35 and -15 dBm")
    args = parser.parse_args()
    work = folder()

    # VGRF of a first run's VREF, where the amplifier holds it
    vgrf = input_network(work / "input_first", 1.0)["vref"]
    network = input_network(work / "input", vgrf)
    for key in ("vref", "vglo", "vgrf", "vbd"):
        print(f"input_{key} = {network[key]:.6g}")
    for name, values in (("pin", network["pins"]), ("gate", network["gates"])):
        for frequency, value in zip((900, 910), values):
            print(f"input_{name}_{frequency} = {abs(value):.6g}")
            print(f"input_{name}_{frequency}_deg = {degrees(value):.3f}")

    levels = [P_REF] + (list(SWEEP_LEVELS) if args.levels else [])
    runs = run_all([core_deck(work, vgrf, network["pins"], level)
                    for level in levels])
    for run, level in zip(runs, levels):
        name = level_name(level)
        report(name, network, core_figures(run), level)
        print(f"{name}_cpu_s = {cpu_seconds(run):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        sys.exit(f"core: {error}")
