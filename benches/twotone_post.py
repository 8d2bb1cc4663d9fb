#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# twotone_post.py  IMD3 and gain from the two-tone raw file
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from paua.rawfile import run_plot                      # noqa: E402
from paua.spectrum import (db, imd3_dbc, resample, source_amplitude,  # noqa: E402
                           suppression_db)

PERIOD = 200e-9
IF_LOW, IF_HIGH = 15e6, 25e6
SOURCE_DBM = -25.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default="twotone.raw")
    parser.add_argument("--off", type=float, default=400e-9)
    parser.add_argument("--on", type=float, default=800e-9)
    args = parser.parse_args()

    plot = run_plot(args.raw)
    time = plot["time"]
    differential = plot["v(ifp)"] - plot["v(ifn)"]

    off = imd3_dbc(resample(time, differential, args.off, PERIOD),
                   PERIOD, IF_LOW, IF_HIGH)
    on = imd3_dbc(resample(time, differential, args.on, PERIOD),
                  PERIOD, IF_LOW, IF_HIGH)
    low, high, worst = suppression_db(off, on)
    gain = db(min(on["tone_low"], on["tone_high"])
              / source_amplitude(SOURCE_DBM))

    print(f"imd3_off_low_dbc = {off['imd3_low_dbc']:.2f}")
    print(f"imd3_off_high_dbc = {off['imd3_high_dbc']:.2f}")
    print(f"imd3_on_low_dbc = {on['imd3_low_dbc']:.2f}")
    print(f"imd3_on_high_dbc = {on['imd3_high_dbc']:.2f}")
    print(f"imd3_supp_low_db = {low:.2f}")
    print(f"imd3_supp_high_db = {high:.2f}")
    print(f"imd3_supp_db = {worst:.2f}")
    print(f"gain_db = {gain:.2f}")


if __name__ == "__main__":
    main()
