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

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import twotone_post                                 # noqa: E402
from paua.rawfile import read_raw                   # noqa: E402
from paua.spectrum import resample                  # noqa: E402


def spectrum(time, signal, start):
    """Hann-windowed spectrum of one settled window, lines on even bins."""
    period = twotone_post.WINDOW
    samples = resample(time, signal, start, period, points=16384)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples.size) / samples.size)
    amplitude = 4 * np.abs(np.fft.rfft(samples * window)) / samples.size
    frequency = np.arange(amplitude.size) / period
    lines = np.arange(amplitude.size) % 2 == 0
    return frequency[lines], 20 * np.log10(np.maximum(amplitude[lines], 1e-12))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--out", default="doc/twotone_tt.png")
    args = parser.parse_args()
    plot = read_raw(args.raw)[0]
    differential = plot["v(ifp)"] - plot["v(ifn)"]

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for start, label, width in ((twotone_post.OFF, "injection off", 6),
                                (twotone_post.NORMAL, "injection on", 3)):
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
