#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_twotone_post.py  core-alone IMD3 and gain
# ----------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from paua.rawfile import run_plot                                # noqa: E402
from paua.spectrum import db, imd3_dbc, resample, source_amplitude  # noqa: E402

PERIOD = 200e-9
START = 400e-9


def main():
    plot = run_plot("core_twotone.raw")
    result = imd3_dbc(resample(plot["time"], plot["v(outa)"] - plot["v(outb)"],
                               START, PERIOD), PERIOD, 15e6, 25e6)
    worst = max(result["imd3_low_dbc"], result["imd3_high_dbc"])
    print(f"core_imd3_dbc = {worst:.2f}")
    print(f"core_gain_db = {db(result['tone_low'] / source_amplitude(-25.0)):.2f}")


if __name__ == "__main__":
    main()
