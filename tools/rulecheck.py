#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rulecheck.py  LU.b and wide-metal spacing on a GDS
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

# GDS layer and datatype as in the kit's rule_decks/layers_def.drc. The nSD
# drawing (7/0) is not read, because the deck takes every Activ outside pSD
# and nSD:block as N+.
LAYERS = {
    "Activ":      (1, 0),
    "nSD.block":  (7, 21),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "IND":        (27, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "PWell.block": (46, 21),
    "Metal4":     (50, 0),
    "DigiSub":    (60, 0),
    "Metal5":     (67, 0),
    "TopMetal2":  (134, 0),
}

# ----------------------------------------------------------------------------
# Rule values (um, rule_decks/sg13g2_tech_default.json)
# ----------------------------------------------------------------------------

LU_B_REACH = 20.0

# A line counts as wide when it is wider than the width, and the space is
# checked where the parallel run is more than the run.
#   rule      layer        space  width  run
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.22,  0.30,  1.0),
    ("M1.f",   "Metal1",     0.60, 10.0,  10.0),
    ("M2.e",   "Metal2",     0.24,  0.39,  1.0),
    ("M2.f",   "Metal2",     0.60, 10.0,  10.0),
    ("M3.e",   "Metal3",     0.24,  0.39,  1.0),
    ("M3.f",   "Metal3",     0.60, 10.0,  10.0),
    ("M4.e",   "Metal4",     0.24,  0.39,  1.0),
    ("M4.f",   "Metal4",     0.60, 10.0,  10.0),
    ("M5.e",   "Metal5",     0.24,  0.39,  1.0),
    ("M5.f",   "Metal5",     0.60, 10.0,  10.0),
    ("TM2.bR", "TopMetal2",  5.00,  5.0,  50.0),
]

# The deck asks for a run of more than the limit as a projection of at
# least the limit plus 1 nm.
RUN_MARGIN = 0.001


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

GDS_HEADER = b"\x00\x06\x00\x02"


def load(path, cell_name=None):
    """Layout and top cell of a GDS file, or RuleError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"no such file: {path}")

    # KLayout guesses the format from the content, so junk could pass as
    # another format. Check the GDS header record first.
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}), "
                            "pick one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def flat(layout, cell, name):
    """Every shape of a layer below a cell, flattened and merged."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


def centre(layout, box):
    point = box.center()
    return point.x * layout.dbu, point.y * layout.dbu


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def lu_b(layout, cell):
    """N+ areas in PWell with a part beyond reach of every substrate tie,
    with the number of N+ areas and ties."""
    activ = flat(layout, cell, "Activ")
    psd = flat(layout, cell, "pSD")
    nwell = flat(layout, cell, "NWell")

    # pwell, nactiv, ptap and nact_fet as the deck derives them
    chip = db.Region(cell.bbox())
    digisub = flat(layout, cell, "DigiSub")
    digisub_gap = digisub - digisub.sized(-to_dbu(layout, 0.001))
    pwell = chip - flat(layout, cell, "PWell.block") - nwell - digisub_gap
    nactiv = activ - (psd + flat(layout, cell, "nSD.block"))
    nplus = nactiv & pwell
    ptap = activ & psd & pwell

    # The deck grows the ties in 0.5 um octagon steps, which adds up to one
    # octagon sizing. The octagon reaches 20 um along the axes and the
    # diagonals, and up to 21.6 um in between.
    reach = to_dbu(layout, LU_B_REACH)
    covered = ptap.sized(reach, reach, 1)

    # The deck only flags an N+ area that no grown tie touches, although its
    # rule text asks for every part of the area. Every part is checked here.
    beyond = nplus - covered
    found = []
    for area in nplus.interacting(beyond).each():
        pieces = beyond & db.Region(area)
        if pieces.is_empty():
            continue
        largest = max(pieces.each(), key=lambda piece: piece.area())
        found.append(("LU.b", "Activ", *centre(layout, largest.bbox())))
    return found, nplus.count(), ptap.count()


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_space(layout, cell):
    """Spaces beside wide lines, one entry per merged marker."""
    found = []
    for rule, name, space, width, run in WIDE_RULES:
        metal = flat(layout, cell, name)
        if metal.is_empty():
            continue

        # TM2.bR is not checked within inductors
        source = metal
        if rule == "TM2.bR":
            source = metal - flat(layout, cell, "IND")

        half = to_dbu(layout, width / 2)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        pairs = metal.separation_check(
            wide, to_dbu(layout, space),
            metrics=db.Region.Euclidian,
            min_projection=to_dbu(layout, run + RUN_MARGIN))

        # A space between two wide lines is found from both sides, so the
        # markers are merged before they are counted.
        markers = pairs.polygons()
        markers.merge()
        for marker in markers.each():
            found.append((rule, name, *centre(layout, marker.bbox())))
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(found):
    for rule, layer, x, y in sorted(found):
        print(f"{rule:<7} {layer:<10} {x:10.3f} {y:10.3f}")


def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    arguments = parser.parse_args()

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        latchup, areas, ties = lu_b(layout, cell)
        spacing = wide_space(layout, cell)
    except RuleError as error:
        print(f"rulecheck: {error}", file=sys.stderr)
        return 2

    report(latchup)
    report(spacing)
    print(f"lu_b_nplus_areas = {areas}")
    print(f"lu_b_substrate_ties = {ties}")
    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_space_violations = {len(spacing)}")
    return 1 if latchup or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
