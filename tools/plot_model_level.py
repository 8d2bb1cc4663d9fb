#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_model_level.py  model suppression against input level
# ----------------------------------------------------------------------------
import argparse
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from paua import model  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("--run", required=True)
    parser.add_argument("--sweep", help="make model-sweep's table")
    parser.add_argument("--out", default="doc/model_level.png")
    args = parser.parse_args()
    params = model.load_params(args.params)

    levels = np.arange(-35.0, -14.9, 1.0)
    pairs = np.array([model.suppression_pair_db(params, p) for p in levels])

    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot(levels, pairs[:, 0], label="model, 5 MHz product")
    ax.plot(levels, pairs[:, 1], label="model, 35 MHz product")
    if args.sweep:
        rows = [line.split() for line in pathlib.Path(args.sweep).read_text().splitlines()
                if line.strip() and not line.lstrip().startswith(("#", "dBm", "sweep"))]
        table = np.array([[float(row[0]), float(row[1])] for row in rows])
        ax.plot(table[:, 0], table[:, 1], "o", color="k",
                label="transistors, worse product")
    ax.axhline(10, color="k", lw=0.8, ls="--")
    ax.set_xlabel("input level per tone (dBm)")
    ax.set_ylabel("IMD3 suppression (dB)")
    ax.set_title(f"Model from block runs at tt_1v80_27C ({args.run})", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
