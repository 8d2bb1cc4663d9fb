# ----------------------------------------------------------------------------
# test_settle.py  final value of a settling node
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from paua.settle import SettleError, final_value


def uneven_grid(stop, points=3000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.0, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def test_exponential_settle_known_final():
    time = uneven_grid(600e-9)
    signal = 1.2634 - 0.004 * np.exp(-time / 170e-9)
    value = final_value(time, signal, 150e-9, 600e-9)
    assert value == pytest.approx(1.2634, abs=2e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_from_either_side(sign):
    time = uneven_grid(600e-9)
    signal = 0.5 + sign * 0.02 * np.exp(-time / 120e-9)
    assert final_value(time, signal, 100e-9, 600e-9) == pytest.approx(0.5, abs=2e-6)


def test_flat_node_is_its_mean():
    time = uneven_grid(400e-9)
    assert final_value(time, np.full_like(time, 0.9), 0, 400e-9) == pytest.approx(0.9)


def test_growing_node_fails():
    time = uneven_grid(400e-9)
    with pytest.raises(SettleError):
        final_value(time, np.exp(time / 100e-9), 0, 400e-9)


def test_window_outside_run_fails():
    time = uneven_grid(400e-9)
    with pytest.raises(SettleError):
        final_value(time, np.zeros_like(time), 300e-9, 500e-9)
