import math

import numpy as np
import pytest
from scipy.signal import welch

from lysynth import logic
from model import mash, spectrum
from model.mash import MODULUS, Mash, MashRatios
from model.modulator import FRACTIONAL, SPREAD
from model.plant import Plant
from test_model import TYPICAL

CYCLES = 1 << 16
WORDS = (1, 26214, 131072, 2 * logic.FRACTION, 250000, MODULUS - 2)
RATE = 360e6


def dithers(count, seed=logic.LFSR_SEED):
    lfsr = logic.Lfsr()
    lfsr.state = seed
    values = np.empty(count)
    for k in range(count):
        values[k] = 1 if lfsr.bit else -1
        lfsr.clock()
    return values


def shaped_error(modulator, word, count=1 << 17):
    """Output less the dithered input word, as a fraction of one."""
    outputs = np.array([modulator.clock(word) for _ in range(count)], dtype=float)
    return outputs - (word + dithers(count)) / MODULUS


def noise_transfer(modulator, word=2 * logic.FRACTION, band=(1e-3, 3e-2)):
    """Slope (dB a decade) of the shaped error's density over a band of offsets (of the clock rate),
    and its level over the density of a uniform error of one LSB through (1 - z^-1)^3, in dB."""
    offset, density = welch(shaped_error(modulator, word), fs=1.0, nperseg=8192, window="hann")
    inside = (offset >= band[0]) & (offset <= band[1])
    offset, density = offset[inside], density[inside]
    slope = np.polyfit(np.log10(offset), 10 * np.log10(density), 1)[0]
    known = 2 * (2 * np.sin(np.pi * offset)) ** 6 / 12
    return slope, 10 * math.log10(np.mean(density / known))


def third_order(modulator):
    known_slope = np.polyfit(np.log10([1e-3, 3e-2]), 10 * np.log10((2 * np.sin(np.pi * np.array([1e-3, 3e-2]))) ** 6), 1)[0]
    slope, level = noise_transfer(modulator)
    return abs(slope - known_slope) < 3.0 and abs(level) < 1.0


# mean and range

@pytest.mark.parametrize("word", WORDS)
def test_mean_output_equals_the_input_word(word):
    modulator = Mash()
    outputs = np.array([modulator.clock(word) for _ in range(CYCLES)])
    # the sum is the input's to within the accumulators' residues and the last carries, 4 over the run
    assert abs(outputs.mean() - word / MODULUS) < 1e-4


@pytest.mark.parametrize("word", (0, 1, 2 * logic.FRACTION, 131072, MODULUS - 1))
def test_output_keeps_to_its_eight_levels(word):
    modulator = Mash(states=(MODULUS - 1, 12345, MODULUS // 3))
    outputs = np.array([modulator.clock(word) for _ in range(CYCLES)])
    assert outputs.min() >= -3 and outputs.max() <= 4
    # words near the ends and simple words such as 1/2 seldom reach the outer levels
    if word == 2 * logic.FRACTION:
        assert set(np.unique(outputs)) == set(range(-3, 5))


def test_fractional_ratios_average_the_word_asked_for():
    ratios = MashRatios(FRACTIONAL)
    values = np.array(ratios.take(CYCLES))
    asked = 26 + 2 * logic.FRACTION / MODULUS
    assert ratios.asked() == asked
    assert abs(values.mean() - asked) < 1e-4
    assert values.min() >= 23 and values.max() <= 30


def test_spread_ratios_follow_the_triangle_and_carry_into_the_integer_part():
    ratios = MashRatios(SPREAD)
    values, asked = [], []
    for _ in range(3 * 3174):
        values.append(next(ratios))
        asked.append(ratios.asked())
    assert max(asked) == 24.0
    assert min(asked) == pytest.approx(23 + 2 * logic.RAMP_BOTTOM / MODULUS, abs=1e-4)
    assert abs(np.mean(values) - np.mean(asked)) < 1e-3
    assert 20 <= min(values) and max(values) <= 28


def test_integer_mode_gives_24():
    assert MashRatios("1x").take(4) == [24] * 4


# noise transfer

def test_shaped_error_rises_60_db_a_decade():
    slope, level = noise_transfer(Mash())
    assert slope == pytest.approx(60.0, abs=3.0)
    assert level == pytest.approx(0.0, abs=1.0)
    assert third_order(Mash())


class SwappedStages(Mash):
    """Cancellation with the second and third carries exchanged."""

    def cancel(self, carries):
        c1, c2, c3 = carries
        return super().cancel([c1, c3, c2])


class ThirdFromFirst(Mash):
    """Third accumulator fed by the first one's residue instead of the second's."""

    def accumulate(self, first):
        carries = []
        feed = first
        for stage in range(3):
            total = self.states[stage] + feed
            carries.append(total >> mash.WORD_BITS)
            self.states[stage] = total & (MODULUS - 1)
            feed = self.states[0]
        return carries


class NoSecondDifference(Mash):
    """Cancellation without the third carry's c3[n-2] term."""

    def cancel(self, carries):
        output = super().cancel(carries)
        return output - self.last_third[1]


class NoThirdStage(Mash):
    """Cancellation that drops the third carry, a MASH 1-1."""

    def cancel(self, carries):
        c1, c2, _ = carries
        return super().cancel([c1, c2, 0])


@pytest.mark.parametrize("fault", [SwappedStages, ThirdFromFirst, NoSecondDifference, NoThirdStage])
def test_a_swapped_stage_or_a_missing_term_is_not_third_order(fault):
    assert not third_order(fault())


# garbled input

@pytest.mark.parametrize("word", [-1, MODULUS, 1.5, "87381", None, True])
def test_garbled_input_word_raises(word):
    with pytest.raises(ValueError):
        Mash().clock(word)


@pytest.mark.parametrize("states", [(0, 0), (0, 0, -1), (0, MODULUS, 0), (0.5, 0, 0)])
def test_garbled_start_states_raise(states):
    with pytest.raises(ValueError):
        Mash(states)


def test_garbled_mode_seed_and_triangle_word_raise():
    with pytest.raises(ValueError):
        MashRatios("2")
    with pytest.raises(ValueError):
        MashRatios(FRACTIONAL, seed=0)
    with pytest.raises(ValueError):
        mash.split(SPREAD, MODULUS)
    with pytest.raises(ValueError):
        mash.split("1x")


# picks and ranges

@pytest.mark.parametrize("first, second", [((24, 30), (21, 27)), ((21, 27), (24, 30))])
def test_divider_range_over_runs_in_either_order(first, second):
    assert mash.divider_range(first, second) == (21, 30)


def test_divider_range_of_an_empty_run_raises():
    with pytest.raises(ValueError):
        mash.divider_range([24, 30], [])
    with pytest.raises(ValueError):
        mash.divider_range()


@pytest.mark.parametrize("order", [("benched", "worst_sample"), ("worst_sample", "benched")])
def test_worst_spur_in_either_order(order):
    levels = {"benched": (-57.6, math.nan, -72.6), "worst_sample": (-52.0, math.nan, -67.0)}
    assert mash.worst({name: levels[name] for name in order}) == ("worst_sample", -52.0)
    with pytest.raises(ValueError):
        mash.worst({})


# quantization share

def tone(amplitude, offset, count=1 << 16, rate=RATE):
    return amplitude * np.sin(2 * np.pi * offset * np.arange(count) / rate + 0.4)


def jitter_ps(amplitude):
    return amplitude / math.sqrt(2) / (2 * math.pi * 1.2e9) * 1e12


def test_quantization_share_of_a_tone_in_the_band():
    phase = tone(0.01, 1.3e6)
    assert mash.quantization_ps(phase, np.zeros(4), RATE) == pytest.approx(jitter_ps(0.01), rel=0.01)


def test_tones_outside_the_band_and_the_ideal_period_are_left_out():
    phase = tone(0.01, 1.3e6) + tone(0.05, 45e6)
    ideal = np.array([0.2, -0.1, 0.3, -0.4])
    assert mash.quantization_ps(phase + np.resize(ideal, phase.size), ideal, RATE) == pytest.approx(
        jitter_ps(0.01), rel=0.01)


def test_ideal_run_is_subtracted_not_added():
    # an ideal "period" of 3600 samples holds a 100 kHz tone inside the band
    ideal = tone(0.02, 100e3, 3600)
    phase = tone(0.01, 1.3e6) + np.resize(ideal, 1 << 16)
    assert mash.quantization_ps(phase, ideal, RATE) == pytest.approx(jitter_ps(0.01), rel=0.02)


@pytest.mark.parametrize("phase, ideal, rate", [
    (np.full(1 << 12, np.nan), np.zeros(4), RATE),
    (np.zeros(32), np.zeros(4), RATE),
    (np.zeros(1 << 12), np.zeros(1 << 13), RATE),
    (np.zeros(1 << 12), np.zeros((2, 2)), RATE),
    (np.zeros((2, 1 << 12)), np.zeros(4), RATE),
    (np.zeros(1 << 12), np.zeros(4), 30e6),
])
def test_garbled_phase_raises(phase, ideal, rate):
    with pytest.raises(ValueError):
        mash.quantization_ps(phase, ideal, rate)


# in the loop

def test_ideal_divider_run_that_has_not_settled_raises():
    plant = Plant.load(TYPICAL).with_mismatch(0.05)
    with pytest.raises(RuntimeError, match="settled"):
        mash.ideal_phase(plant, settle=2)


@pytest.fixture(scope="module")
def compared():
    plant = Plant.load(TYPICAL)
    runs = {}
    phase, counts = spectrum.frac_run(plant, plant.mismatch["benched"])
    runs["benched"] = phase, counts
    spectrum.spread_ppm(plant, runs=runs)
    return mash.figures(plant, runs)


def test_mash_in_the_typical_loop(compared):
    values, cases = compared
    assert set(cases) == {"benched", "worst_sample"}
    assert values["mash_frac_spur_dbc"] <= -40
    assert 4300 <= values["mash_spread_ppm"] <= 4700
    assert 16 <= values["mash_divider_low"] <= values["mash_divider_high"] <= 31
    assert (values["cifb_divider_low"], values["cifb_divider_high"]) == (23, 28)
    # the single-bit CIFB's in-band noise is far above the MASH's
    assert values["mash_quantization_ps"] < values["cifb_quantization_ps"] / 4


# reference harmonics in the spur search

def spur_phase(levels, count=1 << 16):
    phase = np.random.default_rng(3).normal(0.0, 1e-6, count)
    for offset, level in levels:
        phase += tone(2 * 10 ** (level / 20), offset, count)
    return phase


def test_reference_harmonics_are_left_out_of_the_spur_search():
    phase = spur_phase([(90e6, -50.0), (30e6, -60.0)])
    level, offset, _ = spectrum.largest_spur(phase, RATE)
    assert offset == pytest.approx(90e6, abs=RATE / phase.size)
    level, offset, _ = spectrum.largest_spur(phase, RATE, skip_hz=90e6)
    assert level == pytest.approx(-60.0, abs=0.1)
    assert offset == pytest.approx(30e6, abs=RATE / phase.size)


@pytest.mark.parametrize("bins, left_out", [(0, True), (7, False), (-7, False)])
def test_a_harmonic_and_its_main_lobe_are_left_out(bins, left_out):
    step = RATE / (1 << 16)
    level, offset, floor = spectrum.largest_spur(spur_phase([(90e6, -20.0), (90e6 + bins * step, -50.0)]),
                                                 RATE, skip_hz=90e6)
    if left_out:
        assert math.isnan(offset)
        assert level == pytest.approx(floor + spectrum.TONE_MARGIN_DB)
    else:
        assert offset == pytest.approx(90e6 + bins * step, abs=step / 2)
        assert level == pytest.approx(-50.0, abs=0.5)
