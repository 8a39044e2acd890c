import math
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

from lysynth import tail_noise
from lysynth.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CARRIER = 2.4e9
GRID = np.logspace(4, 8.5, 46)


def flicker(frequency):
    return 1e-21 * (1 + 1e6 / np.asarray(frequency))


def crossing_times(phase_at, count=30000, carrier=CARRIER):
    """Rising crossings of a carrier whose phase is phase_at(t); a phase lead comes early."""
    ideal = np.arange(count) / carrier
    return ideal - phase_at(ideal) / (2 * np.pi * carrier)


# series

def test_series_has_the_density_asked_for():
    # the series repeats over its length, so its periodogram over one length is exact in every bin
    times, values = tail_noise.noise_series(GRID, flicker(GRID), 50e-6)
    step = times[1] - times[0]
    assert step == pytest.approx(1e-9) and values[-1] == values[0]
    count = values.size - 1
    density = 2 * np.abs(np.fft.rfft(values[:-1])) ** 2 * step / count
    frequency = np.fft.rfftfreq(count, step)
    for offset in (1e6, 3e6, 1e7, 3e7):
        index = int(np.argmin(np.abs(frequency - offset)))
        assert density[index] == pytest.approx(flicker(frequency[index]), rel=0.01)
    assert np.all(density[frequency > tail_noise.KEEP_HZ * 1.0001] < 1e-40) and density[0] < 1e-40
    welch_frequency, welch_density = welch(values[:-1], fs=1 / step, window="hann", nperseg=10000)
    inside = (welch_frequency > 4e6) & (welch_frequency < 6e6)
    assert np.mean(welch_density[inside]) == pytest.approx(np.mean(flicker(welch_frequency[inside])), rel=0.2)


def test_series_variance_is_the_integral_of_its_density():
    times, values = tail_noise.noise_series(GRID, np.full(GRID.size, 4e-22), 20e-6)
    kept = tail_noise.KEEP_HZ - 1 / 20e-6
    assert np.var(values[:-1]) == pytest.approx(4e-22 * kept, rel=0.01)


def test_series_repeats_for_a_seed_and_not_across_seeds():
    first = tail_noise.noise_series(GRID, flicker(GRID), 5e-6)[1]
    again = tail_noise.noise_series(GRID, flicker(GRID), 5e-6)[1]
    other = tail_noise.noise_series(GRID, flicker(GRID), 5e-6, seed=tail_noise.SEED + 1)[1]
    assert np.array_equal(first, again) and not np.allclose(first, other)


@pytest.mark.parametrize("density", [np.where(GRID > 1e6, np.nan, 1e-21), np.where(GRID > 1e6, np.inf, 1e-21),
                                     np.full(GRID.size, -1e-21), np.ones(3)])
def test_series_refuses_a_garbled_density(density):
    with pytest.raises(MeasureError):
        tail_noise.noise_series(GRID, density, 5e-6)


def test_series_refuses_a_density_short_of_the_band():
    with pytest.raises(MeasureError):
        tail_noise.noise_series(GRID[GRID < 5e7], flicker(GRID[GRID < 5e7]), 5e-6)
    with pytest.raises(MeasureError):
        tail_noise.noise_series(GRID[GRID > 1e6], flicker(GRID[GRID > 1e6]), 5e-6)


def test_pwl_lists_every_sample():
    text = tail_noise.pwl(np.arange(8) * 1e-9, np.arange(8) * 1e-6)
    assert text.startswith("pwl(\n+ 0 0 1e-09 1e-06") and text.endswith(" )")
    assert text.count("\n+ ") == 2 and "7e-09 7e-06" in text


# phase reader

def test_sinusoidal_modulation_reads_its_sideband():
    # 2 mrad at 5 MHz: each sideband holds (2e-3 / 2)^2, so the line's one-sided power is 2e-6 rad^2
    amplitude, rate = 2e-3, 5e6
    edges = crossing_times(lambda time: amplitude * np.sin(2 * np.pi * rate * time + 0.4))
    phase, carrier = tail_noise.phase_error(edges)
    assert carrier == pytest.approx(CARRIER, rel=1e-9)
    frequency, density = tail_noise.phase_density(phase, carrier)
    line = (frequency > 3e6) & (frequency < 7e6)
    assert np.sum(density[line]) * (frequency[1] - frequency[0]) == pytest.approx(amplitude ** 2 / 2, rel=0.05)


def test_white_phase_reads_its_level():
    # white phase of variance s^2 sampled at the carrier: one-sided density 2 s^2 / carrier, L = s^2 / carrier
    spread = 1e-3
    noise = np.random.default_rng(7).normal(0, spread, 120000)
    edges = np.arange(noise.size) / CARRIER - noise / (2 * np.pi * CARRIER)
    frequency, density = tail_noise.phase_density(*tail_noise.phase_error(edges))
    for offset in tail_noise.OFFSETS:
        level = tail_noise.dbc(tail_noise.band_mean(frequency, density, offset))
        assert level == pytest.approx(10 * math.log10(spread ** 2 / CARRIER), abs=1.0)


def test_a_late_crossing_reads_as_a_lag():
    edges = 1e-9 + np.arange(5000) / (CARRIER * (1 + 1e-4))
    edges[2000] += 1e-12
    phase, rate = tail_noise.phase_error(edges)
    assert rate == pytest.approx(CARRIER * (1 + 1e-4), rel=1e-9)
    assert phase[2000] == pytest.approx(-2 * np.pi * 1e-12 * CARRIER, rel=0.01)
    assert np.max(np.abs(np.delete(phase, 2000))) < 1e-5


def test_current_through_the_gain_reads_as_the_estimate():
    # a current series, integrated to phase through K, must read K^2 S / f^2 one-sided and half that in dBc
    gain = 2e11
    times, values = tail_noise.noise_series(GRID, flicker(GRID), 12.5e-6)
    edges = crossing_times(lambda time: tail_noise.phase_integral(times, values, time, gain))
    _, rate = tail_noise.phase_error(edges)
    series = tail_noise.phase_density(tail_noise.phase_integral(times, values, edges, gain), rate)
    measured = tail_noise.phase_density(*tail_noise.phase_error(edges))
    for offset in (5e6, 10e6):
        estimate = tail_noise.dbc(float(tail_noise.estimate_density(offset, flicker(offset), gain)))
        assert tail_noise.dbc(tail_noise.band_mean(*measured, offset)) == pytest.approx(estimate, abs=1.0)
        assert tail_noise.dbc(tail_noise.band_mean(*series, offset)) == pytest.approx(estimate, abs=1.0)
    assert tail_noise.dbc(float(tail_noise.estimate_density(1e6, 1e-21, 1e11))) == pytest.approx(-113.0103, abs=1e-3)


def test_too_few_crossings_fail():
    with pytest.raises(MeasureError):
        tail_noise.phase_error(np.arange(500) / CARRIER)
    with pytest.raises(MeasureError):
        tail_noise.phase_density(np.zeros(150), CARRIER)


def test_garbled_crossings_fail():
    edges = np.arange(2000) / CARRIER
    with pytest.raises(MeasureError):
        tail_noise.phase_error(np.where(np.arange(2000) == 900, np.nan, edges))
    with pytest.raises(MeasureError):
        tail_noise.phase_error(edges[::-1])
    with pytest.raises(MeasureError):
        tail_noise.phase_density(np.full(5000, np.inf), CARRIER)


def test_band_mean_needs_a_bin_and_a_positive_density():
    frequency = np.arange(10) * 0.5e6
    with pytest.raises(MeasureError):
        tail_noise.band_mean(frequency, np.ones(10), 20e6)
    with pytest.raises(MeasureError):
        tail_noise.band_mean(frequency, np.zeros(10), 2e6)


# ngspice output

def test_transient_crossings_from_a_raw_file():
    edges = tail_noise.transient_edges(CASES / "tail_noise_tank.dat", 3e-9)
    assert edges.size == 6 and np.allclose(np.diff(edges), 0.5e-9, rtol=1e-6, atol=0)


def test_a_run_that_ended_early_fails():
    with pytest.raises(MeasureError):
        tail_noise.transient_edges(CASES / "tail_noise_early.dat", 3e-9)


def test_a_raw_file_without_the_tank_fails():
    with pytest.raises(MeasureError):
        tail_noise.transient_edges(CASES / "noise_inverter_ascii.dat", 1e3)


def test_tail_part_sums_the_tail_and_bias_devices():
    frequency = np.array([1e4, 1e6, 1e8])
    total = {"m.xvco0.xmt.msky130_fd_pr__nfet_01v8": np.array([1e-22, 1e-23, 1e-23]),
             "r.xvco0.xrt.x0.rbody": np.array([1e-25, 1e-25, 1e-25]),
             "m.xbias.xmn1.msky130_fd_pr__nfet_01v8": np.array([4e-21, 4e-23, 4e-25]),
             "m.xvco0.xmn1.msky130_fd_pr__nfet_01v8_lvt": np.array([1.0, 1.0, 1.0])}
    flicker_part = {name: 0.5 * psd for name, psd in total.items()}
    _, density, slow, bias = tail_noise.tail_part(frequency, total, flicker_part)
    assert np.allclose(density, [4.1001e-21, 5.01e-23, 1.05e-23])
    assert np.allclose(slow, 0.5 * density) and np.allclose(bias, [4e-21, 4e-23, 4e-25])


def test_tail_part_without_the_tail_device_fails():
    frequency = np.array([1e4, 1e6])
    total = {"m.xbias.xmn1.msky130_fd_pr__nfet_01v8": np.array([1e-21, 1e-23])}
    with pytest.raises(MeasureError):
        tail_noise.tail_part(frequency, total, total)
    total["m.xvco0.xmt.msky130_fd_pr__nfet_01v8"] = np.array([np.nan, 1e-23])
    with pytest.raises(MeasureError):
        tail_noise.tail_part(frequency, total, total)


def test_configuration_holds_the_bench_alone():
    design = {"library": {"cells": ["vco"]}, "bench": [{"name": "vco", "command": "python3 -m lysynth vco"}]}
    limits = {"kind": "models", "kit": "sky130", "corner": [{"name": "tt", "process": "tt"}]}
    text = tail_noise.configuration(design, limits)
    assert 'command = "python3 -m lysynth.tail_noise"' in text and 'name = "tail_noise"' in text
    assert "lysynth vco" not in text and text.count("[[corner]]") == 1
    with pytest.raises(SystemExit):
        tail_noise.configuration(design, dict(limits, corner=[]))
