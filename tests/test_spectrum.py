# ----------------------------------------------------------------------------
# test_spectrum.py  raw reader and IMD3 measurement
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from paua.rawfile import RawFileError, read_raw, write_raw
from paua.spectrum import (MeasurementError, hann_phasors, imd3_dbc, phasors,
                           resample, source_amplitude, suppression_db,
                           tone_amplitudes)

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import twotone_post                                      # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def load(name):
    return json.loads((CASES / name).read_text())


def synthesise(case, seed=7):
    """A two-tone waveform on an uneven time grid, as a simulator writes it."""
    rng = np.random.default_rng(seed)
    stop = case["start"] + case["period"]
    steps = rng.uniform(0.3, 1.0, case["points"])
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time *= stop / time[-1]
    signal = np.zeros_like(time)
    tones = {f: a for f, a, _ in case["tones"]}
    for frequency, amplitude, phase in case["tones"] + case["spurs"]:
        signal += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    low, high = sorted(tones)
    for frequency, level_dbc, phase in case["products"]:
        neighbour = tones[low] if frequency < low else tones[high]
        amplitude = neighbour * 10 ** (level_dbc / 20)
        signal += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return time, signal


def measure(time, signal, case, order=(0, 1)):
    window = resample(time, signal, case["start"], case["period"])
    f1, f2 = (case["tones"][k][0] for k in order)
    return imd3_dbc(window, case["period"], f1, f2)


# ----------------------------------------------------------------------------
# known IMD3
# ----------------------------------------------------------------------------

def test_known_imd3_levels(tmp_path):
    case = load("twotone_known.json")
    time, signal = synthesise(case)
    path = tmp_path / "known.raw"
    write_raw(path, "known", ["time", "v(if)"], [time, signal])
    plot = read_raw(path)[0]
    result = measure(plot["time"], plot["v(if)"], case)
    expect = case["expect"]
    assert result["imd3_low_dbc"] == pytest.approx(
        expect["imd3_low_dbc"], abs=expect["tolerance_db"])
    assert result["imd3_high_dbc"] == pytest.approx(
        expect["imd3_high_dbc"], abs=expect["tolerance_db"])
    assert result["tone_low"] == pytest.approx(0.110, rel=1e-3)


def test_suppression_sign_and_worst():
    off = {"imd3_low_dbc": -66.0, "imd3_high_dbc": -68.0}
    on = {"imd3_low_dbc": -84.0, "imd3_high_dbc": -79.0}
    low, high, worst = suppression_db(off, on)
    assert (low, high, worst) == (18.0, 11.0, 11.0)
    assert suppression_db(on, off)[2] == -18.0


def test_amplitude_is_peak_not_rms():
    period = 200e-9
    grid = period * np.arange(4096) / 4096
    samples = 0.05 * np.sin(2 * np.pi * 15e6 * grid)
    assert tone_amplitudes(samples, period, [15e6])[0] == pytest.approx(0.05)


# ----------------------------------------------------------------------------
# tones in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_tones_either_order(order):
    case = load("tones_both_orders.json")
    time, signal = synthesise(case)
    result = measure(time, signal, case, order)
    expect = case["expect"]
    assert result["imd3_low_dbc"] == pytest.approx(
        expect["imd3_low_dbc"], abs=expect["tolerance_db"])
    assert result["imd3_high_dbc"] == pytest.approx(
        expect["imd3_high_dbc"], abs=expect["tolerance_db"])
    assert result["tone_low"] == pytest.approx(0.120, rel=1e-3)
    assert result["tone_high"] == pytest.approx(0.040, rel=1e-3)


# ----------------------------------------------------------------------------
# broken inputs
# ----------------------------------------------------------------------------

def test_truncated_raw_fails(tmp_path):
    case = load("truncated_raw.json")
    time, signal = synthesise(case)
    path = tmp_path / "whole.raw"
    write_raw(path, "cut", ["time", "v(if)"], [time, signal])
    blob = path.read_bytes()
    assert len(blob) > case["truncate_bytes"]
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:case["truncate_bytes"]])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nPlotname: t\nFlags: real\nNo. Variables: two\n"
                     b"No. Points: 3\nVariables:\nBinary:\n" + bytes(48))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_window_outside_run_fails():
    time = np.linspace(0, 300e-9, 2000)
    with pytest.raises(MeasurementError):
        resample(time, np.zeros_like(time), 200e-9, 200e-9)


def test_tone_off_bin_fails():
    with pytest.raises(MeasurementError):
        tone_amplitudes(np.zeros(1024), 200e-9, [12e6])


# ----------------------------------------------------------------------------
# Hann window against a drifting tone
# ----------------------------------------------------------------------------

def drifting_two_tone(period, points=16384):
    """110 mV tones whose amplitude drifts 20 uV across the window, with
    10 uV products at 5 and 35 MHz."""
    time = period * np.arange(points) / points
    drift = 1 + 2e-4 * time / period
    signal = (0.11 * drift * np.cos(2 * np.pi * 15e6 * time)
              + 0.11 * drift * np.cos(2 * np.pi * 25e6 * time + 0.4)
              + 10e-6 * np.cos(2 * np.pi * 5e6 * time + 1.0)
              + 10e-6 * np.cos(2 * np.pi * 35e6 * time - 0.5)
              + 2e-3)
    return signal


def test_hann_recovers_products_under_drift():
    products = hann_phasors(drifting_two_tone(400e-9), 400e-9, [5e6, 35e6])
    assert np.allclose(np.abs(products), 10e-6, rtol=0.02)
    assert np.allclose(np.angle(products), [1.0, -0.5], atol=0.02)


def test_plain_window_leaks_under_drift():
    products = phasors(drifting_two_tone(200e-9, 8192), 200e-9, [5e6, 35e6])
    assert np.max(np.abs(np.abs(products) - 10e-6)) > 1e-6


def test_hann_gives_peak_amplitude_and_phase():
    period = 400e-9
    time = period * np.arange(8192) / 8192
    signal = 0.05 * np.cos(2 * np.pi * 10e6 * time + 0.7)
    value = hann_phasors(signal, period, [10e6])[0]
    assert abs(value) == pytest.approx(0.05, rel=1e-6)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-6)


def test_hann_odd_bin_fails():
    with pytest.raises(MeasurementError):
        hann_phasors(np.zeros(4096), 200e-9, [5e6])


# ----------------------------------------------------------------------------
# two-tone case on settled Hann windows
# ----------------------------------------------------------------------------

# Unequal tones, so that a product read against the wrong tone misses, and
# products 12 dB apart, so that swapped products miss too.
HANN_TONES = ((15e6, 0.110, 0.3), (25e6, 0.090, -1.1))
HANN_PRODUCTS = ((5e6, -82.0, 0.7), (35e6, -70.0, 2.0))


def uneven_time(stop, points, seed=11):
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.3, 1.0, points))])
    return time * stop / time[-1]


def hann_two_tone(time, products=HANN_PRODUCTS, drift=2e-4):
    """Two IF tones drifting slowly, their products, an LO spur and an offset."""
    drifting = 1 + drift * time / 400e-9
    signal = 3e-3 + 0.004 * np.cos(2 * np.pi * 885e6 * time)
    for frequency, amplitude, phase in HANN_TONES:
        signal = signal + amplitude * drifting * np.cos(
            2 * np.pi * frequency * time + phase)
    for (frequency, level, phase), (_, tone, _) in zip(products, HANN_TONES):
        amplitude = tone * 10 ** (level / 20)
        signal = signal + amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return signal


@pytest.mark.parametrize("order", [(15e6, 25e6), (25e6, 15e6)])
def test_hann_imd3_known_levels(order):
    time = uneven_time(1500e-9, 60000)
    values = twotone_post.imd3_phasors(time, hann_two_tone(time),
                                       twotone_post.NORMAL, *order)
    result = twotone_post.imd3_levels(values)
    assert result["tone_low"] == pytest.approx(0.110, rel=2e-3)
    assert result["tone_high"] == pytest.approx(0.090, rel=2e-3)
    assert result["imd3_low_dbc"] == pytest.approx(-82.0, abs=0.05)
    assert result["imd3_high_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert np.angle(values[:2]) == pytest.approx([0.3, -1.1], abs=2e-3)
    assert np.angle(values[2:]) == pytest.approx([0.7, 2.0], abs=0.01)


def test_hann_imd3_catches_a_swap_or_a_factor_of_two():
    time = uneven_time(1500e-9, 60000)
    swapped = ((5e6, -70.0, 0.7), (35e6, -82.0, 2.0))
    result = twotone_post.imd3_levels(twotone_post.imd3_phasors(
        time, hann_two_tone(time, swapped), twotone_post.OFF))
    assert abs(result["imd3_low_dbc"] + 82.0) > 10
    doubled = ((5e6, -82.0 + 6.02, 0.7), (35e6, -70.0, 2.0))
    result = twotone_post.imd3_levels(twotone_post.imd3_phasors(
        time, hann_two_tone(time, doubled), twotone_post.OFF))
    assert abs(result["imd3_low_dbc"] + 82.0) > 5.9


def write_two_tone_run(folder, stop=1500e-9):
    """A two-tone raw file whose products fall 14 and 18 dB at 841.5 ns."""
    time = uneven_time(stop, int(40000 * stop / 1000e-9))
    off = hann_two_tone(time, ((5e6, -62.0, 0.7), (35e6, -66.0, 2.0)), 0)
    on = hann_two_tone(time, ((5e6, -76.0, 0.7), (35e6, -84.0, 2.0)), 0)
    change = 0.5 + 0.5 * np.tanh((time - 841.5e-9) / 5e-9)
    differential = off + change * (on - off)
    write_raw(folder / "twotone.raw", "two tones", ["time", "v(ifp)", "v(ifn)"],
              [time, 0.9 + differential / 2, 0.9 - differential / 2])


def run_post(folder):
    done = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "twotone_post.py")], cwd=ROOT,
        capture_output=True, text=True,
        env={**os.environ, "SIGNOFF_DIR": str(folder)})
    return done, {name: float(value) for name, value in
                  re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def test_two_tone_post_known_suppression(tmp_path):
    write_two_tone_run(tmp_path)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    expect = {"imd3_off_low_dbc": -62.0, "imd3_off_high_dbc": -66.0,
              "imd3_on_low_dbc": -76.0, "imd3_on_high_dbc": -84.0,
              "imd3_supp_low_db": 14.0, "imd3_supp_high_db": 18.0,
              "imd3_supp_db": 14.0,
              "gain_db": 20 * np.log10(0.090 / source_amplitude(-25.0))}
    assert set(figures) == set(expect)
    for name, value in expect.items():
        assert figures[name] == pytest.approx(value, abs=0.02), name


def test_two_tone_post_short_run_fails(tmp_path):
    write_two_tone_run(tmp_path, stop=1300e-9)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0
    assert "outside the run" in done.stderr
    assert not figures


def test_hann_window_past_the_run_fails():
    time = uneven_time(1300e-9, 40000)
    with pytest.raises(MeasurementError):
        twotone_post.imd3_phasors(time, hann_two_tone(time), twotone_post.NORMAL)
