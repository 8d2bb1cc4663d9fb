#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# balance_post.py  needed and delivered injection, predicted suppression
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from paua.rawfile import run_plot                                   # noqa: E402
from paua.spectrum import (MeasurementError, db,  # noqa: E402
                           settled_phasors)

# Hann windows of two tone-grid periods; a plain 200 ns FFT let the tones'
# slow amplitude drift move the products by 1 to 3 uV (design notes 4.1)
PERIOD = 200e-9
WINDOW = 400e-9
BEAT = 10e6
PRODUCTS = (5e6, 35e6)
TONES = (15e6, 25e6)

# windows: injection off, off with the known injection, normal
OFF, KNOWN, NORMAL = 400e-9, 1050e-9, 1750e-9

# a cell conducts while its RF device carries a tenth of its peak or more
CONDUCTION = 0.1


def window_phasors(plot, signal, start, frequencies):
    return settled_phasors(plot["time"], signal, start, frequencies, WINDOW)


def if_phasors(plot, start):
    differential = plot["v(ifp)"] - plot["v(ifn)"]
    return window_phasors(plot, differential, start, TONES + PRODUCTS)


def beat_phasor(plot, vector, start):
    return window_phasors(plot, plot[vector], start, (BEAT,))[0]


def drain_figures(plot, start):
    """Least drain margin at the LO peaks and the triode share of conduction."""
    time = plot["time"]
    inside = (time >= start) & (time <= start + PERIOD)
    current = plot["i(@n.xcore.xrf_pa.nsg13_hv_nmos[ids])"][inside]
    drain = plot["v(xcore.d_pa)"][inside]
    saturation = plot["v(@n.xcore.xrf_pa.nsg13_hv_nmos[vdss])"][inside]
    gate = plot["v(xcore.glo_p)"][inside]
    step = np.gradient(time[inside])
    margin = drain - saturation

    # LO peaks: samples within 2 % of the gate's swing from its top
    top, bottom = gate.max(), gate.min()
    if top - bottom < 0.1:
        raise MeasurementError("the LO gate does not swing")
    peaks = gate > top - 0.02 * (top - bottom)
    conducting = current > CONDUCTION * current.max()
    triode = conducting & (margin < 0)
    share = np.sum(step[triode]) / np.sum(step[conducting])
    return margin[peaks].min(), share


def main():
    plot = run_plot("balance.raw")

    off = if_phasors(plot, OFF)
    known = if_phasors(plot, KNOWN)
    normal = if_phasors(plot, NORMAL)

    # injection reaching VGRF, known and delivered
    injected = (beat_phasor(plot, "v(vgrf)", KNOWN)
                - beat_phasor(plot, "v(vgrf)", OFF))
    delivered = beat_phasor(plot, "v(vgrf)", NORMAL)
    if abs(injected) < 1e-6:
        raise MeasurementError("the known injection did not reach VGRF")

    # The lower product takes the injection's conjugate, the upper its phasor.
    intrinsic = off[2:]
    effect = (known[2:] - intrinsic) / np.array([np.conj(injected), injected])
    need = np.array([np.conj(-intrinsic[0] / effect[0]),
                     -intrinsic[1] / effect[1]])
    ratio = np.array([np.conj(delivered) / np.conj(need[0]),
                      delivered / need[1]])
    predicted = -db(np.abs(1 - ratio))
    achieved = db(np.abs(intrinsic) / np.abs(normal[2:])) - db(
        np.abs(off[:2]) / np.abs(normal[:2]))
    margin, share = drain_figures(plot, OFF)

    tone = min(abs(off[0]), abs(off[1]))
    print(f"imd3_off_low_dbc = {db(abs(intrinsic[0]) / abs(off[0])):.2f}")
    print(f"imd3_off_high_dbc = {db(abs(intrinsic[1]) / abs(off[1])):.2f}")
    print(f"known_injection_mv = {abs(injected) * 1e3:.4f}")
    print(f"delivered_mv = {abs(delivered) * 1e3:.4f}")
    print(f"delivered_deg = {np.degrees(np.angle(delivered)):.2f}")
    for name, k in (("low", 0), ("high", 1)):
        print(f"need_{name}_mv = {abs(need[k]) * 1e3:.4f}")
        print(f"need_{name}_deg = {np.degrees(np.angle(need[k])):.2f}")
        print(f"ratio_{name} = {abs(ratio[k]):.4f}")
        print(f"ratio_{name}_deg = {np.degrees(np.angle(ratio[k])):.2f}")
        print(f"pred_supp_{name}_db = {predicted[k]:.2f}")
        print(f"supp_{name}_db = {achieved[k]:.2f}")
    worst = int(np.argmax(np.abs(np.abs(ratio) - 1)))
    print(f"ratio_worst = {abs(ratio[worst]):.4f}")
    print(f"ratio_phase_worst_deg = "
          f"{np.degrees(np.angle(ratio))[np.argmax(np.abs(np.angle(ratio)))]:.2f}")
    print(f"pred_supp_db = {predicted.min():.2f}")
    print(f"tone_mv = {tone * 1e3:.3f}")
    print(f"drain_margin_v = {margin:.4f}")
    print(f"triode_share = {share:.4f}")


if __name__ == "__main__":
    main()
