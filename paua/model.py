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

# Complex values are stored as [magnitude, degrees].
REAL, COMPLEX, LEVELS = "real", "complex", "levels"

SCHEMA = {
    "p_ref_dbm":          REAL,       # level of the block runs, per tone
    "gate_gain":          REAL,       # RF gate tone per source tone
    "tone_gain_low":      COMPLEX,    # IF tone at 15 MHz per source tone
    "tone_gain_high":     COMPLEX,    # IF tone at 25 MHz per source tone
    "gm1":                REAL,       # static on-state cell, A/V
    "gm2":                REAL,       # A/V^2
    "gm3":                REAL,       # A/V^3
    "a2_low":             COMPLEX,    # effective a2/a1 with the LO switching, 1/V
    "a2_high":            COMPLEX,
    "a3_low":             COMPLEX,    # effective a3/a1 with the LO switching, 1/V^2
    "a3_high":            COMPLEX,
    "buffer_b3_low":      COMPLEX,    # buffer IM3 per IF tone cubed, 1/V^2
    "buffer_b3_high":     COMPLEX,
    "det_conv":           COMPLEX,    # DET beat per source tone squared, 1/V
    "det_levels_dbm":     LEVELS,
    "det_shape_db":       LEVELS,     # conversion against its value at p_ref
    "path_gain":          COMPLEX,    # VGRF over DET at 10 MHz
    "noise_out_a":        REAL,       # IF noise density, LO state A, V^2/Hz
    "noise_out_b":        REAL,       # LO state B, V^2/Hz
    "noise_gain":         REAL,       # IF tone per source tone, V/V
}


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
    if not isinstance(value, list) or len(value) < 2:
        raise ValueError(f"parameter {name} is not a list of two or more "
                         f"numbers: {value!r}")
    return np.array([_real(name, part) for part in value])


def check_params(raw):
    """Typed parameters from a decoded JSON object."""
    if not isinstance(raw, dict):
        raise ValueError("parameters are not a JSON object")
    readers = {REAL: _real, COMPLEX: _complex, LEVELS: _levels}
    params = {}
    for name, kind in SCHEMA.items():
        if name not in raw:
            raise ValueError(f"parameter {name} is missing")
        params[name] = readers[kind](name, raw[name])

    levels, shape = params["det_levels_dbm"], params["det_shape_db"]
    if levels.size != shape.size:
        raise ValueError("parameter det_shape_db does not match "
                         "det_levels_dbm in length")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("parameter det_levels_dbm is not increasing")
    for name in ("gate_gain", "noise_gain", "noise_out_a", "noise_out_b"):
        if not params[name] > 0:
            raise ValueError(f"parameter {name} must be positive")
    return params


def load_params(path):
    try:
        raw = json.loads(pathlib.Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    return check_params(raw)


def export_params(params):
    """JSON-ready form of typed parameters, complex as [magnitude, degrees]."""
    out = {}
    for name, kind in SCHEMA.items():
        value = params[name]
        if kind == COMPLEX:
            value = complex(value)
            out[name] = [float(abs(value)), float(np.degrees(np.angle(value)))]
        elif kind == LEVELS:
            out[name] = [float(v) for v in value]
        else:
            out[name] = float(value)
    return out


# ----------------------------------------------------------------------------
# Drive levels
# ----------------------------------------------------------------------------

def source_amplitude(p_dbm):
    """Open-circuit peak voltage of a 50 ohm source of this available power."""
    return 2 * np.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (p_dbm / 10))


def iip3_amplitude(a1, a3):
    """Gate amplitude per tone at which IM3 equals the tone."""
    return math.sqrt(4 / 3 * abs(a1 / a3))


def detector_beat(params, p_dbm):
    """DET beat phasor, with the detector's law taken from its level run."""
    source = source_amplitude(p_dbm)
    shape_db = np.interp(p_dbm, params["det_levels_dbm"],
                         params["det_shape_db"])
    if not params["det_levels_dbm"][0] <= p_dbm <= params["det_levels_dbm"][-1]:
        # outside the run, the end slopes go on
        levels, shape = params["det_levels_dbm"], params["det_shape_db"]
        end = 0 if p_dbm < levels[0] else -2
        slope = (shape[end + 1] - shape[end]) / (levels[end + 1] - levels[end])
        shape_db = shape[end] + slope * (p_dbm - levels[end])
    return params["det_conv"] * source ** 2 * 10 ** (shape_db / 20)


# ----------------------------------------------------------------------------
# IMD3
# ----------------------------------------------------------------------------

def imd3(params, p_dbm, injection=True):
    """IF tones and IM3 phasors of both products at one level per tone.

    The lower product 2 f1 - f2 sees the conjugate of the injected phasor
    and is held against the 15 MHz tone, the upper one sees the phasor itself
    and is held against 25 MHz.
    """
    source = source_amplitude(p_dbm)
    gate = params["gate_gain"] * source
    tone_low = params["tone_gain_low"] * source
    tone_high = params["tone_gain_high"] * source

    injected = params["path_gain"] * detector_beat(params, p_dbm)
    if not injection:
        injected = 0j

    # core: i = a1 v + a2 v^2 + a3 v^3 on the gate, referred to the tone
    core_low = tone_low * (0.75 * params["a3_low"] * gate ** 2
                           + params["a2_low"] * np.conj(injected))
    core_high = tone_high * (0.75 * params["a3_high"] * gate ** 2
                             + params["a2_high"] * injected)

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


def ratio(params, p_dbm):
    """Delivered over needed injection on each product, as complex ratios."""
    source = source_amplitude(p_dbm)
    gate = params["gate_gain"] * source
    injected = params["path_gain"] * detector_beat(params, p_dbm)
    need_low = -0.75 * params["a3_low"] * gate ** 2 / params["a2_low"]
    need_high = -0.75 * params["a3_high"] * gate ** 2 / params["a2_high"]
    return np.conj(injected) / need_low, injected / need_high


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
