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

# sizes within this share of each other are taken as one drawn size
SIZE_TOLERANCE = 0.005


class NetlistError(ValueError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def same_size(a, b):
    return abs(a - b) <= SIZE_TOLERANCE * max(abs(a), abs(b))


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


# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

class Device:
    """One subcircuit instance: MOS (drain gate source bulk) or a passive
    whose first two nets are its terminals and the rest its bulk."""

    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params
        self.mos = model in MOS
        self.w = number(params["w"])
        self.l = number(params["l"])

    @property
    def ends(self):
        return (self.nets[0], self.nets[2]) if self.mos else tuple(self.nets[:2])

    @property
    def bulk(self):
        return (self.nets[3],) if self.mos else tuple(self.nets[2:])

    def mos_key(self):
        return (self.model, self.l, self.nets[1], self.nets[3], frozenset(self.ends))

    def line(self, name):
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{name} {' '.join(self.nets)} {self.model} {params}"


def device(line, strict):
    """The Device on a line, or None for anything else. With strict, a
    MOS with a parameter that cannot be read is an error."""
    fields = re.split(r"\s\$", line)[0].split()
    if not fields or not fields[0].upper().startswith("X"):
        return None
    if len(fields) >= 6 and fields[5] in MOS:
        split = 5
    else:
        split = next((i for i, item in enumerate(fields) if "=" in item), len(fields)) - 1
        if split < 3:
            return None
    name, nets, model = fields[0], fields[1:split], fields[split]
    params = {}
    for item in fields[split + 1:]:
        if "=" not in item:
            if strict and model in MOS:
                raise NetlistError(f"unparsed parameter {item!r} in {name}")
            return None
        key, value = item.split("=", 1)
        params[key.lower()] = value
    if model in MOS:
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{name} has no w or l")
        return Device(name, nets, model, params)

    # a passive with sizes that cannot be read is left as it stands
    try:
        return Device(name, nets, model, params)
    except (KeyError, NetlistError):
        return None


def schematic_devices(text):
    """Devices of a schematic, in its order."""
    found = []
    for line in joined_lines(text):
        if line.lstrip().startswith("*"):
            continue
        item = device(line, strict=False)
        if item is not None:
            found.append(item)
    return found


# ----------------------------------------------------------------------------
# Finger merge
# ----------------------------------------------------------------------------

class Group:
    """Parallel fingers of one MOS, summed in the first finger's orientation."""

    def __init__(self, first):
        self.first = first
        self.name = first.name
        self.drain, self.source = first.nets[0], first.nets[2]
        self.w, self.ng = 0.0, 0
        self.sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}

    def add(self, finger):
        self.w += finger.w
        self.ng += int(number(finger.params.get("ng", "1")))
        same = finger.nets[0] == self.drain
        for side, mine in (("d", "d" if same else "s"), ("s", "s" if same else "d")):
            self.sums["a" + side] += number(finger.params.get("a" + mine, "0"))
            self.sums["p" + side] += number(finger.params.get("p" + mine, "0"))

    @property
    def nets(self):
        return [self.drain, self.first.nets[1], self.source, self.first.nets[3]]

    def line(self, name):
        first = self.first
        extra = " ".join(f"{k}={v}" for k, v in first.params.items()
                         if k not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        return (f"{name} {self.drain} {first.nets[1]} {self.source} {first.nets[3]} "
                f"{first.model} w={self.w * 1e6:.4g}u l={first.params['l']} ng={self.ng} "
                f"ad={self.sums['ad'] * 1e12:.5g}p as={self.sums['as'] * 1e12:.5g}p "
                f"pd={self.sums['pd'] * 1e6:.5g}u ps={self.sums['ps'] * 1e6:.5g}u {extra}").rstrip()


# ----------------------------------------------------------------------------
# Schematic match
# ----------------------------------------------------------------------------

# MOS groups match on their key, whose nets the extraction names after the
# schematic. Passives often sit on unnamed nets (the middle of a load chain),
# so they are matched one by one where exactly one extracted passive fits,
# and every match names the nets that it binds for the next round. A
# schematic resistor drawn as segments in series is matched after that, as a
# chain through unnamed nets that touch nothing else. Where the schematic
# names the chain's far end but the extraction does not (the taps of a
# divider drawn in segments), the chain stops once it reaches the resistor's
# length and binds that end. A schematic capacitor drawn as parts in parallel
# is matched last, by the sum of their areas, as LVS merges it.

AMBIGUOUS = "ambiguous"


class Match:

    def __init__(self, schematic, extracted):
        self.schematic = [item for item in schematic if not item.mos]
        self.known = {net for item in schematic for net in item.nets}
        self.named = {net for item in extracted for net in item.nets} & self.known
        self.degree = {}
        for item in extracted:
            for net in item.nets:
                self.degree[net] = self.degree.get(net, 0) + 1
        self.free = [item for item in extracted if isinstance(item, Device) and not item.mos]
        self.bound, self.taken, self.found = {}, {}, {}

    def resolve(self, net):
        return net if net in self.known else self.bound.get(net)

    def alike(self, wanted, item):
        return item.model == wanted.model and same_size(item.w, wanted.w) \
            and len(item.nets) == len(wanted.nets) \
            and [self.resolve(net) for net in item.bulk] == list(wanted.bulk)

    def binding(self, wanted, item):
        """The unnamed nets that item binds to fit wanted: a dict, None where
        it cannot fit, or AMBIGUOUS where it fits both ways round."""
        if not self.alike(wanted, item) or not same_size(item.l, wanted.l):
            return None
        fits = []
        for ends in (item.ends, item.ends[::-1]):
            binding = {}
            for net, target in zip(ends, wanted.ends):
                resolved = self.resolve(net)
                if resolved is not None:
                    fit = resolved == target
                else:
                    fit = target not in self.named and self.taken.get(target, net) == net \
                        and binding.setdefault(net, target) == target
                if not fit:
                    break
            else:
                if binding not in fits:
                    fits.append(binding)
        if len(fits) > 1:
            return AMBIGUOUS
        return fits[0] if fits else None

    def settle(self, step):
        """Run step on every schematic passive not yet found, in order, until
        a whole pass finds none. A device found during a pass is skipped
        for the rest of it."""
        progress = True
        while progress:
            progress = any([step(wanted) for wanted in self.schematic
                            if wanted.name not in self.found])

    def one_by_one(self):
        self.settle(self.single)

    def single(self, wanted):
        fits = [(item, self.binding(wanted, item)) for item in self.free]
        fits = [(item, binding) for item, binding in fits if binding is not None]
        if not fits or any(binding is AMBIGUOUS for _, binding in fits):
            return False

        # candidates on named nets alone are interchangeable
        exact = [(item, binding) for item, binding in fits if not binding]
        if exact:
            item, binding = exact[0]
        elif len(fits) == 1 and not self.rivals(wanted, fits[0][0]):
            item, binding = fits[0]
        else:
            return False
        for net, target in binding.items():
            self.bound[net] = target
            self.taken[target] = net
        self.free.remove(item)
        self.found[wanted.name] = [(wanted.name, item)]
        return True

    def rivals(self, wanted, item):
        return any(other is not wanted and other.name not in self.found
                   and self.binding(other, item) is not None
                   for other in self.schematic)

    def chains(self):
        self.settle(self.series)

    def series(self, wanted):
        for first in self.free:
            chain = self.chain(wanted, first)
            if chain:
                self.take(wanted, chain)
                return True
        return False

    def take(self, wanted, parts):
        for item in parts:
            self.free.remove(item)
        self.found[wanted.name] = [(f"{wanted.name}_{k + 1}", item)
                                   for k, item in enumerate(parts)]

    def chain(self, wanted, item):
        """Segments in series from item that run from the first end of wanted
        to its second, or None. An unnamed far end is bound here."""
        start, end = wanted.ends
        ends = [self.resolve(net) for net in item.ends]
        if not self.alike(wanted, item) or ends.count(start) != 1:
            return None
        far = item.ends[1 - ends.index(start)]
        chain = [item]
        open_end = end not in self.named and end not in self.taken
        while self.resolve(far) is None and self.degree.get(far) == 2:
            if open_end and same_size(sum(part.l for part in chain), wanted.l):
                break
            item = next((other for other in self.free
                         if other not in chain and far in other.ends), None)
            if item is None or not self.alike(wanted, item) or item.ends.count(far) != 1:
                return None
            chain.append(item)
            far = item.ends[1 - item.ends.index(far)]
        if len(chain) < 2 or not same_size(sum(part.l for part in chain), wanted.l):
            return None
        if self.resolve(far) is None and open_end:
            self.bound[far] = end
            self.taken[end] = far
        elif self.resolve(far) != end:
            return None
        return chain

    def parallels(self):
        for wanted in self.schematic:
            if wanted.name in self.found or not wanted.model.startswith("cap_"):
                continue
            ends = sorted(wanted.ends)
            parts = [item for item in self.free if item.model == wanted.model
                     and sorted(str(self.resolve(net)) for net in item.ends) == ends
                     and [self.resolve(net) for net in item.bulk] == list(wanted.bulk)]
            if len(parts) > 1 and same_size(sum(part.w * part.l for part in parts),
                                            wanted.w * wanted.l):
                self.take(wanted, parts)


def in_order(schematic, extracted):
    """Extracted devices that match the schematic, in its order and with
    their names, and the rest in extraction order."""
    match = Match(schematic, extracted)
    match.one_by_one()
    match.chains()
    match.parallels()

    groups = {item.first.mos_key(): item for item in extracted if isinstance(item, Group)}
    ordered, placed = [], set()
    for wanted in schematic:
        if not wanted.mos:
            for name, item in match.found.get(wanted.name, []):
                ordered.append((name, item))
                placed.add(id(item))
            continue
        group = groups.get(wanted.mos_key())
        if group is not None and id(group) not in placed:
            ordered.append((wanted.name, group))
            placed.add(id(group))
    rest = [(item.name, item) for item in extracted if id(item) not in placed]
    return ordered + rest


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def merge(text, schematic=None):
    """The netlist with every group of parallel fingers as one instance.

    Fingers are parallel when they share model, length, gate, bulk and the
    pair of drain and source nets in either order. Widths, finger counts and
    junction areas and perimeters add up, each side taken in the first
    finger's orientation. Given the schematic's text, every instance that
    matches a schematic device takes its name and its place in the
    schematic's order, so that fixed mismatch seeds keep to their devices
    whatever order the extraction lists them in. Instances that match none
    follow in extraction order.
    """
    lines, groups, extracted = [], {}, []
    for line in joined_lines(text):
        item = device(line, strict=True)
        if item is None:
            lines.append(line)
            continue
        if not extracted:
            lines.append(None)
        if not item.mos:
            extracted.append(item)
            continue
        key = item.mos_key()
        if key not in groups:
            groups[key] = Group(item)
            extracted.append(groups[key])
        groups[key].add(item)

    if schematic is None:
        ordered = [(item.name, item) for item in extracted]
    else:
        ordered = in_order(schematic_devices(schematic), extracted)
    block = [item.line(name) for name, item in ordered]

    text_out = []
    for line in lines:
        text_out.extend(block if line is None else [line])
    return "\n".join(text_out) + "\n", len(groups)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("merged")
    parser.add_argument("--schematic", help="take instance names and order from it")
    args = parser.parse_args()
    source = pathlib.Path(args.netlist)
    if not source.exists():
        sys.exit(f"merge_fingers: no such file: {source}")
    text = source.read_text()
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        sys.exit(f"merge_fingers: {source} holds no subcircuit")
    try:
        schematic = None
        if args.schematic:
            schematic = pathlib.Path(args.schematic).read_text()
        merged, count = merge(text, schematic)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
    merged = merged.replace("extracted by Magic",
                            "extracted by Magic, parallel fingers merged", 1)
    pathlib.Path(args.merged).write_text(merged)
    print(f"merge_fingers: {count} MOS instances written to {args.merged}")


if __name__ == "__main__":
    main()
