#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loleak_post.py  LO leakage at the IF pins
# ----------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from paua.rawfile import run_plot                        # noqa: E402
from paua.spectrum import db, resample, tone_amplitudes  # noqa: E402

# 59 LO periods, a third of the 200 ns window that the figure was first
# read over (design notes 4.8)
PERIOD = 200e-9 / 3
START = 43.3e-9
LO = 885e6


def main():
    plot = run_plot("loleak.raw")
    time = plot["time"]
    leak = resample(time, plot["v(ifp)"] - plot["v(ifn)"], START, PERIOD)
    drive = resample(time, plot["v(lop)"] - plot["v(lon)"], START, PERIOD)
    ratio = (tone_amplitudes(leak, PERIOD, [LO])[0]
             / tone_amplitudes(drive, PERIOD, [LO])[0])
    print(f"lo_leak_db = {db(ratio):.2f}")


if __name__ == "__main__":
    main()
