import math

import numpy as np
import pytest

from lysynth import swing
from lysynth.measure import MeasureError


def square(high, low, duty, cycles=20, steps=200):
    """A square wave with rounded-off edges: duty of the period at high, the rest at low."""
    time = np.linspace(0, cycles, cycles * steps + 1)
    phase = time % 1
    return time, np.where(phase < duty, high, low)


def test_levels_of_a_square_wave():
    time, signal = square(1.8, 1.2, 0.5)
    low, high = swing.levels(time, signal)
    assert low == pytest.approx(1.2, abs=1e-3)
    assert high == pytest.approx(1.8, abs=1e-3)


def test_levels_hold_a_short_active_state():
    # a mod pair is low for two input periods of a 24-period cycle
    time, signal = square(1.8, 1.25, 22 / 24)
    low, high = swing.levels(time, signal)
    assert (low, high) == (pytest.approx(1.25, abs=1e-3), pytest.approx(1.8, abs=1e-3))


def test_swing_takes_the_smaller_side_in_either_order():
    time, wide = square(1.8, 1.2, 0.5)
    _, narrow = square(1.8, 1.5, 0.5)
    assert swing.swing(time, wide, narrow) == pytest.approx(0.3, abs=1e-3)
    assert swing.swing(time, narrow, wide) == pytest.approx(0.3, abs=1e-3)


def test_levels_refuse_garbled_input():
    time, signal = square(1.8, 1.2, 0.5)
    with pytest.raises(MeasureError):
        swing.levels(time[::-1], signal)
    with pytest.raises(MeasureError):
        swing.levels(time, np.where(time > 3, np.nan, signal))
    with pytest.raises(MeasureError):
        swing.levels(time[:1], signal[:1])
    with pytest.raises(MeasureError):
        swing.levels(time, signal, low=0.9, high=0.1)


def tanh_pair(scale, tail=500e-6, top=0.8, step=0.005):
    difference = np.arange(0, top + step / 2, step)
    left = tail / 2 * (1 + np.tanh(difference / scale))
    return difference, left, tail - left


def test_steering_input_of_a_tanh_pair():
    # (1 + tanh(x / a)) / 2 = 0.95 at x = a atanh(0.9)
    difference, left, right = tanh_pair(0.1)
    expected = 0.1 * math.atanh(0.9)
    assert swing.steering_input(difference, left, right) == pytest.approx(expected, rel=0.02)
    assert swing.steering_input(difference, right, left) == pytest.approx(expected, rel=0.02)
    wider = swing.steering_input(*tanh_pair(0.2))
    assert wider == pytest.approx(2 * expected, rel=0.02)


def test_steering_input_takes_currents_of_either_sign():
    difference, left, right = tanh_pair(0.1)
    assert swing.steering_input(difference, -left, -right) == pytest.approx(0.1 * math.atanh(0.9), rel=0.02)


def test_steering_input_refuses_a_pair_that_never_switches_or_a_garbled_sweep():
    difference, left, right = tanh_pair(1.0)
    with pytest.raises(MeasureError):
        swing.steering_input(difference, left, right)
    difference, left, right = tanh_pair(0.1)
    with pytest.raises(MeasureError):
        swing.steering_input(difference[::-1], left[::-1], right[::-1])
    with pytest.raises(MeasureError):
        swing.steering_input(difference[40:], left[40:], right[40:])
    with pytest.raises(MeasureError):
        swing.steering_input(difference, left[:-1], right)
    with pytest.raises(MeasureError):
        swing.steering_input(difference, np.zeros_like(left), np.zeros_like(right))
