#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain_post.py  single-tone conversion gain
# ----------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from paua.rawfile import run_plot                            # noqa: E402
from paua.spectrum import db, resample, source_amplitude, tone_amplitudes  # noqa: E402

PERIOD = 200e-9
START = 400e-9


def main():
    plot = run_plot("gain.raw")
    window = resample(plot["time"], plot["v(ifp)"] - plot["v(ifn)"],
                      START, PERIOD)
    tone = tone_amplitudes(window, PERIOD, [15e6])[0]
    print(f"gain_db = {db(tone / source_amplitude(-25.0)):.2f}")


if __name__ == "__main__":
    main()
