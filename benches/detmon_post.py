#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# detmon_post.py  detector-monitor step at the TEST pin
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from paua.rawfile import run_plot        # noqa: E402
from paua.settle import final_value, window_mean  # noqa: E402

# settling windows of the no-RF, -30 dBm and -20 dBm levels
# The no-RF level holds from the operating point. Each tone level is read
# from 200 ns after its step, once the detector's faster pole has gone.
WINDOWS = {"none": (20e-9, 100e-9), "m30": (300e-9, 600e-9),
           "m20": (800e-9, 1100e-9)}


def main():
    plot = run_plot("detmon.raw")
    time, test = plot["time"], plot["v(test)"]

    # The no-RF level is the operating point itself, flat to numerical noise,
    # which the settling fit would read as a second pole.
    level = {name: final_value(time, test, *window)
             for name, window in WINDOWS.items() if name != "none"}
    level["none"] = window_mean(time, test, *WINDOWS["none"])
    shift30 = level["none"] - level["m30"]
    shift20 = level["none"] - level["m20"]
    if shift30 <= 0 or shift20 <= 0:
        sys.exit(f"TEST did not shift down: {shift30:.3g} V, {shift20:.3g} V")
    print(f"det_shift30_mv = {shift30 * 1e3:.4f}")
    print(f"det_shift20_mv = {shift20 * 1e3:.4f}")
    print(f"det_step_db = {20 * np.log10(shift20 / shift30):.3f}")


if __name__ == "__main__":
    main()
