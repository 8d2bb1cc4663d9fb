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


def device(a2=0.0, a3=A3, det_conv=0.0, det_deg=0.0, buffer=0.0):
    """Parameters of a memoryless cubic device behind a unit gate gain."""
    raw = json.loads((CASES / "params_tt.json").read_text())
    raw.update({
        "gate_gain": 1.0,
        "tone_gain_low": [1.0, 0.0], "tone_gain_high": [1.0, 0.0],
        "a2_low": [abs(a2 / A1), 0.0 if a2 >= 0 else 180.0],
        "a2_high": [abs(a2 / A1), 0.0 if a2 >= 0 else 180.0],
        "a3_low": [abs(a3 / A1), 0.0 if a3 >= 0 else 180.0],
        "a3_high": [abs(a3 / A1), 0.0 if a3 >= 0 else 180.0],
        "buffer_b3_low": [buffer, 0.0], "buffer_b3_high": [buffer, 0.0],
        "det_conv": [det_conv, det_deg],
        "det_shape_db": [0.0] * len(raw["det_levels_dbm"]),
        "path_gain": [1.0, 0.0],
    })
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


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_typical_parameters_load():
    params = model.load_params(CASES / "params_tt.json")
    assert math.isfinite(model.suppression_db(params, -25.0))
    assert math.isfinite(model.nf_dsb_db(params))


def test_missing_parameter_is_named(tmp_path):
    raw = json.loads((CASES / "params_tt.json").read_text())
    del raw["path_gain"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(ValueError, match="path_gain"):
        model.load_params(path)


@pytest.mark.parametrize("name, value", [
    ("a3_low", "0.6"), ("det_conv", [1.0]), ("gate_gain", None),
    ("noise_gain", float("nan")), ("det_shape_db", [0.0])])
def test_garbled_parameter_is_named(tmp_path, name, value):
    raw = json.loads((CASES / "params_tt.json").read_text())
    raw[name] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(ValueError, match=name):
        model.load_params(path)


def test_file_that_is_not_json(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"gate_gain": 1.0,')
    with pytest.raises(ValueError):
        model.load_params(path)
