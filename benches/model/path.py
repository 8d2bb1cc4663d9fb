#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# path.py  detector and amplifier block runs of the model
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from blocks import (BenchError, echoed, folder, load,  # noqa: E402
                    run_all, simulate, sine_phase_deg, window_mean,
                    window_phasors, write_deck)
from paua.rawfile import RawFileError                       # noqa: E402
from paua.spectrum import MeasurementError, db, source_amplitude  # noqa: E402

TONES = (900e6, 910e6)
BEAT = 10e6
LEVELS = (-35.0, -25.0, -15.0)

# The amplifier's 6 pF input coupling recharges with about 0.4 us once the
# RF starts, and DET's mean follows it. The beat is read in the later window
# and the earlier one shows how far it still moves. Both must end inside
# detector.sp's 700 ns run.
EARLY, SETTLED = 100e-9, 300e-9
DRIFT_LIMIT = 0.005
DEAD_LOOP = 0.02

# whole circuit's pin phasor per volt of source, for runs on their own
STANDALONE_PINS = np.full(2, 0.67 * np.exp(-1j * np.radians(28.0)))


# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------

def amplifier(work):
    """Path gain VGRF over DET at 10 MHz and the bias DC of the run."""
    simulate(write_deck(work, HERE / "amplifier.sp"))
    values = echoed(work, ("path_gain_re", "path_gain_im",
                           "vgrf", "vref", "vglo", "vbd"))

    # a failed operating point leaves the loop far from VREF
    if abs(values["vgrf"] - values["vref"]) > DEAD_LOOP:
        raise BenchError(f"{work.name}: VGRF {values['vgrf']:.4f} V is off "
                         f"VREF {values['vref']:.4f} V")
    return {"path_gain": complex(values["path_gain_re"],
                                 values["path_gain_im"]),
            "vgrf": values["vgrf"], "vref": values["vref"],
            "vglo": values["vglo"], "vbd": values["vbd"]}


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def detector_deck(work, pins, level_dbm):
    """Run folder of the detector at one level per tone, not yet run."""
    pins = np.asarray(pins, dtype=complex)
    if pins.shape != (2,) or not np.all(np.isfinite(pins)) or \
            np.any(pins == 0):
        raise BenchError(f"detector needs two pin phasors, got {pins!r}")

    # a SIN source of zero phase is the cosine phasor -j A
    drive = source_amplitude(level_dbm) * pins * -1j
    params = {}
    for name, phasor in zip(("900", "910"), drive):
        params[f"a{name}"] = abs(phasor)
        params[f"ph{name}"] = sine_phase_deg(phasor)
    return write_deck(work, HERE / "detector.sp", params)


def detector_figures(work):
    """Settled beat, pin phasors and DC levels of one detector run."""
    try:
        plot = load(work, "detector.raw")
        det = plot["v(det)"]
        pins = plot["v(rfp)"] - plot["v(rfn)"]
        early = window_phasors(plot, det, EARLY, (BEAT,))[0]
        beat = window_phasors(plot, det, SETTLED, (BEAT,))[0]
        tones = window_phasors(plot, pins, SETTLED, TONES)
        figures = {"beat": complex(beat), "pins": tones,
                   "det_dc": window_mean(plot, det, SETTLED),
                   "vbd": window_mean(plot, plot["v(vbd)"], SETTLED),
                   "vref": window_mean(plot, plot["v(vref)"], SETTLED)}
    except (OSError, KeyError, RawFileError, MeasurementError) as error:
        raise BenchError(f"{work.name}: {error}") from error

    if abs(beat) < 1e-9 or np.any(np.abs(tones) < 1e-6):
        raise BenchError(f"{work.name}: the beat or a pin tone is missing")
    drift = abs(beat - early) / abs(beat)
    if drift > DRIFT_LIMIT:
        raise BenchError(f"{work.name}: the beat moved {100 * drift:.2f} % "
                         f"between its last two windows")
    figures["drift"] = float(drift)
    return figures


def conversion(figures):
    """Beat per pin tone product, K of a pure square law, 1/V."""
    low, high = figures["pins"]
    return figures["beat"] / (high * np.conj(low))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    work = folder()

    amp = amplifier(work / "amplifier")
    gain = amp["path_gain"]
    print(f"path_gain_mag = {abs(gain):.5f}")
    print(f"path_gain_deg = {np.degrees(np.angle(gain)):.2f}")
    for name in ("vgrf", "vref", "vglo", "vbd"):
        print(f"amp_{name} = {amp[name]:.5f}")

    works = [detector_deck(work / f"detector_{-level:.0f}", STANDALONE_PINS,
                           level) for level in LEVELS]
    run_all(works, parallel=2)

    values = []
    for level, run in zip(LEVELS, works):
        figures = detector_figures(run)
        value = conversion(figures)
        values.append(value)
        tag = f"{-level:.0f}"
        beat, (low, high) = figures["beat"], figures["pins"]
        print(f"det_beat_mv_{tag} = {1e3 * abs(beat):.5f}")
        print(f"det_beat_deg_{tag} = {np.degrees(np.angle(beat)):.2f}")
        print(f"det_pin900_mv_{tag} = {1e3 * abs(low):.4f}")
        print(f"det_pin900_deg_{tag} = {np.degrees(np.angle(low)):.2f}")
        print(f"det_pin910_mv_{tag} = {1e3 * abs(high):.4f}")
        print(f"det_pin910_deg_{tag} = {np.degrees(np.angle(high)):.2f}")
        print(f"det_dc_{tag} = {figures['det_dc']:.5f}")
        print(f"det_vbd_{tag} = {figures['vbd']:.5f}")
        print(f"det_vref_{tag} = {figures['vref']:.5f}")
        print(f"det_drift_pct_{tag} = {100 * figures['drift']:.4f}")
        print(f"det_conv_{tag} = {abs(value):.5f}")
        print(f"det_conv_deg_{tag} = {np.degrees(np.angle(value)):.2f}")
    print(f"det_conv_change_db = "
          f"{db(abs(values[-1]) / abs(values[0])):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        sys.exit(f"path: {error}")
