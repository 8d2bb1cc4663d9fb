#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# output.py  buffer, noise and whole-mixer comparison runs
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import sys

import numpy as np

import blocks
from blocks import ROOT, BenchError, show

sys.path.insert(0, str(ROOT / "benches"))

import twotone_post                                       # noqa: E402
from paua.spectrum import suppression_db                  # noqa: E402

HERE = ROOT / "benches" / "model"

IF_PINS = ("v(ifp)", "v(ifn)")

# buffer window, after the input coupling has settled
BUFFER_START = 2000e-9

# static LO states, half the differential LO peak on each gate
LO_PEAK_MV = 445.0
LO_TOLERANCE_MV = 5.0
CLOSED = {"a": ("xcore.xlo_pa", "xcore.xlo_nb"),
          "b": ("xcore.xlo_na", "xcore.xlo_pb")}
SOURCE = "rrf"

BIAS_NETS = ("vref", "vglo", "vgrf")

# standalone drive, 27.3 mV per side per tone at the inputs, at the DC of the
# core's outputs (full swing for the buffer's first cut of 6.8 dB)
ATONE = 0.0273
VOUT = 1.05

# common mode on both inputs for the conversion run, 10 MHz peak
CM_TEST = 0.01
BEAT = 10e6

PAIR = ("xmp", "xmn")
TAILS = ("xmtp", "xmtn")


# ----------------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------------

def buffer_deck(work: pathlib.Path, atone: float, vout: float,
                acm: float = 0.0) -> pathlib.Path:
    return blocks.write_deck(work, HERE / "buffer.sp",
                             {"atone": atone, "vout": vout, "acm": acm})


def buffer_figures(work: pathlib.Path) -> dict:
    """IF tones, IM3 products and the IM3 per tone cubed of each product."""
    plot = blocks.load(work, "buffer.raw", IF_PINS)
    values = twotone_post.window_phasors(plot, BUFFER_START)
    tones, im3 = values[:2], values[2:]
    if min(np.abs(tones)) < 1e-3:
        raise BenchError(f"{work.name}: the IF tones are missing")
    low, high = tones
    b3 = im3 / np.array([low ** 2 * np.conj(high), high ** 2 * np.conj(low)])
    return {"b3": b3, "tones": tones, "im3": im3}


def device_vector(plot, device, quantity):
    """A saved operating quantity of one buffer device, as ngspice names it."""
    for name in (f"@n.xbuf.{device}.nsg13_hv_pmos[{quantity}]",
                 f"v(@n.xbuf.{device}.nsg13_hv_pmos[{quantity}])"):
        if name in plot.data:
            return plot[name]
    raise BenchError(f"buffer.raw has no {quantity} of {device}")


def least_margin(plot, devices):
    """Least Vds - Vdsat over the window, the swing's peaks included."""
    time = plot["time"]
    inside = (time >= BUFFER_START) & (time <= BUFFER_START + blocks.WINDOW)
    return min(float(np.min(device_vector(plot, device, "vds")[inside]
                            - device_vector(plot, device, "vdss")[inside]))
               for device in devices)


def full_swing_figures(work: pathlib.Path) -> dict:
    """Phasors at the pins and at the inputs, margins and supply current."""
    plot = blocks.load(work, "buffer.raw", IF_PINS + ("v(outa)", "v(outb)"))
    output = twotone_post.window_phasors(plot, BUFFER_START)
    source = twotone_post.imd3_phasors(plot["time"],
                                       plot["v(outa)"] - plot["v(outb)"],
                                       BUFFER_START)
    if min(np.abs(output[:2])) < 1e-3:
        raise BenchError(f"{work.name}: the IF tones are missing")
    return {"output": output, "source": source,
            "triode_v": least_margin(plot, PAIR),
            "tail_v": least_margin(plot, TAILS),
            "idd": blocks.echoed(work, ["buffer_idd"])["buffer_idd"]}


def core_output_terms(core_work: pathlib.Path, start: float) -> dict:
    """Unbuffered IF tones and IM3 products and the 10 MHz common mode."""
    plot = blocks.load(core_work, "core.raw", ("v(outa)", "v(outb)"))
    outa, outb = plot["v(outa)"], plot["v(outb)"]
    values = twotone_post.imd3_phasors(plot["time"], outa - outb, start)
    common = blocks.window_phasors(plot, (outa + outb) / 2, start, (BEAT,))[0]
    if min(np.abs(values[2:])) <= 0:
        raise BenchError(f"{core_work.name}: no IM3 products at the core's outputs")
    return {"tones": values[:2], "im3": values[2:], "common": abs(common)}


def buffer_check(work: pathlib.Path, core_work: pathlib.Path,
                 core_start: float, vout: float) -> dict:
    """The buffer at full swing, without and with a 10 MHz common mode.

    The common mode's products are the change of the 5 and 35 MHz lines
    between the two runs. They are scaled to the core's own common mode and
    tones, referred to the input through the buffer's gain, and taken as a
    fraction of the core's IM3 products with the injection off.
    """
    quiet, common = blocks.run_all(
        [buffer_deck(work / "quiet", ATONE, vout),
         buffer_deck(work / "common", ATONE, vout, CM_TEST)])
    quiet, common = full_swing_figures(quiet), full_swing_figures(common)
    core = core_output_terms(core_work, core_start)

    output = quiet["output"]
    gain = np.abs(output[:2] / quiet["source"][:2])
    imd3 = np.abs(output[2:] / output[:2])

    # each product against the input tone that it rides on, 15 and 25 MHz
    converted = np.abs(common["output"][2:] - output[2:])
    per_volt = converted / (CM_TEST * np.abs(quiet["source"][:2]))
    referred = per_volt * core["common"] * np.abs(core["tones"]) / gain
    fraction = referred / np.abs(core["im3"])

    return {"imd3_dbc": float(20 * np.log10(max(imd3))),
            "gain_db": float(20 * np.log10(gain[0])),
            "idd_ma": 1e3 * quiet["idd"],
            "cm_fraction": float(max(fraction)),
            "core_cm_mv": 1e3 * core["common"],
            "triode_v": min(quiet["triode_v"], common["triode_v"]),
            "tail_v": min(quiet["tail_v"], common["tail_v"])}


def bias_vref(work: pathlib.Path) -> float:
    """VREF at the operating point of a buffer run."""
    return blocks.echoed(work, ["buffer_vref"])["buffer_vref"]


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_deck(work: pathlib.Path, vgrf: float) -> pathlib.Path:
    return blocks.write_deck(work, HERE / "noise.sp", {"vgrf": vgrf})


def noise_table(path):
    """Output noise of each entry in V^2/Hz from ngspice's print of noise1."""
    if not path.exists():
        raise BenchError(f"{path.name} missing, the noise analysis did not run")
    values, bad = {}, []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*onoise_(.+?) = (\S+)\s*$", line)
        if match:
            name, value = match[1].lower(), float(match[2])
            if not math.isfinite(value) or value < 0:
                bad.append(name)
            values.setdefault(name, value)
    if bad:
        raise BenchError(f"{path.name}: negative or non-finite noise in "
                         + ", ".join(bad[:6]))
    if "spectrum" not in values:
        raise BenchError(f"{path.name} holds no output noise")
    return values


def state_noise(work, state):
    values = noise_table(work / f"noise_{state}.txt")

    # A fully-on switch must make channel noise, and the poly resistors must
    # make thermal noise, before the densities can be trusted.
    for switch in CLOSED[state]:
        channel = [value for name, value in values.items()
                   if name.startswith(f"n.{switch}.") and name.endswith("_idid")]
        if not channel or min(channel) <= 0:
            raise BenchError(f"state {state}: closed switch {switch} gives no "
                             f"positive channel noise")
    thermal = sum(value for name, value in values.items()
                  if name.startswith("n.xcore.") and "body thermal" in name)
    if not thermal > 0:
        raise BenchError(f"state {state}: the core's poly resistors give no "
                         f"thermal noise")

    if SOURCE not in values:
        raise BenchError(f"state {state}: no noise entry for the source {SOURCE}")
    output = values["spectrum"] - values[SOURCE]
    if not output > 0:
        raise BenchError(f"state {state}: output noise {output:.3g} V^2/Hz")
    return output


def noise_figures(work: pathlib.Path) -> dict:
    """IF noise densities in both LO states, the source's own noise removed."""
    levels = blocks.echoed(work, [f"lo_{side}_{state}_mv" for state in "ab"
                                  for side in ("up", "down")])
    for name, level in levels.items():
        if abs(level - LO_PEAK_MV) > LO_TOLERANCE_MV:
            raise BenchError(f"{name} is {level:.1f} mV, not {LO_PEAK_MV:.0f}")
    return {f"noise_out_{state}": state_noise(work, state) for state in "ab"}


# ----------------------------------------------------------------------------
# Whole mixer, two-tone case
# ----------------------------------------------------------------------------

def add_bias_nets(body):
    """Two-tone deck that also saves and writes the whole mixer's bias nets."""
    extra = "".join(f" v(xdut.{net})" for net in BIAS_NETS)
    for pattern in (r"^save .*$", r"^write twotone\.raw .*$"):
        body, count = re.subn(pattern, lambda m: m[0] + extra, body,
                              count=1, flags=re.M)
        if count != 1:
            raise BenchError(f"two-tone deck has no line {pattern}")
    # signoff sim puts the project's root in for $ROOT and write_deck does not
    return body.replace("$ROOT", str(ROOT))


def comparison_deck(work: pathlib.Path) -> pathlib.Path:
    return blocks.write_deck(work, ROOT / "benches" / "twotone.sp",
                             edit=add_bias_nets)


def comparison_figures(work: pathlib.Path) -> dict:
    """IF phasors and suppression of the two-tone case, bias nets when off."""
    plot = blocks.load(work, "twotone.raw",
                IF_PINS + tuple(f"v(xdut.{net})" for net in BIAS_NETS))
    off = twotone_post.window_phasors(plot, twotone_post.OFF)
    on = twotone_post.window_phasors(plot, twotone_post.NORMAL)
    low, high, _ = suppression_db(twotone_post.imd3_levels(off),
                                  twotone_post.imd3_levels(on))
    figures = {"off": off, "on": on, "supp": np.array([low, high])}
    for net in BIAS_NETS:
        figures[net] = blocks.window_mean(plot, plot[f"v(xdut.{net})"],
                                          twotone_post.OFF)
    return figures


# ----------------------------------------------------------------------------
# Standalone runs
# ----------------------------------------------------------------------------

def main():
    work = blocks.folder()

    # the buffer run gives VREF, which holds VGRF in the noise run
    buffer_work, compare_work = blocks.run_all(
        [buffer_deck(work / "buffer", ATONE, VOUT),
         comparison_deck(work / "compare")])
    vref = bias_vref(buffer_work)
    noise_work = blocks.simulate(noise_deck(work / "noise", vref))

    buffer = buffer_figures(buffer_work)
    noise = noise_figures(noise_work)
    whole = comparison_figures(compare_work)

    for name, k in (("low", 0), ("high", 1)):
        show(f"buffer_b3_{name}", abs(buffer["b3"][k]), 6)
        show(f"buffer_b3_{name}_deg", float(np.degrees(np.angle(buffer["b3"][k]))), 2)
        show(f"buffer_tone_{name}_mv", 1e3 * abs(buffer["tones"][k]), 3)
        show(f"buffer_im3_{name}_dbc",
             float(20 * np.log10(abs(buffer["im3"][k]) / abs(buffer["tones"][k]))), 2)
    show("buffer_vref_v", vref)
    for state in "ab":
        show(f"noise_out_{state}_nv", 1e9 * math.sqrt(noise[f"noise_out_{state}"]), 3)
    for name, k in (("low", 0), ("high", 1)):
        show(f"compare_tone_{name}_mv", 1e3 * abs(whole["off"][k]), 3)
        show(f"compare_supp_{name}_db", whole["supp"][k], 2)
    show("compare_supp_db", float(min(whole["supp"])), 2)
    for net in BIAS_NETS:
        show(f"compare_{net}_v", whole[net])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        sys.exit(f"output: {error}")
