import numpy as np
import pytest

from lysynth import divider
from lysynth.divider import count_delays, fit_words, sequence_schedule
from lysynth.measure import MeasureError

PERIOD = 1 / 2.4e9
DELAY = 1.2e-9
GAINS = np.array([-8e-12, -5e-12])
DECAY = 0.8
START = 150e-12
SETTLING = divider.SETTLING_CYCLES


def true_delays(words, gains=GAINS, decay=DECAY, start=START, lead=divider.LEAD):
    """Delay of the div edge that ends each cycle, from the pins p0 and p1 of its own word and of the
    words before it, the cycles before the first holding the lead word, and a start that decays."""
    history = divider.history_length(decay)
    padded = [lead] * (history - 1) + list(words)
    delays = []
    for n in range(len(words)):
        total = DELAY + start * decay ** n
        for k in range(history):
            word = padded[n + history - 1 - k] - 16
            total += decay ** k * (gains[0] * (word & 1) + gains[1] * (word >> 1 & 1))
        delays.append(total)
    return np.array(delays)


def edges(words, delays, first=7, lead_delay=DELAY + 0.1 * PERIOD):
    """Input edges at 2.4 GHz and the div edges that the delays put after the input edge ending each cycle."""
    input_edges = 1e-9 + PERIOD * np.arange(first + sum(words) + 20)
    ends = first + np.concatenate(([0], np.cumsum(words)))
    delays = np.concatenate(([lead_delay], delays))
    return input_edges, input_edges[ends] + delays, delays


def sequences():
    fitted = fit_words(divider.FIT_SEED, SETTLING + divider.FIT_CYCLES)
    return fitted, fitted + divider.cifb_words(divider.CHECK_CYCLES)


# word sequences

def test_fit_words_cover_both_modes_and_jumps():
    words = fit_words(3, 48)
    assert words == fit_words(3, 48)
    assert words != fit_words(4, 48)
    assert {26, 28} <= set(words[0:4]) | set(words[12:16]) <= {26, 28}
    assert set(words[4:8]) | set(words[16:20]) <= {23, 25}
    assert len(set(words[8:12]) | set(words[20:24]) | set(words[32:36]) | set(words[44:48]) - {23, 25, 26, 28}) >= 4
    assert all(16 <= word <= 31 for word in words)


def test_cifb_words_are_the_modulators_own():
    words = divider.cifb_words(24)
    assert set(words[:12]) == {26, 28}
    assert set(words[12:]) == {23, 25}
    assert abs(np.mean(words[:12]) - 26.667) < 0.2


def test_sequence_schedule_changes_each_word_after_its_predicted_edge():
    schedule, predicted = sequence_schedule([20, 17], 10e-9, PERIOD)
    assert predicted == pytest.approx([10e-9, 10e-9 + 20 * PERIOD, 10e-9 + 37 * PERIOD])
    assert schedule[0] == (0.0, divider.LEAD)
    assert [time for time, _ in schedule[1:]] == pytest.approx([11e-9, 11e-9 + 20 * PERIOD])
    assert [word for _, word in schedule[1:]] == [20, 17]
    with pytest.raises(MeasureError):
        sequence_schedule([20], float("nan"), PERIOD)


# delays by count

def test_count_delays_recover_the_delay_of_every_edge():
    words, _ = sequences()
    delays = true_delays(words)
    input_edges, div_edges, chain = edges(words, delays)
    found = count_delays(input_edges, div_edges, words, chain + 0.3 * PERIOD)
    assert found == pytest.approx(delays, abs=1e-16)


def test_count_delays_catch_a_miscount():
    words, _ = sequences()
    delays = true_delays(words)
    input_edges, div_edges, chain = edges(words, delays)
    for late in (1, -1):
        counted = div_edges.copy()
        counted[20:] += late * PERIOD
        stepped = chain.copy()
        with pytest.raises(MeasureError, match="the first in cycle 19"):
            count_delays(input_edges, counted, words, stepped)


@pytest.mark.parametrize("damage", ["no input", "nan div", "falling input", "word 32", "half word", "short div",
                                    "short chain", "input ends", "nan chain"])
def test_count_delays_refuse_missing_or_garbled_input(damage):
    words, _ = sequences()
    input_edges, div_edges, chain = edges(words, true_delays(words))
    words = list(words)
    if damage == "no input":
        input_edges = np.array([])
    elif damage == "nan div":
        div_edges[5] = np.nan
    elif damage == "falling input":
        input_edges = input_edges[::-1]
    elif damage == "word 32":
        words[3] = 32
    elif damage == "half word":
        words[3] = 25.5
    elif damage == "short div":
        div_edges = div_edges[:-1]
    elif damage == "short chain":
        chain = chain[:-1]
    elif damage == "input ends":
        input_edges = input_edges[:-40]
    elif damage == "nan chain":
        chain[2] = np.nan
    with pytest.raises(MeasureError):
        count_delays(input_edges, div_edges, words, chain)


# fit

def test_fit_recovers_known_gains_and_decay():
    fitted, words = sequences()
    noise = np.random.default_rng(5).normal(0.0, 0.1e-12, len(words))
    delays = true_delays(words) + noise
    fit, residuals = divider.fit_word_delay(delays, words, SETTLING, len(fitted))
    assert fit.decay == pytest.approx(DECAY)
    assert fit.history == 14
    assert fit.gains == pytest.approx(GAINS, abs=0.15e-12)
    assert fit.start == pytest.approx(START, rel=0.05)
    assert np.sqrt(np.mean(residuals ** 2)) < 0.15e-12

    # the unfitted words, the modulator's own, are predicted as well
    errors = delays[len(fitted):] - fit.run_delays(words)[len(fitted):]
    assert np.max(np.abs(errors)) < 0.5e-12


@pytest.mark.parametrize("gains, decay", [(GAINS, 0.8), (GAINS[::-1], 0.8), (-GAINS, 0.5), (GAINS, 0.0)])
def test_fit_is_exact_without_noise(gains, decay):
    fitted, _ = sequences()
    fit, residuals = divider.fit_word_delay(true_delays(fitted, gains, decay), fitted, SETTLING, len(fitted))
    assert fit.decay == decay
    assert fit.gains == pytest.approx(gains, abs=1e-16)
    assert np.max(np.abs(residuals)) < 1e-16
    table = np.array(fit.plant_entry()["coefficients"])
    assert table.shape == (divider.history_length(decay), 2)
    assert table[:, 0] == pytest.approx(gains[0] * decay ** np.arange(table.shape[0]), abs=1e-18)
    assert fit.plant_entry()["bits"] == [0, 1]


@pytest.mark.parametrize("late", [1, -1])
def test_a_history_a_cycle_off_misses_the_gains(late):
    fitted, _ = sequences()
    delays = true_delays(fitted)
    if late > 0:
        fit, residuals = divider.fit_word_delay(delays[1:], fitted[:-1], SETTLING, len(fitted) - 1)
    else:
        fit, residuals = divider.fit_word_delay(delays[:-1], fitted[1:], SETTLING, len(fitted) - 1)
    assert np.max(np.abs(fit.gains - GAINS)) > 1e-12
    assert np.sqrt(np.mean(residuals ** 2)) > 2e-12


def test_prediction_takes_each_pin_of_each_cycle_back():
    fit = divider.WordFit([-8e-12, -5e-12], 0.5, [0.5, 0.25], DELAY)
    assert fit.history == 5
    # 17 sets p0 alone and 18 p1 alone; the lead word 31 sets both
    predicted = fit.predict([17, 18, 16, 16, 16, 16, 16])
    lead = [(1 - 0.5) * -8e-12 + (1 - 0.25) * -5e-12] * 5
    pins = [(-0.5 * -8e-12 + -0.25 * -5e-12)] * 11
    pins[4] = (1 - 0.5) * -8e-12 + -0.25 * -5e-12
    pins[5] = -0.5 * -8e-12 + (1 - 0.25) * -5e-12
    history = lead[:4] + pins[4:]
    expected = [DELAY + sum(0.5 ** k * history[4 + n - k] for k in range(5)) for n in range(7)]
    assert predicted == pytest.approx(expected, abs=1e-18)


def test_fit_refuses_what_it_cannot_fit():
    fitted, _ = sequences()
    delays = true_delays(fitted)
    with pytest.raises(MeasureError):
        divider.fit_word_delay(delays, [26, 28] * (len(fitted) // 2), SETTLING, len(fitted))
    with pytest.raises(MeasureError):
        divider.fit_word_delay(delays, fitted, SETTLING, SETTLING + 7)
    with pytest.raises(MeasureError):
        divider.fit_word_delay(delays, fitted, 0, len(fitted))
    with pytest.raises(MeasureError):
        divider.fit_word_delay(delays[:-1], fitted, SETTLING, len(fitted))
    with pytest.raises(MeasureError):
        divider.fit_word_delay(np.where(np.arange(delays.size) == 9, np.nan, delays), fitted, SETTLING, len(fitted))
    with pytest.raises(MeasureError):
        divider.fit_word_delay(delays, fitted[:-1] + [33], SETTLING, len(fitted))


def test_straight_fit_reads_a_straight_delay_exactly():
    fitted, _ = sequences()
    words = np.array(fitted, dtype=float)
    delays = DELAY + 3e-12 * words - 2e-12 * np.concatenate(([31], words[:-1]))
    assert divider.straight_fit(delays, fitted, 2, SETTLING, len(fitted)) < 1e-18
    assert divider.straight_fit(true_delays(fitted), fitted, 2, SETTLING, len(fitted)) > 2e-12


# mismatch samples

def test_mismatch_sample_reads_the_header(monkeypatch, tmp_path):
    cases = divider.Path(__file__).parent / "cases"
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "corner_header.spice"))
    assert not divider.mismatch_sample()
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "corner_header_sample.spice"))
    assert divider.mismatch_sample()
    garbled = tmp_path / "header.spice"
    garbled.write_text("* tt\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(garbled))
    with pytest.raises(divider.SimulationError):
        divider.mismatch_sample()
