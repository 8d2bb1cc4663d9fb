#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_twotone.py  IF spectra with injection off and on
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from paua.rawfile import read_raw                   # noqa: E402
from paua.spectrum import resample                  # noqa: E402

PERIOD = 200e-9


def spectrum(time, signal, start):
    window = resample(time, signal, start, PERIOD)
    amplitude = 2 * np.abs(np.fft.rfft(window)) / window.size
    frequency = np.arange(amplitude.size) / PERIOD
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-12))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--out", default="doc/twotone_tt.png")
    args = parser.parse_args()
    plot = read_raw(args.raw)[0]
    differential = plot["v(ifp)"] - plot["v(ifn)"]

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for start, label, width in ((400e-9, "injection off", 6), (800e-9, "injection on", 3)):
        frequency, level = spectrum(plot["time"], differential, start)
        keep = (frequency > 0) & (frequency <= 40e6)
        axis.bar(frequency[keep] / 1e6, level[keep] + 140, width=width * 0.3,
                 bottom=-140, label=label, alpha=0.7)
    axis.set_xlabel("IF frequency (MHz)")
    axis.set_ylabel("differential IF (dBV peak)")
    axis.set_ylim(-140, 0)
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
