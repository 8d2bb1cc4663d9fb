# ----------------------------------------------------------------------------
# settle.py  final value of a settling node
# ----------------------------------------------------------------------------

import numpy as np


class SettleError(ValueError):
    pass


def window_mean(time, signal, start, stop):
    """Time average of a signal sampled on an uneven grid."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 or start < time[0] or stop > time[-1]:
        raise SettleError(f"too few points between {start:.4g} and {stop:.4g} s")
    grid = np.linspace(start, stop, 4001)
    return np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start)


def final_value(time, signal, start, stop):
    """Final value of a single-pole settle, from three equal windows.

    The means of equal windows of an exponential settle form a geometric
    series, so Aitken's step removes the settle exactly.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = np.linspace(start, stop, 4)
    m1, m2, m3 = (window_mean(time, signal, a, b)
                  for a, b in zip(edges[:-1], edges[1:]))
    step1, step2 = m2 - m1, m3 - m2
    if abs(step1) < 1e-12 or abs(step2) < 1e-12:
        return m3
    ratio = step2 / step1
    if not 0 < ratio < 0.9:
        raise SettleError(f"node is not settling as one pole (ratio {ratio:.3g})")
    return m3 + step2 * ratio / (1 - ratio)
