#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# buf_twotone_post.py  IF buffer IMD3 and gain
# ----------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from paua.rawfile import run_plot                                # noqa: E402
from paua.spectrum import db, imd3_levels, settled_phasors      # noqa: E402

# Hann window of two tone-grid periods, after the input coupling has settled
START = 2000e-9
LINES = (15e6, 25e6, 5e6, 35e6)


def main():
    plot = run_plot("buf_twotone.raw")
    time = plot["time"]
    output = imd3_levels(settled_phasors(
        time, plot["v(ifp)"] - plot["v(ifn)"], START, LINES))
    source = imd3_levels(settled_phasors(
        time, plot["v(outa)"] - plot["v(outb)"], START, LINES))
    worst = max(output["imd3_low_dbc"], output["imd3_high_dbc"])
    print(f"buf_imd3_dbc = {worst:.2f}")
    print(f"buf_gain_db = {db(output['tone_low'] / source['tone_low']):.2f}")


if __name__ == "__main__":
    main()
