#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_corners.py  gain and suppression over the corners
# ----------------------------------------------------------------------------
import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CASES = [
    ("tt_1v80_27C", "tt\n1.8 V 27 C"),
    ("tt_1v80_27C temp=-20", "tt\n1.8 V -20 C"),
    ("ss_1v60_m20C", "ss\n1.6 V -20 C"),
    ("ss_1v60_85C", "ss\n1.6 V 85 C"),
    ("ff_2v00_85C", "ff\n2.0 V 85 C"),
    ("ff_2v00_85C temp=-20", "ff high-R\n2.0 V -20 C"),
]


ROOT = pathlib.Path(__file__).resolve().parents[1]


def committed_code():
    text = (ROOT / "benches/lib/gain_code.inc").read_text()
    found = re.search(r"^\.param gain_code=(\d+)", text, re.M)
    if not found:
        raise SystemExit("plot_corners: no gain_code in benches/lib/gain_code.inc")
    return int(found[1])


def read(path):
    values = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            values[(line["row"], line["where"])] = float(line["value"])
    return values


def pick(values, rows, where):
    for row in rows:
        if (row, where) in values:
            return values[(row, where)]
    return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values")
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", default="doc/corners.png")
    args = parser.parse_args()
    values = read(args.values)

    # the crossing rows carry suppression only
    supp = [pick(values, ["imd3_supp", "imd3_supp_tt_cold",
                          "imd3_supp_ff_cold_high_r"], c) for c, _ in CASES]
    gain = [pick(values, ["mix_gain"], c) for c, _ in CASES]
    if any(v is None for v in supp):
        print("plot_corners: a suppression figure is missing", file=sys.stderr)
        return 1

    x = range(len(CASES))
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.bar([i - 0.2 for i in x], supp, 0.4, label=f"IMD3 suppression, code {committed_code()}")
    ax.bar([i + 0.2 for i, g in zip(x, gain) if g is not None],
           [g for g in gain if g is not None], 0.4, label="two-tone gain")
    ax.axhline(8, color="k", lw=0.8, ls="--")
    ax.set_xticks(list(x))
    ax.set_xticklabels([label for _, label in CASES], fontsize=7)
    ax.set_ylabel("dB")
    ax.set_title(f"Extracted core, other blocks schematic ({args.run})",
                 fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(axis="y", lw=0.3)
    fig.tight_layout()
    fig.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
