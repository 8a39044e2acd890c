import math

import numpy as np
import pytest

from model import search, spectrum
from model.modulator import SPREAD
from model.plant import Plant
from test_model import TYPICAL, synthetic

RATE = 90e6
SAMPLES = 16384


@pytest.fixture(scope="module")
def typical():
    return Plant.load(TYPICAL)


def tones(levels, noise=1e-5, seed=5):
    """Phase (rad) holding a tone of each given level (dBc) at its offset, and white phase noise."""
    time = np.arange(SAMPLES) / RATE
    phase = np.random.default_rng(seed).normal(0.0, noise, SAMPLES)
    for offset, level in levels:
        phase += 2 * 10 ** (level / 20) * np.sin(2 * np.pi * offset * time + 0.3)
    return phase


def test_sinusoidal_phase_modulation_reads_its_level():
    level, offset, floor = spectrum.largest_spur(tones([(1.7e6, -40.0)]), RATE)
    assert level == pytest.approx(-40.0, abs=0.1)
    assert offset == pytest.approx(1.7e6, abs=RATE / SAMPLES)
    assert floor < -90


@pytest.mark.parametrize("first, second", [(-45.0, -52.0), (-52.0, -45.0)])
def test_largest_of_two_tones_in_either_order(first, second):
    level, offset, _ = spectrum.largest_spur(tones([(3e6, first), (29e6, second)]), RATE)
    assert level == pytest.approx(max(first, second), abs=0.1)
    assert offset == pytest.approx(3e6 if first > second else 29e6, abs=RATE / SAMPLES)


def test_noise_alone_gives_a_bound_not_a_tone():
    level, offset, floor = spectrum.largest_spur(tones([], noise=1e-3), RATE)
    assert math.isnan(offset)
    assert level == pytest.approx(floor + spectrum.TONE_MARGIN_DB)


def test_timing_modulation_of_div_edges_reads_as_its_phase():
    carrier, amplitude, offset = 2.4e9, 2e-12, 5e6
    counts = np.full(SAMPLES, 24)
    times = np.cumsum(counts) / carrier + amplitude * np.sin(2 * np.pi * offset * np.arange(SAMPLES) / 1e8)
    phase = spectrum.oscillator_phase(times, counts, carrier) / 2
    level, found, _ = spectrum.largest_spur(phase, 1e8)
    assert found == pytest.approx(offset, abs=1e8 / SAMPLES)
    assert level == pytest.approx(20 * math.log10(math.pi * carrier * amplitude / 2), abs=0.1)


def test_resolution_bandwidth_peak_of_one_and_of_two_tones():
    time = np.arange(SAMPLES) / 1e8
    assert spectrum.rbw_peak(np.zeros(SAMPLES), 1e8) == pytest.approx(1.0, rel=0.01)
    # two equal lines 2 MHz apart: exp(j b sin) with b = 1.8412 has no carrier and two first sidebands
    # of J1(b)^2 = 0.3386 each
    phase = 1.8412 * np.sin(2 * np.pi * 1e6 * time)
    assert spectrum.rbw_peak(phase, 1e8) == pytest.approx(0.3386, rel=0.02)


@pytest.mark.parametrize("depth", [0.108, 0.054])
def test_spread_of_an_ideal_triangle_track_is_its_word(depth):
    # an oscillator that follows the words exactly: each cycle lasts one reference period
    asked = 24 - depth * np.abs((np.arange(9520) / 1586.67) % 2 - 1)
    times = np.arange(1, asked.size + 1) * 1e-8
    spread, top = spectrum.spread_figures(times, asked, asked)
    assert spread == pytest.approx(depth / 24 * 1e6, rel=2e-3)
    assert top == pytest.approx(0.0, abs=5.0)


def test_fractional_spur_with_the_benched_and_worst_mismatch(typical):
    benched = spectrum.frac_spur(typical, typical.mismatch["benched"])
    worst = spectrum.frac_spur(typical, typical.mismatch["worst_sample"])
    for level, offset, _ in (benched, worst):
        assert level <= -40.0
        assert offset == pytest.approx(30e6, abs=0.1e6)


# listed misses: the fref/3 tone of seeds 0, 1 and 2 sits at -49.8, -48.7 and -48.5 dBc, over the plan's
# -50 dBc budget and inside the specification's -40 dBc (doc/failures/model-frac-spur-seeds.md); seed 0
# joined them when the later integrators were cut to 2^-12
MISSES = {0: "fref/3 tone at -49.8 dBc", 1: "fref/3 tone at -48.7 dBc", 2: "fref/3 tone at -48.5 dBc"}


@pytest.mark.parametrize("number", [pytest.param(number, marks=pytest.mark.xfail(reason=MISSES[number], strict=True))
                                    if number in MISSES else number for number in range(5)])
def test_fractional_spur_over_seeds_and_start_states_stays_under_50_dbc(typical, number):
    level, _, _ = spectrum.frac_spur(typical, typical.mismatch["worst_sample"], seed=spectrum.SEEDS[number],
                                     states=spectrum.START_STATES[number])
    assert level < -50.0


def test_typical_spread_and_peak_reduction(typical):
    spread, top = spectrum.spread_ppm(typical)
    assert 4300 <= spread <= 4700
    assert abs(top) < 50
    assert 10 < spectrum.peak_reduction_db(typical) < 20


def test_cold_start_finds_the_band_nearest_the_parked_target(typical):
    start = search.cold_start(typical, SPREAD)
    assert start.band == typical.band_near(100e6 * (23 + 2 * 123994 / 2**18))
    assert start.attempts == 1
    assert search.BIAS_WAIT * 1e6 + 7 * 2.56 < start.search_us < 40
    assert start.search_us + 4 * 0.64 <= start.total_us <= 40


def test_bank_beyond_reach_sets_calibration_failure():
    plant = Plant.from_dict(synthetic()).shifted_bands(600e6)
    with pytest.raises(search.CalibrationFailure, match="code 31"):
        search.cold_start(plant, SPREAD)


def test_target_swept_over_a_band_step_keeps_vctrl_and_spread(typical):
    rows = search.r1_check(typical)
    assert len(rows) == search.POSITIONS
    for row in rows:
        assert typical.window[0] <= row["vctrl_low"] and row["vctrl_high"] <= typical.window[1]
        assert 4300 <= row["spread_ppm"] <= 4700
        assert row["cold_start_us"] <= 40
