#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# twotone_post.py  IMD3 and gain from the two-tone raw file
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from paua.rawfile import run_plot                                 # noqa: E402
from paua.spectrum import (db, imd3_levels, settled_phasors,     # noqa: E402
                           source_amplitude, suppression_db)

# Hann windows of two tone-grid periods, so that every line sits on an even
# bin and the tones' slow drift stays out of the product bins
WINDOW = 400e-9
IF_LOW, IF_HIGH = 15e6, 25e6
SOURCE_DBM = -25.0

# window starts, injection off and normal
OFF, NORMAL = 400e-9, 1100e-9


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def imd3_phasors(time, signal, start, f1=IF_LOW, f2=IF_HIGH):
    """Lower tone, upper tone, 2 low - high and 2 high - low, in that order."""
    low, high = sorted((f1, f2))
    return settled_phasors(time, signal, start,
                           (low, high, 2 * low - high, 2 * high - low), WINDOW)


def window_phasors(plot, start):
    """IF phasors at 15, 25, 5 and 35 MHz over one window of a two-tone run."""
    return imd3_phasors(plot["time"], plot["v(ifp)"] - plot["v(ifn)"], start)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default="twotone.raw")
    parser.add_argument("--off", type=float, default=OFF)
    parser.add_argument("--on", type=float, default=NORMAL)
    args = parser.parse_args()

    plot = run_plot(args.raw)
    off = imd3_levels(window_phasors(plot, args.off))
    on = imd3_levels(window_phasors(plot, args.on))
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
