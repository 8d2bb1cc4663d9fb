# ----------------------------------------------------------------------------
# test_model.py  IMD3 and injection model checks
# ----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from paua import model

CASES = model.pathlib.Path(__file__).resolve().parent / "cases" / "model"

A1, A3 = 20e-3, -4e-3
A2 = 10e-3
LEVELS = [-35.0, -25.0, -15.0]


def flat(value, count=len(LEVELS)):
    return [[abs(value), 0.0 if value >= 0 else 180.0]] * count


def device(a2=0.0, a3=A3, det_conv=0.0, det_deg=0.0, buffer=0.0, a3_levels=None):
    """Parameters of a memoryless polynomial device behind a unit gate gain."""
    raw = {
        "p_ref_dbm": -25.0, "levels_dbm": LEVELS,
        "gate_gain_low": [1.0, 0.0], "gate_gain_high": [1.0, 0.0],
        "tone_gain_low": flat(1.0), "tone_gain_high": flat(1.0),
        "a2_low": flat(a2 / A1), "a2_high": flat(a2 / A1),
        "a3_low": a3_levels or flat(a3 / A1),
        "a3_high": a3_levels or flat(a3 / A1),
        "gm1_eff": A1, "gm3_eff": abs(A3),
        "buffer_b3_low": [buffer, 0.0], "buffer_b3_high": [buffer, 0.0],
        "det_conv": [[det_conv, det_deg]] * len(LEVELS),
        "path_gain": [1.0, 0.0],
        "noise_out_a": 1e-15, "noise_out_b": 1e-15, "noise_gain": 3.0,
    }
    raw["sources"] = {name: block for name, (_, block) in model.SCHEMA.items()}
    return model.check_params(raw)


def ideal_conv(a2=A2, a3=A3):
    """Detector conversion that makes a2 B equal to -(3/4) a3 A^2.

    With a3 negative and a2 positive it is a positive real number.
    """
    return abs(0.75 * a3 / a2)


# ----------------------------------------------------------------------------
# Textbook third order
# ----------------------------------------------------------------------------

def test_cubic_device_gives_textbook_imd3():
    params = device()
    for p_dbm in (-35.0, -25.0, -15.0):
        amplitude = model.source_amplitude(p_dbm)
        expected = 20 * math.log10(0.75 * abs(A3) * amplitude ** 3
                                   / (A1 * amplitude))
        low, high = model.imd3_dbc(params, p_dbm, injection=False)
        assert low == pytest.approx(expected, abs=1e-9)
        assert high == pytest.approx(expected, abs=1e-9)


def test_cubic_device_meets_its_intercept():
    intercept = model.iip3_amplitude(A1, A3)
    p_ip3 = 10 * math.log10((intercept / 2) ** 2 / (2 * 50) / 1e-3)
    low, _ = model.imd3_dbc(device(), p_ip3, injection=False)
    assert low == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

def test_ideal_injection_cancels():
    params = device(a2=A2, det_conv=ideal_conv(), det_deg=0.0)
    assert model.suppression_db(params, -25.0) > 150


@pytest.mark.parametrize("theta_deg", [2.0, 5.0, 15.0, 40.0])
def test_phase_error_leaves_the_predicted_residue(theta_deg):
    params = device(a2=A2, det_conv=ideal_conv(), det_deg=theta_deg)
    expected = 20 * math.log10(
        1 / abs(1 - np.exp(1j * np.radians(theta_deg))))
    low, high = model.suppression_pair_db(params, -25.0)
    assert low == pytest.approx(expected, abs=1e-6)
    assert high == pytest.approx(expected, abs=1e-6)


def test_modes_open_the_injection():
    params = device(a2=A2, det_conv=ideal_conv(), det_deg=5.0)
    normal = model.suppression_db(params, -25.0)
    assert model.mode_suppression_db(params, True, False, False) == 0.0
    assert model.mode_suppression_db(params, False, True, False) == 0.0
    assert model.mode_suppression_db(params, False, False, True) == normal
    assert model.mode_suppression_db(params, False, False, False) == normal


def test_ideal_injection_meets_its_need():
    params = device(a2=A2, det_conv=ideal_conv(), det_deg=0.0)
    for value in model.ratio(params, -25.0):
        assert value == pytest.approx(1.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Level law
# ----------------------------------------------------------------------------

A5 = 0.5


def fifth_order(a3, a5):
    """Effective a3 of i = a1 v + a3 v^3 + a5 v^5 at each run level.

    Two tones of amplitude A give the product (3/4) a3 A^3 + (25/8) a5 A^5,
    so the effective a3 is a3 + (25/6) a5 A^2.
    """
    levels = []
    for p_dbm in LEVELS:
        amplitude = model.source_amplitude(p_dbm)
        value = (a3 + 25 / 6 * a5 * amplitude ** 2) / A1
        levels.append([abs(value), 0.0 if value >= 0 else 180.0])
    return levels


def textbook_dbc(a3, a5, p_dbm):
    amplitude = model.source_amplitude(p_dbm)
    product = 0.75 * a3 * amplitude ** 3 + 25 / 8 * a5 * amplitude ** 5
    return 20 * math.log10(abs(product) / (A1 * amplitude))


@pytest.mark.parametrize("p_dbm", [-33.0, -30.0, -25.0, -20.0, -17.0])
def test_fifth_order_follows_the_textbook_between_levels(p_dbm):
    params = device(a3_levels=fifth_order(A3, A5))
    low, high = model.imd3_dbc(params, p_dbm, injection=False)
    expected = textbook_dbc(A3, A5, p_dbm)
    assert low == pytest.approx(expected, abs=1e-9)
    assert high == pytest.approx(expected, abs=1e-9)


def test_fifth_order_changes_the_slope():
    cubic = device(a3_levels=fifth_order(A3, 0.0))
    quintic = device(a3_levels=fifth_order(0.0, A5))
    for params, slope in ((cubic, 2.0), (quintic, 4.0)):
        low_35, _ = model.imd3_dbc(params, -35.0, injection=False)
        low_15, _ = model.imd3_dbc(params, -15.0, injection=False)
        assert (low_15 - low_35) / 20.0 == pytest.approx(slope, abs=1e-9)


def effective_a3(p_dbm):
    return A3 + 25 / 6 * A5 * model.source_amplitude(p_dbm) ** 2


@pytest.mark.parametrize("p_dbm", [-35.0, -30.0, -20.0, -15.0])
def test_fifth_order_moves_the_suppression_with_level(p_dbm):
    # trimmed on the effective a3 at -25 dBm; the injection grows as A^2
    # there and elsewhere, so it meets a3(-25)/a3(p) of each level's need
    params = device(a2=A2, a3_levels=fifth_order(A3, A5),
                    det_conv=abs(0.75 * effective_a3(-25.0) / A2))
    assert model.suppression_db(params, -25.0) > 150
    expected = -20 * math.log10(abs(1 - effective_a3(-25.0) / effective_a3(p_dbm)))
    assert model.suppression_db(params, p_dbm) == pytest.approx(expected, abs=1e-6)


def test_single_level_gives_a_flat_law():
    raw = model.export_params(device(a2=A2, det_conv=ideal_conv(), det_deg=10.0))
    for name, (kind, _) in model.SCHEMA.items():
        if kind == model.PER_LEVEL:
            raw[name] = raw[name][1:2]
    raw["levels_dbm"] = [-25.0]
    params = model.check_params(raw)
    values = [model.suppression_db(params, p) for p in (-35.0, -25.0, -15.0)]
    assert values == pytest.approx([values[1]] * 3, abs=1e-9)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def edited(tmp_path, edit):
    """The typical parameter file, changed by edit and written to tmp_path."""
    raw = json.loads((CASES / "params_tt.json").read_text())
    edit(raw)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    return path


def test_typical_parameters_load():
    params = model.load_params(CASES / "params_tt.json")
    assert math.isfinite(model.suppression_db(params, -25.0))
    assert math.isfinite(model.nf_dsb_db(params))


def test_missing_parameter_is_named(tmp_path):
    path = edited(tmp_path, lambda raw: raw.pop("path_gain"))
    with pytest.raises(ValueError, match="path_gain"):
        model.load_params(path)


@pytest.mark.parametrize("name, value", [
    ("a3_low", "0.6"), ("det_conv", [1.0]), ("gate_gain_low", None),
    ("noise_gain", float("nan")), ("tone_gain_low", [[1.0, 0.0]])])
def test_garbled_parameter_is_named(tmp_path, name, value):
    path = edited(tmp_path, lambda raw: raw.update({name: value}))
    with pytest.raises(ValueError, match=name):
        model.load_params(path)


@pytest.mark.parametrize("source", ["paua_mixer", "chain", None])
def test_parameter_without_a_block_run_is_refused(tmp_path, source):
    def edit(raw):
        if source is None:
            del raw["sources"]["a3_low"]
        else:
            raw["sources"]["a3_low"] = source
    path = edited(tmp_path, edit)
    with pytest.raises(ValueError, match="a3_low"):
        model.load_params(path)


def test_file_without_sources_is_refused(tmp_path):
    path = edited(tmp_path, lambda raw: raw.pop("sources"))
    with pytest.raises(ValueError, match="sources"):
        model.load_params(path)


def test_file_that_is_not_json(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"gate_gain": 1.0,')
    with pytest.raises(ValueError):
        model.load_params(path)
