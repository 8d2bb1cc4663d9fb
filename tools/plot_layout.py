#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  picture of the drawn mix_core layout
# ----------------------------------------------------------------------------

import argparse

import klayout.db as db
import matplotlib
from matplotlib.collections import PolyCollection

matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402

# GDS layer, colour, opacity, drawn bottom to top
LAYERS = [
    ((31, 0),  "#c8e6c9", 0.6, "NWell"),
    ((1, 0),   "#43a047", 0.7, "Activ"),
    ((5, 0),   "#e53935", 0.7, "GatPoly"),
    ((128, 0), "#8e24aa", 0.7, "PolyRes"),
    ((8, 0),   "#1e88e5", 0.35, "Metal1"),
    ((10, 0),  "#00acc1", 0.35, "Metal2"),
    ((30, 0),  "#fdd835", 0.35, "Metal3"),
    ((50, 0),  "#fb8c00", 0.35, "Metal4"),
    ((67, 0),  "#6d4c41", 0.25, "Metal5"),
    ((36, 0),  "#f06292", 0.25, "MIM"),
    ((126, 0), "#9e9e9e", 0.3, "TopMetal1"),
]


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
            for polygon in region.each()]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/mix_core.gds")
    parser.add_argument("png", nargs="?", default="doc/mix_core_layout.png")
    parser.add_argument("--cell", default="mix_core")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(7, 7 * box.height() / box.width() + 0.6), dpi=110)
    for layer, colour, alpha, name in LAYERS:
        shapes = polygons(layout, cell, layer)
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell} as drawn, {box.width():.0f} x {box.height():.0f} um", fontsize=10)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.savefig(args.png, bbox_inches="tight")


if __name__ == "__main__":
    main()
