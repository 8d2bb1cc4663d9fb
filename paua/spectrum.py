# ----------------------------------------------------------------------------
# spectrum.py  tone levels, IMD3 and suppression over one period
# ----------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import CubicSpline


class MeasurementError(ValueError):
    pass


def resample(time, signal, start, period, points=8192):
    """The signal on a uniform grid over exactly one period from start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 4 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time axis is short or not increasing")
    stop = start + period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s outside the run "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 256:
        raise MeasurementError("too few simulated points in the window")
    grid = start + period * np.arange(points) / points
    return CubicSpline(time, signal)(grid)


def tone_amplitudes(samples, period, frequencies):
    """Peak amplitude of each frequency, each on its own FFT bin."""
    return np.abs(phasors(samples, period, frequencies))


def db(ratio):
    return 20 * np.log10(ratio)


def imd3_levels(values):
    """IMD3 of each product against its neighbouring tone, in dBc.

    The values are the lower tone, the upper tone, 2 low - high and
    2 high - low, as amplitudes or phasors.
    """
    tone_low, tone_high, product_low, product_high = np.abs(values)
    if min(tone_low, tone_high) <= 0:
        raise MeasurementError("a wanted tone is absent")
    return {"tone_low": tone_low, "tone_high": tone_high,
            "imd3_low_dbc": db(product_low / tone_low),
            "imd3_high_dbc": db(product_high / tone_high)}


def imd3_dbc(samples, period, f1, f2):
    """IMD3 products relative to their neighbouring tones, in dBc.

    The lower product 2 f1 - f2 is taken against the tone at f1 and the upper
    2 f2 - f1 against f2, whichever order the tones are given in.
    """
    low, high = sorted((f1, f2))
    return imd3_levels(tone_amplitudes(
        samples, period, [low, high, 2 * low - high, 2 * high - low]))


def suppression_db(off, on):
    """IMD3 off minus on for each product, and the worse of the two."""
    low = off["imd3_low_dbc"] - on["imd3_low_dbc"]
    high = off["imd3_high_dbc"] - on["imd3_high_dbc"]
    return low, high, min(low, high)


def source_amplitude(dbm):
    """Open-circuit peak voltage of a 50 ohm source of this available power."""
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def line_phasors(spectrum, period, frequencies, start, gain, even=False):
    """Complex peak amplitude of each frequency from its own bin.

    The phase is referred to t = 0. With even set, a line must sit on an
    even bin with a bin either side, as a Hann window needs.
    """
    lowest, highest = (2, spectrum.size - 2) if even else (1, spectrum.size - 1)
    values = []
    for frequency in frequencies:
        cycles = frequency * period
        index = int(round(cycles))
        if (abs(cycles - index) > 1e-6 or not lowest <= index <= highest
                or (even and index % 2)):
            where = "an even bin of a" if even else "a bin of a"
            span = "window" if even else "period"
            raise MeasurementError(
                f"{frequency:.6g} Hz is not on {where} {period:.4g} s {span}")
        values.append(gain * spectrum[index]
                      * np.exp(-2j * np.pi * frequency * start))
    return np.array(values)


def phasors(samples, period, frequencies, start=0.0):
    """Complex peak amplitude of each frequency, phase referred to t = 0.

    A tone A cos(w t + phi) gives A exp(j phi) whatever window start it
    was sampled from.
    """
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples) / samples.size
    return line_phasors(spectrum, period, frequencies, start, 2)


def hann_phasors(samples, period, frequencies, start=0.0):
    """Complex peak amplitude of each frequency under a Hann window.

    A slow drift in a large tone's amplitude leaks into every bin of a plain
    FFT, a few uV at the IMD3 products of a 110 mV tone. Under a Hann window
    that leakage falls as the cube of the bin distance. Every line of the
    signal must then sit on an even bin, so the window holds two periods of
    the tones' common grid and the odd bins between lines stay empty.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft(samples * window) / count
    # 0.5 is the window's coherent gain
    return line_phasors(spectrum, period, frequencies, start, 4, even=True)


def fit_phasor(time, signal, start, period, frequency, harmonics=3, order=2):
    """Phasor of a tone riding on a slow settle, by least squares.

    A polynomial of the given order takes the settle, so a drift across the
    window does not leak into the tone. The phase is referred to t = 0.
    """
    grid = start + period * np.arange(4096) / 4096
    samples = resample(time, signal, start, period, points=4096)
    span = (grid - start) / period
    columns = [span ** k for k in range(order + 1)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * frequency * grid),
                    np.sin(2 * np.pi * k * frequency * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples,
                                   rcond=None)
    cosine, sine = solution[order + 1], solution[order + 2]
    return complex(cosine, -sine)


def settled_phasors(time, signal, start, frequencies, window=400e-9):
    """Hann phasors of a simulated signal over one settled window from start.

    The window holds two periods of the 5 MHz tone grid, so every line of
    the two-tone case sits on an even bin. The phase is referred to t = 0.
    """
    samples = resample(time, signal, start, window, points=16384)
    return hann_phasors(samples, window, frequencies, start)
