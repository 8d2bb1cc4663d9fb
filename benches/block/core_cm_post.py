#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_cm_post.py  output common-mode impedance and loop gain
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from paua.rawfile import run_plot                  # noqa: E402
from paua.spectrum import resample                 # noqa: E402

TONES = 1e6 * np.array([1, 2, 3, 5, 7, 10, 14, 20, 30, 50])
PHASES = np.array([0, 1.1, 2.3, 0.4, 2.9, 1.7, 0.8, 2.0, 0.2, 1.4])
LO = 885e6
IOUT, IBG = 1e-6, 5e-9
START, WINDOW = 0.6e-6, 1.0e-6
POINTS = 65536
TARGET = 10e6
BAND = 5e-3


# ----------------------------------------------------------------------------
# Window fit
# ----------------------------------------------------------------------------

def fit(plot, signal):
    """Cosine phasors at the tones, with a drift and the LO lines fitted out.

    The loop may still settle slowly in the window, so a quadratic drift is
    fitted beside the tones rather than windowed away.
    """
    samples = resample(plot["time"], signal, START, WINDOW, points=POINTS)
    grid = START + WINDOW * np.arange(POINTS) / POINTS
    span = (grid - START) / WINDOW - 0.5
    columns = [np.ones(POINTS), span, span ** 2]
    for frequency in list(TONES) + [LO, 2 * LO, 3 * LO]:
        columns += [np.cos(2 * np.pi * frequency * grid),
                    np.sin(2 * np.pi * frequency * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples,
                                   rcond=None)
    pairs = solution[3:3 + 2 * len(TONES)].reshape(-1, 2)
    return pairs[:, 0] - 1j * pairs[:, 1]


def responses(name):
    plot = run_plot(name)
    common = 0.5 * (plot["v(outa)"] + plot["v(outb)"])
    return fit(plot, common), fit(plot, plot["v(xcore.bg)"])


def crossing(frequencies, magnitude):
    """Frequency where the magnitude falls through one, on log axes."""
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        return None
    k = below[0]
    x = np.log(frequencies[k - 1:k + 1])
    y = np.log(magnitude[k - 1:k + 1])
    return float(np.exp(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def settle_time():
    plot = run_plot("core_cm_start.raw")
    time = plot["time"]
    common = 0.5 * (plot["v(outa)"] + plot["v(outb)"])
    final = common[-1]
    outside = np.abs(common - final) > BAND
    last = time[np.nonzero(outside)[0][-1]] if np.any(outside) else 0.0
    tail = time > 0.9 * time[-1]
    drift = np.ptp(common[tail])
    return last, final - plot["v(vglo)"][-1], drift


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    # test current phasors, cosine reference
    unit = np.exp(1j * (PHASES - np.pi / 2))
    out_cm, out_bg = responses("core_cm_out.raw")
    bg_cm, bg_bg = responses("core_cm_bg.raw")

    impedance = np.empty((len(TONES), 2, 2), complex)
    impedance[:, 0, 0] = out_cm / (IOUT * unit)
    impedance[:, 1, 0] = out_bg / (IOUT * unit)
    impedance[:, 0, 1] = bg_cm / (IBG * unit)
    impedance[:, 1, 1] = bg_bg / (IBG * unit)
    admittance = np.linalg.inv(impedance)
    y11, y12 = admittance[:, 0, 0], admittance[:, 0, 1]
    y21, y22 = admittance[:, 1, 0], admittance[:, 1, 1]
    loop = -y12 * y21 / (y11 * y22)

    k = int(np.argmin(np.abs(TONES - TARGET)))
    closed = impedance[k, 0, 0]
    print(f"cm_z10_ohm = {abs(closed):.4g}")
    print(f"cm_z10_deg = {np.degrees(np.angle(closed)):.2f}")
    print(f"cm_zopen10_ohm = {abs(1 / y11[k]):.4g}")
    print(f"cm_zopen10_deg = {np.degrees(np.angle(1 / y11[k])):.2f}")
    print(f"cm_loop10 = {abs(loop[k]):.4g}")
    print(f"cm_loop10_deg = {np.degrees(np.angle(loop[k])):.2f}")
    print(f"cm_loop_dc = {abs(loop[0]):.4g}")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    unity = crossing(TONES, np.abs(loop))
    if unity is None:
        print("cm_ugf_mhz = nan")
        print("cm_pm_deg = nan")
    else:
        margin = 180 + np.interp(np.log(unity), np.log(TONES), phase)
        print(f"cm_ugf_mhz = {unity / 1e6:.4g}")
        print(f"cm_pm_deg = {margin:.2f}")

    for frequency, value, gain in zip(TONES, impedance[:, 0, 0], loop):
        name = f"{frequency / 1e6:g}"
        print(f"cm_z{name}m_ohm = {abs(value):.4g}")
        print(f"cm_z{name}m_deg = {np.degrees(np.angle(value)):.2f}")
        print(f"cm_loop{name}m = {abs(gain):.4g}")
        print(f"cm_loop{name}m_deg = {np.degrees(np.angle(gain)):.2f}")

    settle, offset, drift = settle_time()
    print(f"cm_settle_us = {1e6 * settle:.3g}")
    print(f"cm_offset_mv = {1e3 * offset:.3g}")
    print(f"cm_drift_mv = {1e3 * drift:.3g}")


if __name__ == "__main__":
    main()
