#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py  parallel MOS fingers of an extraction merged
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def schematic_names(text):
    """Instance names of a schematic's MOS, keyed as parallel fingers are."""
    names = {}
    for line in joined_lines(text):
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") \
                or fields[5] not in MOS:
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        length = next((item.split("=", 1)[1] for item in fields[6:]
                       if item.lower().startswith("l=")), None)
        if length is None:
            raise NetlistError(f"schematic {name} has no l")
        names[(model, number(length), gate, bulk,
               frozenset((drain, source)))] = name
    return names


def merge(text, names=None):
    """The netlist with every group of parallel fingers as one instance.

    Fingers are parallel when they share model, length, gate, bulk and the
    pair of drain and source nets in either order. Widths, finger counts and
    junction areas and perimeters add up, each side taken in the first
    finger's orientation.
    """
    out, groups, order = [], {}, []
    for line in joined_lines(text):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") \
                or len(fields) < 6 or fields[5] not in MOS:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = {}
        for item in fields[6:]:
            if "=" not in item:
                raise NetlistError(f"unparsed parameter {item!r} in {name}")
            key, value = item.split("=", 1)
            params[key.lower()] = value
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{name} has no w or l")
        key = (model, number(params["l"]), gate, bulk,
               frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": (names or {}).get(key, name), "drain": drain, "source": source,
                           "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0,
                           "pd": 0.0, "ps": 0.0, "rest": params}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += number(params["w"])
        group["ng"] += int(number(params.get("ng", "1")))
        same = drain == group["drain"]
        for side, mine in (("d", "d" if same else "s"), ("s", "s" if same else "d")):
            group["a" + side] += number(params.get("a" + mine, "0"))
            group["p" + side] += number(params.get("p" + mine, "0"))

    text_out = []
    for item in out:
        if not isinstance(item, tuple):
            text_out.append(item)
            continue
        group = groups[item]
        model, _, gate, bulk, _ = item
        length = group["rest"]["l"]
        extra = " ".join(f"{k}={v}" for k, v in group["rest"].items()
                         if k not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        text_out.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} "
            f"{model} w={group['w'] * 1e6:.4g}u l={length} ng={group['ng']} "
            f"ad={group['ad'] * 1e12:.5g}p as={group['as'] * 1e12:.5g}p "
            f"pd={group['pd'] * 1e6:.5g}u ps={group['ps'] * 1e6:.5g}u {extra}".rstrip())
    return "\n".join(text_out) + "\n", len(order)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("merged")
    parser.add_argument("--schematic", help="take instance names from it")
    args = parser.parse_args()
    source = pathlib.Path(args.netlist)
    if not source.exists():
        sys.exit(f"merge_fingers: no such file: {source}")
    text = source.read_text()
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        sys.exit(f"merge_fingers: {source} holds no subcircuit")
    try:
        names = None
        if args.schematic:
            names = schematic_names(pathlib.Path(args.schematic).read_text())
        merged, count = merge(text, names)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
    merged = merged.replace("extracted by Magic",
                            "extracted by Magic, parallel fingers merged", 1)
    pathlib.Path(args.merged).write_text(merged)
    print(f"merge_fingers: {count} MOS instances written to {args.merged}")


if __name__ == "__main__":
    main()
