import numpy as np
import pytest

from lysynth import vco
from lysynth.measure import MeasureError
from lysynth.spice import SimulationError

STEP = 8e-12


def tank(frequency, amplitude=0.5, stop=12e-9, phase=0.3):
    time = np.arange(0.0, stop, STEP)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


# tank frequency

def test_sine_frequency():
    time, voltage = tank(2.4e9)
    assert vco.tank_frequency(time, voltage) == pytest.approx(2.4e9, rel=2e-4)


def test_half_frequency_is_not_mistaken():
    time, voltage = tank(1.2e9, stop=20e-9)
    assert vco.tank_frequency(time, voltage) == pytest.approx(1.2e9, rel=2e-4)


def test_inverted_tank_gives_the_same_frequency():
    time, voltage = tank(2.15e9)
    assert vco.tank_frequency(time, -voltage) == pytest.approx(2.15e9, rel=2e-4)


def test_cycles_before_start_are_ignored():
    time = np.arange(0.0, 12e-9, STEP)
    voltage = np.where(time < vco.SETTLE, np.sin(2 * np.pi * 1.0e9 * time), 0.5 * np.sin(2 * np.pi * 2.7e9 * time))
    assert vco.tank_frequency(time, voltage) == pytest.approx(2.7e9, rel=1e-3)


def test_flat_tank_fails():
    time = np.arange(0.0, 12e-9, STEP)
    with pytest.raises(MeasureError):
        vco.tank_frequency(time, np.zeros_like(time))


def test_dying_tank_fails():
    time, voltage = tank(2.4e9, amplitude=0.02)
    with pytest.raises(MeasureError):
        vco.tank_frequency(time, voltage)


def test_short_run_fails():
    time, voltage = tank(2.4e9, stop=6e-9)
    with pytest.raises(MeasureError):
        vco.tank_frequency(time, voltage)


def test_missing_or_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        vco.tank_frequency([], [])
    time, voltage = tank(2.4e9)
    with pytest.raises(MeasureError):
        vco.tank_frequency(time, voltage[:-5])
    voltage[700] = np.nan
    with pytest.raises(MeasureError):
        vco.tank_frequency(time, voltage)


# band table

def test_overlap_of_adjacent_bands():
    low = np.array([2500.0, 2480.0, 2470.0])
    high = np.array([2620.0, 2600.0, 2490.0])
    assert vco.overlaps(low, high) == pytest.approx([100.0, 10.0])


def test_overlap_takes_either_slope_and_shows_a_gap():
    low = np.array([2620.0, 2450.0])
    high = np.array([2500.0, 2480.0])
    assert vco.overlaps(low, high) == pytest.approx([-20.0])
    assert vco.overlaps(high, low) == pytest.approx([-20.0])


def test_drift_margin_keeps_the_smaller_side():
    assert vco.drift_margin(2330e6, 2470e6) == pytest.approx(59.2e6)
    assert vco.drift_margin(2360e6, 2440e6) == pytest.approx(29.2e6)
    assert vco.drift_margin(2395e6, 2470e6) == pytest.approx(-5.8e6)
    assert vco.drift_margin(2330e6, 2390e6) == pytest.approx(-10e6)


def test_gain_is_the_slope_at_vhold():
    def curve(volts):
        return 2.4e9 + 150e6 * (volts - 0.85) - 40e6 * (volts - 0.85) ** 2 + 10e6 * (volts - 0.85) ** 3

    points = [curve(volts) for volts in (vco.WINDOW[0], vco.VHOLD, vco.GAIN_POINT, vco.WINDOW[1])]
    assert vco.band_gain(*points) == pytest.approx(150e6, rel=1e-6)
    assert vco.band_gain(*[-point for point in points]) == pytest.approx(-150e6, rel=1e-6)


# lock point against a model of the bank

def model_bank(monkeypatch, top=2.70e9, step=18e6, gain=140e6):
    calls = []

    def run_points(name, points, temp=None):
        calls.append(points)
        return [(top - step * code + gain * (volts - vco.VHOLD), 0.5, 3e-3) for code, volts in points]

    monkeypatch.setattr(vco, "run_points", run_points)
    return calls


def test_lock_point_finds_band_and_voltage(monkeypatch):
    calls = model_bank(monkeypatch)
    band, vctrl, gain, frequencies = vco.lock_point(2.4e9)
    assert band == 17
    assert vctrl == pytest.approx(0.85 + (2.4e9 - (2.70e9 - 17 * 18e6)) / 140e6, abs=1e-6)
    assert gain == pytest.approx(140e6, rel=1e-6)
    assert frequencies[vco.VHOLD] == pytest.approx(2.70e9 - 17 * 18e6)
    assert len(calls) <= 10


def test_lock_point_picks_the_nearer_neighbour(monkeypatch):
    model_bank(monkeypatch, top=2.71e9)
    assert vco.lock_point(2.4e9)[0] == 17
    model_bank(monkeypatch, top=2.701e9)
    assert vco.lock_point(2.4e9)[0] == 17
    model_bank(monkeypatch, top=2.716e9)
    assert vco.lock_point(2.4e9)[0] == 18


def test_lock_point_fails_out_of_reach(monkeypatch):
    model_bank(monkeypatch, top=2.20e9)
    with pytest.raises(SimulationError):
        vco.lock_point(2.4e9)
    model_bank(monkeypatch, top=3.40e9)
    with pytest.raises(SimulationError):
        vco.lock_point(2.4e9)
