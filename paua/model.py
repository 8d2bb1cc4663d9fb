# ----------------------------------------------------------------------------
# model.py  IMD3 suppression and noise figure model
# ----------------------------------------------------------------------------

import json
import math
import pathlib

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Complex values are stored as [magnitude, degrees]. A value of kind
# per_level holds one entry for each level of levels_dbm, in that order.
REAL, COMPLEX, LEVELS = "real", "complex", "levels"
PER_LEVEL = "per_level"

# name: (kind, block run that must give it)
SCHEMA = {
    "p_ref_dbm":        (REAL,      "core"),       # level of the reference runs, per tone
    "levels_dbm":       (LEVELS,    "core"),       # levels of the core and detector runs
    "gate_gain_low":    (COMPLEX,   "input"),      # RF gate tone per source tone, 900 MHz
    "gate_gain_high":   (COMPLEX,   "input"),      # 910 MHz
    "tone_gain_low":    (PER_LEVEL, "core"),       # IF tone at 15 MHz per source tone
    "tone_gain_high":   (PER_LEVEL, "core"),       # IF tone at 25 MHz per source tone
    "a3_low":           (PER_LEVEL, "core"),       # effective a3/a1 with the LO switching, 1/V^2
    "a3_high":          (PER_LEVEL, "core"),
    "a2_low":           (PER_LEVEL, "core"),       # IF effect of VGRF per tone, 1/V
    "a2_high":          (PER_LEVEL, "core"),
    "gm1_eff":          (REAL,      "core"),       # RF device at 900 MHz, LO switching, A/V
    "gm3_eff":          (REAL,      "core"),       # RF device at 890 MHz, A/V^3
    "buffer_b3_low":    (COMPLEX,   "buffer"),     # buffer IM3 per IF tone cubed, 1/V^2
    "buffer_b3_high":   (COMPLEX,   "buffer"),
    "det_conv":         (PER_LEVEL, "detector"),   # DET beat per source tone squared, 1/V
    "path_gain":        (COMPLEX,   "amplifier"),  # VGRF over DET at 10 MHz
    "noise_out_a":      (REAL,      "noise"),      # IF noise density, LO state A, V^2/Hz
    "noise_out_b":      (REAL,      "noise"),      # LO state B, V^2/Hz
    "noise_gain":       (REAL,      "core"),       # IF tone per source tone, V/V
}
BLOCK_RUNS = ("input", "core", "detector", "amplifier", "buffer", "noise")


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"parameter {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"parameter {name} is not finite: {value!r}")
    return float(value)


def _complex(name, value):
    if not isinstance(value, list) or len(value) != 2:
        raise ValueError(f"parameter {name} is not [magnitude, degrees]: "
                         f"{value!r}")
    magnitude, degrees = (_real(name, part) for part in value)
    if magnitude < 0:
        raise ValueError(f"parameter {name} has a negative magnitude")
    return magnitude * np.exp(1j * np.radians(degrees))


def _levels(name, value):
    if not isinstance(value, list) or not value:
        raise ValueError(f"parameter {name} is not a list of numbers: "
                         f"{value!r}")
    return np.array([_real(name, part) for part in value])


def _per_level(name, value):
    if not isinstance(value, list) or not value:
        raise ValueError(f"parameter {name} is not a list of "
                         f"[magnitude, degrees]: {value!r}")
    return np.array([_complex(name, part) for part in value])


def check_params(raw):
    """Typed parameters from a decoded JSON object.

    Every parameter must name the block run that gave it, and that run must
    be the one the schema expects, so a file filled from a run of the whole
    mixer is refused.
    """
    if not isinstance(raw, dict):
        raise ValueError("parameters are not a JSON object")
    sources = raw.get("sources")
    if not isinstance(sources, dict):
        raise ValueError("parameters name no block run for any value "
                         "(no 'sources' object)")
    readers = {REAL: _real, COMPLEX: _complex, LEVELS: _levels,
               PER_LEVEL: _per_level}
    params = {}
    for name, (kind, block) in SCHEMA.items():
        if name not in raw:
            raise ValueError(f"parameter {name} is missing")
        if sources.get(name) != block:
            raise ValueError(f"parameter {name} comes from "
                             f"{sources.get(name)!r}, not from the {block} "
                             f"block run")
        params[name] = readers[kind](name, raw[name])

    levels = params["levels_dbm"]
    if np.any(np.diff(levels) <= 0):
        raise ValueError("parameter levels_dbm is not increasing")
    if not np.any(np.isclose(levels, params["p_ref_dbm"])):
        raise ValueError("parameter p_ref_dbm is not one of levels_dbm")
    for name, (kind, _) in SCHEMA.items():
        if kind == PER_LEVEL and params[name].size != levels.size:
            raise ValueError(f"parameter {name} does not match levels_dbm "
                             f"in length")
    for name in ("noise_gain", "noise_out_a", "noise_out_b"):
        if not params[name] > 0:
            raise ValueError(f"parameter {name} must be positive")
    for name in ("gate_gain_low", "gate_gain_high"):
        if not abs(params[name]) > 0:
            raise ValueError(f"parameter {name} must not be zero")
    return params


def load_params(path):
    try:
        raw = json.loads(pathlib.Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    return check_params(raw)


def _pair(value):
    value = complex(value)
    return [float(abs(value)), float(np.degrees(np.angle(value)))]


def export_params(params, sources=None):
    """JSON-ready form of typed parameters, complex as [magnitude, degrees]."""
    out = {}
    for name, (kind, block) in SCHEMA.items():
        value = params[name]
        if kind == COMPLEX:
            out[name] = _pair(value)
        elif kind == PER_LEVEL:
            out[name] = [_pair(v) for v in value]
        elif kind == LEVELS:
            out[name] = [float(v) for v in value]
        else:
            out[name] = float(value)
    out["sources"] = dict(sources) if sources is not None else {
        name: block for name, (_, block) in SCHEMA.items()}
    return out


# ----------------------------------------------------------------------------
# Drive levels and the level law
# ----------------------------------------------------------------------------

def source_amplitude(p_dbm):
    """Open-circuit peak voltage of a 50 ohm source of this available power."""
    return 2 * np.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (p_dbm / 10))


def iip3_amplitude(a1, a3):
    """Gate amplitude per tone at which IM3 equals the tone."""
    return math.sqrt(4 / 3 * abs(a1 / a3))


def at_level(params, name, p_dbm):
    """A per-level parameter at any level, straight in the source power.

    A fifth-order term adds (25/6) a5 A^2 to the effective a3, and a fourth-
    order detector term adds to its conversion in the same way, so each is
    linear in the tone's power. Between the runs' levels the value is
    interpolated on that line, beyond them the end segment goes on, and a
    single level gives a flat law.
    """
    values = params[name]
    power = source_amplitude(params["levels_dbm"]) ** 2
    if values.size == 1:
        return complex(values[0])
    here = source_amplitude(p_dbm) ** 2
    k = int(np.clip(np.searchsorted(power, here) - 1, 0, power.size - 2))
    slope = (values[k + 1] - values[k]) / (power[k + 1] - power[k])
    return complex(values[k] + slope * (here - power[k]))


def gates(params, p_dbm):
    source = source_amplitude(p_dbm)
    return params["gate_gain_low"] * source, params["gate_gain_high"] * source


def detector_beat(params, p_dbm):
    """DET beat phasor at one level per tone."""
    return at_level(params, "det_conv", p_dbm) * source_amplitude(p_dbm) ** 2


def delivered(params, p_dbm):
    """Injection at VGRF, the path gain on the detector's beat."""
    return params["path_gain"] * detector_beat(params, p_dbm)


# ----------------------------------------------------------------------------
# IMD3
# ----------------------------------------------------------------------------

def imd3(params, p_dbm, injection=True):
    """IF tones and IM3 phasors of both products at one level per tone.

    The lower product 2 f1 - f2 grows as g1^2 conj(g2), sees the conjugate
    of the injected phasor and is held against the 15 MHz tone. The upper
    one grows as g2^2 conj(g1), sees the phasor itself and is held against
    25 MHz.
    """
    source = source_amplitude(p_dbm)
    gate_low, gate_high = gates(params, p_dbm)
    tone_low = at_level(params, "tone_gain_low", p_dbm) * source
    tone_high = at_level(params, "tone_gain_high", p_dbm) * source
    injected = delivered(params, p_dbm) if injection else 0j

    # core: i = a1 v + a2 v^2 + a3 v^3 on the gate, referred to the tone
    core_low = tone_low * (
        0.75 * at_level(params, "a3_low", p_dbm) * gate_low * np.conj(gate_high)
        + at_level(params, "a2_low", p_dbm) * np.conj(injected))
    core_high = tone_high * (
        0.75 * at_level(params, "a3_high", p_dbm) * gate_high * np.conj(gate_low)
        + at_level(params, "a2_high", p_dbm) * injected)

    # buffer third-order term, after the core
    buffer_low = params["buffer_b3_low"] * tone_low ** 2 * np.conj(tone_high)
    buffer_high = params["buffer_b3_high"] * tone_high ** 2 * np.conj(tone_low)

    return {"tone_low": tone_low, "tone_high": tone_high,
            "injected": injected,
            "im3_low": core_low + buffer_low,
            "im3_high": core_high + buffer_high}


def imd3_dbc(params, p_dbm, injection=True):
    """IMD3 of the lower and upper product in dBc."""
    out = imd3(params, p_dbm, injection)
    return (20 * math.log10(abs(out["im3_low"]) / abs(out["tone_low"])),
            20 * math.log10(abs(out["im3_high"]) / abs(out["tone_high"])))


def suppression_pair_db(params, p_dbm):
    off = imd3_dbc(params, p_dbm, injection=False)
    on = imd3_dbc(params, p_dbm, injection=True)
    return off[0] - on[0], off[1] - on[1]


def suppression_db(params, p_dbm):
    """Suppression of the worse product, injection off against on."""
    return min(suppression_pair_db(params, p_dbm))


def mode_suppression_db(params, inj_off, mon_det, mon_bias, p_dbm=-25.0):
    """Suppression in a test-control mode.

    Injection-off and detector-monitor both open the injection, so IMD3 is
    the same with and without it. Bias-monitor only routes VREF to TEST.
    """
    del mon_bias
    if inj_off or mon_det:
        return 0.0
    return suppression_db(params, p_dbm)


def need(params, p_dbm):
    """Injection at VGRF that cancels each product, buffer term included.

    Both are given as the phasor at VGRF, so the lower product's need is
    the conjugate of what its own term takes.
    """
    out = imd3(params, p_dbm, injection=False)
    need_low = -out["im3_low"] / (
        out["tone_low"] * at_level(params, "a2_low", p_dbm))
    need_high = -out["im3_high"] / (
        out["tone_high"] * at_level(params, "a2_high", p_dbm))
    return np.array([np.conj(need_low), need_high])


def ratio(params, p_dbm):
    """Delivered over needed injection on each product, as complex ratios.

    For the lower product both sides are conjugated, so its angle reads as
    the term it turns in that product.
    """
    injected = delivered(params, p_dbm)
    wanted = need(params, p_dbm)
    return np.array([np.conj(injected) / np.conj(wanted[0]),
                     injected / wanted[1]])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def nf_dsb_db(params):
    """DSB noise figure from the two static LO states.

    Each cell pair conducts for about half the LO period, so the output
    noise is the mean of the two states. Both sidebands of the source noise
    are converted at the wanted sideband's gain.
    """
    output = (params["noise_out_a"] + params["noise_out_b"]) / 2
    source = 2 * params["noise_gain"] ** 2 * 4 * BOLTZMANN * T0 * SOURCE_OHM
    return 10 * math.log10(1 + output / source)
