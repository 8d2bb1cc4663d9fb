#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_post.py  DSB noise figure estimate from two LO states
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from paua.rawfile import run_plot                        # noqa: E402
from paua.spectrum import db, resample, source_amplitude, tone_amplitudes  # noqa: E402

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0
SOURCE_DBM = -25.0
IF_PERIOD = 200e-9 / 3
WINDOW = 600e-9 - IF_PERIOD
SETTLE_DB = 0.1
LO_PEAK_MV = 445.0
LO_TOLERANCE_MV = 5.0

POLY = ("rppd", "rsil", "rhigh")
SWITCHES = {"a": ("xdut.xcore.xlo_pa", "xdut.xcore.xlo_nb"),
            "b": ("xdut.xcore.xlo_na", "xdut.xcore.xlo_pb")}



class BenchError(RuntimeError):
    pass


def folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


# ----------------------------------------------------------------------------
# Netlist walk, instance path to subcircuit
# ----------------------------------------------------------------------------

def subcircuit_instances(*paths):
    """{subckt: {instance: subckt it calls}}, names in lower case."""
    table, current, lines = {}, None, []
    text = "\n".join(path.read_text() for path in paths)
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = table.setdefault(words[1], {})
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            current[words[0]] = plain[-1]
    return table


def kind_of(device, table):
    """Subcircuit of the instance that holds a noise generator, or None."""
    parts = device.split(".")
    if len(parts) < 3 or parts[1] != "xdut":
        return None
    kind = "paua_mixer"
    for name in parts[2:-1]:
        kind = table.get(kind, {}).get(name)
        if kind is None:
            return None
    return kind


# ----------------------------------------------------------------------------
# Noise tables
# ----------------------------------------------------------------------------

def read_noise(name):
    """Output noise densities in V^2/Hz from ngspice's print of noise1."""
    path = folder() / name
    if not path.exists():
        raise BenchError(f"{name} missing, the noise analysis did not run")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(onoise_.+?) = (\S+)\s*$", line)
        if match:
            values.setdefault(match[1].lower(), []).append(float(match[2]))
    if "onoise_spectrum" not in values:
        raise BenchError(f"{name} holds no output noise")
    return values


def devices(values):
    """Device totals and their generators, as {device: (total, {gen: psd})}."""
    names = [name[len("onoise_"):] for name in values if name != "onoise_spectrum"]
    heads = set(names)
    found = {}
    for name in names:
        head = next((h for h in heads if name.startswith(h + "_")), None)
        if head is None:
            found.setdefault(name, [0.0, {}])[0] = sum(values["onoise_" + name])
        else:
            found.setdefault(head, [0.0, {}])[1][name[len(head) + 1:]] = \
                min(values["onoise_" + name])
    return found


def check_signs(state, found):
    bad = [f"{device} {gen or 'total'} {value:.3g}"
           for device, (total, gens) in found.items()
           for gen, value in [("", total), *gens.items()]
           if not math.isfinite(value) or value < 0]
    if bad:
        raise BenchError(f"state {state}: negative or non-finite noise: "
                         + ", ".join(bad[:6]))


def check_switches(state, found):
    for switch in SWITCHES[state]:
        key = next((d for d in found if d.startswith(f"n.{switch}.")), None)
        if key is None:
            raise BenchError(f"state {state}: no noise entry for {switch}")
        channel = {g: v for g, v in found[key][1].items() if g.endswith("idid")}
        if not channel or min(channel.values()) <= 0:
            raise BenchError(f"state {state}: closed switch {switch} gives "
                             f"no positive channel noise {channel}")


# ----------------------------------------------------------------------------
# Conversion gain
# ----------------------------------------------------------------------------

def logged(name):
    text = (folder() / "run.log").read_text()
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if not found:
        raise BenchError(f"{name} not printed by the deck")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BenchError(f"{name} is {found[-1]}")
    return value


def core_gain():
    """OUTA-OUTB tone over source open-circuit voltage, last IF period."""
    plot = run_plot("noise_tran.raw")
    time = plot["time"]
    core = plot["v(xdut.outa)"] - plot["v(xdut.outb)"]
    source = source_amplitude(SOURCE_DBM)
    last, before = (tone_amplitudes(resample(time, core, start, IF_PERIOD),
                                    IF_PERIOD, [15e6])[0] / source
                    for start in (WINDOW, WINDOW - IF_PERIOD))
    if abs(db(last / before)) > SETTLE_DB:
        raise BenchError(f"core conversion not settled: {db(before):.2f} dB "
                         f"then {db(last):.2f} dB")
    return last


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    table = subcircuit_instances(folder() / "run.sp", folder() / "cells.spice")

    for state in ("a", "b"):
        for side in ("up", "down"):
            level = logged(f"lo_{side}_{state}_mv")
            if abs(level - LO_PEAK_MV) > LO_TOLERANCE_MV:
                raise BenchError(f"state {state}: LO gate {side} by "
                                 f"{level:.1f} mV, not {LO_PEAK_MV:.0f}")

    states = {}
    for state in ("a", "b"):
        values = read_noise(f"noise_{state}.txt")
        found = devices(values)
        check_signs(state, found)
        check_switches(state, found)
        states[state] = (values["onoise_spectrum"][0], found)

    # each cell pair conducts for about half the LO period
    output = sum(total for total, _ in states.values()) / 2
    if not output > 0:
        raise BenchError(f"output noise {output:.3g} V^2/Hz")

    shares = {}
    for total, found in states.values():
        for device, (psd, _) in found.items():
            shares.setdefault(kind_of(device, table), 0.0)
            shares[kind_of(device, table)] += psd / 2 / output
    for kind in ("rppd", "rsil"):
        if not shares.get(kind, 0.0) > 0:
            raise BenchError(f"{kind} resistors give no noise in .noise")
    thermal = sum(value for _, found in states.values()
                  for device, (_, gens) in found.items()
                  if kind_of(device, table) in POLY
                  for gen, value in gens.items() if "thermal" in gen)
    if not thermal > 0:
        raise BenchError("poly resistors give no thermal noise in .noise")

    buffer_db = logged("buffer_gain_db")
    gain = core_gain() * 10 ** (buffer_db / 20)

    # source noise of both sidebands, converted at the wanted sideband's gain
    source = 2 * gain ** 2 * 4 * BOLTZMANN * T0 * SOURCE_OHM
    nf_db = 10 * math.log10(1 + output / source)

    ranked = sorted(((psd / 2 / output, device)
                     for _, found in states.values()
                     for device, (psd, _) in found.items()), reverse=True)
    merged = {}
    for share, device in ranked:
        merged[device] = merged.get(device, 0.0) + share
    print("largest contributors, share of the averaged output noise:")
    for device, share in sorted(merged.items(), key=lambda x: -x[1])[:8]:
        print(f"    {device:<48s} {100 * share:6.2f} %")

    print("estimate: static LO states in .noise, not a periodic noise analysis")
    print(f"noise_out_a_nv = {1e9 * math.sqrt(states['a'][0]):.3f}")
    print(f"noise_out_b_nv = {1e9 * math.sqrt(states['b'][0]):.3f}")
    print(f"noise_conv_gain_db = {db(gain):.2f}")
    print(f"noise_rppd_share_pct = {100 * shares['rppd']:.2f}")
    print(f"noise_rsil_share_pct = {100 * shares['rsil']:.2f}")
    print(f"noise_poly_share_pct = "
          f"{100 * sum(shares.get(k, 0.0) for k in POLY):.2f}")
    print(f"nf_dsb_db = {nf_db:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"noise: {error}")
