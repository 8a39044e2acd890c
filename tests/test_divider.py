import numpy as np
import pytest

from lysynth import divider, spice
from lysynth.divider import chain_delay, ratio_misses, word_delays, word_schedule
from lysynth.measure import MeasureError, count_errors, crossings, waveforms
from lysynth.vco import bank_nodeset

PERIOD = 1 / 2.7e9


def clock_and_div(ratios, steps=40):
    """A sine clock and a div square wave that rises after every ratios[k] clock cycles."""
    total = sum(ratios) + 6
    time = np.arange(total * steps + 1) * PERIOD / steps
    clock = np.sin(2 * np.pi * time / PERIOD - 0.3)
    div = np.zeros_like(time)
    edge = 1.5 * PERIOD
    for ratio in ratios:
        div[(time >= edge) & (time < edge + 4 * PERIOD)] = 1.8
        edge += ratio * PERIOD
    div[time >= edge] = 1.8
    return time, clock, div


def test_counts_a_known_ratio():
    time, clock, div = clock_and_div([24, 24, 24])
    errors, counted = count_errors(crossings(time, clock, 0.0), crossings(time, div, 0.9), [24, 24, 24])
    assert errors == 0
    assert list(counted) == [24, 24, 24]


def test_counts_alternating_ratios():
    time, clock, div = clock_and_div([23, 25, 23, 25])
    errors, counted = count_errors(crossings(time, clock, 0.0), crossings(time, div, 0.9), [23, 25, 23, 25])
    assert errors == 0


def test_catches_off_by_one():
    time, clock, div = clock_and_div([24, 25, 24])
    errors, counted = count_errors(crossings(time, clock, 0.0), crossings(time, div, 0.9), [24, 24, 24])
    assert errors == 1
    assert list(counted) == [24, 25, 24]


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        waveforms(tmp_path / "waves.txt", 10)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9\n")
    with pytest.raises(MeasureError):
        waveforms(path, 2)


def test_chain_delay_known():
    clock = np.arange(200) * PERIOD
    first = clock[::2] + 60e-12
    second = first[::3] + 120e-12
    last = second + 40e-12
    delay = chain_delay([clock, first, second, last])
    assert delay == pytest.approx(np.full(delay.size, 220e-12))


def test_chain_delay_takes_the_latest_earlier_edge():
    clock = np.array([0.0, 1.0, 2.0, 3.0])
    last = np.array([2.25])
    assert chain_delay([clock, last]) == pytest.approx([0.25])


def test_chain_delay_needs_edges():
    with pytest.raises(MeasureError):
        chain_delay([np.array([0.0, 1.0]), np.array([])])
    with pytest.raises(MeasureError):
        chain_delay([np.array([1.0, 0.0]), np.array([2.0])])
    with pytest.raises(MeasureError):
        chain_delay([np.array([5.0]), np.array([2.0])])


def test_word_delays():
    lags = word_delays([0.0, 10.0, 20.0], [0.5, 11.8, 20.6])
    assert lags == pytest.approx([0.5, 1.8, 0.6])


def test_word_delays_before_any_edge_fails():
    with pytest.raises(MeasureError):
        word_delays([10.0, 20.0], [5.0])


def sweep():
    asked = np.array(list(range(16, 32)) + [23, 25, 23, 25])
    alternating = np.arange(asked.size) >= 16
    return asked, alternating


def test_ratio_misses_none():
    asked, alternating = sweep()
    assert ratio_misses(asked, asked.copy(), alternating) == 0


def test_ratio_misses_counts_ratios_and_stretch():
    asked, alternating = sweep()
    counted = asked.copy()
    counted[3] += 1
    assert ratio_misses(asked, counted, alternating) == 1
    counted[-1] -= 1
    assert ratio_misses(asked, counted, alternating) == 2
    counted = asked.copy()
    counted[-2] += 1
    assert ratio_misses(asked, counted, alternating) == 1


def test_ratio_misses_needs_every_ratio():
    asked, alternating = sweep()
    asked = asked.copy()
    asked[0] = 17
    with pytest.raises(MeasureError):
        ratio_misses(asked, asked, alternating)
    with pytest.raises(MeasureError):
        ratio_misses(asked[:-1], asked, alternating)


def test_cycle_counts_need_input():
    with pytest.raises(MeasureError):
        divider.cycle_counts([1.0], [1.5, 2.5], [1.2, 2.2], [1])
    with pytest.raises(MeasureError):
        divider.cycle_counts([1.0, 2.0], [1.5, 2.5], [], [])


def test_straddled_edge_counts_right_on_the_far_polarity():
    time, clock, div = clock_and_div([24, 24, 24])
    rising = crossings(time, clock, 0.0)
    div_edges = rising[[2, 26, 50, 74]] + np.array([1e-13, -1e-13, 1e-13, -1e-13])
    errors, counted = divider.cycle_counts(rising, crossings(time, clock, 0.0, "falling"), div_edges, [24, 24, 24])
    assert errors == 0 and list(counted) == [24, 24, 24]


def flips(first, second):
    return bin((first - 16) ^ (second - 16)).count("1")


def test_sweep_asks_every_ratio_once_from_distant_words():
    assert sorted(divider.SWEEP) == list(range(16, 32))
    words = [divider.LEAD] + divider.SWEEP
    assert flips(divider.LEAD, 16) == 4
    for before, after in zip(words[1:-1], words[2:]):
        assert flips(before, after) == (4 if after >= 24 else 3)


def test_word_changes_early_and_late_for_every_kind_of_ratio():
    early, late = divider.EARLY, divider.LATE
    assert divider.change_offsets(6) == [early, late, late, early, early, late]
    offsets = divider.change_offsets(len(divider.WORDS))
    sweep = len(divider.SWEEP)
    for group in ([k for k in range(sweep) if divider.WORDS[k] < 24], [k for k in range(sweep) if divider.WORDS[k] >= 24],
                  [k for k in range(sweep, len(divider.WORDS)) if divider.WORDS[k] == 23],
                  [k for k in range(sweep, len(divider.WORDS)) if divider.WORDS[k] == 25]):
        assert {offsets[k] for k in group} == {early, late}


def test_word_schedule_follows_the_predicted_edges():
    schedule, predicted = word_schedule(20e-9, PERIOD)
    assert schedule[0] == (0.0, divider.LEAD)
    assert predicted[:3] == pytest.approx([20e-9, 20e-9 + 16 * PERIOD, 20e-9 + 47 * PERIOD])
    assert predicted[-1] == pytest.approx(20e-9 + sum(divider.WORDS) * PERIOD)
    assert schedule[1] == (pytest.approx(20e-9 + divider.EARLY), 16)
    assert schedule[2] == (pytest.approx(20e-9 + 16 * PERIOD + divider.LATE), 31)
    assert [word for _, word in schedule[1:]] == divider.WORDS
    assert np.all(np.diff([time for time, _ in schedule]) > 0)


def test_word_schedule_needs_an_edge_and_a_period():
    for start, period in ((float("nan"), PERIOD), (20e-9, 0.0), (-1e-9, PERIOD), (20e-9, float("inf"))):
        with pytest.raises(MeasureError):
            word_schedule(start, period)


def test_ratio_misses_on_the_bench_words():
    asked = np.array(divider.WORDS)
    alternating = np.arange(asked.size) >= len(divider.SWEEP)
    assert ratio_misses(asked, asked.copy(), alternating) == 0
    counted = asked.copy()
    counted[divider.WORDS.index(24)] = 23
    assert ratio_misses(asked, counted, alternating) == 1
    counted[-3] = 24
    assert ratio_misses(asked, counted, alternating) == 2


def drifting_div(ratios, drift, start_phase=0.1, extra=None):
    """Rising and falling input edges, and div edges whose delay after the input edge moves by
    drift seconds every cycle, so that div passes input edges of both polarities over the run."""
    rising = np.arange(sum(ratios) + 40) * PERIOD
    falling = rising + PERIOD / 2
    whole = 5 + np.concatenate(([0], np.cumsum(ratios)))
    if extra is not None:
        whole[extra + 1:] += 1
    div = rising[whole] + start_phase * PERIOD + drift * np.arange(whole.size)
    return rising, falling, div


def test_cycle_counts_follow_a_drifting_div():
    ratios = [16, 31, 17, 30, 19, 28, 18, 29, 22, 25, 23, 24, 21, 26, 20, 27]
    for drift in (-25e-12, 25e-12):
        rising, falling, div = drifting_div(ratios, drift)
        errors, counted = divider.cycle_counts(rising, falling, div, ratios)
        assert errors == 0
        assert list(counted) == ratios
        assert min(count_errors(rising, div, ratios)[0], count_errors(falling, div, ratios)[0]) > 0


def test_cycle_counts_catch_a_real_miscount():
    ratios = [16, 31, 17, 30, 19, 28, 18, 29, 22, 25, 23, 24]
    for drift in (-25e-12, 25e-12):
        rising, falling, div = drifting_div(ratios, drift, extra=7)
        errors, counted = divider.cycle_counts(rising, falling, div, ratios)
        assert errors == 1
        assert counted[7] == 30
        assert list(np.delete(counted, 7)) == list(np.delete(ratios, 7))


def test_cycle_counts_need_whole_input():
    ratios = [16, 31, 17]
    rising, falling, div = drifting_div(ratios, 10e-12)
    with pytest.raises(MeasureError):
        divider.cycle_counts(rising, falling, div, ratios[:-1])
    with pytest.raises(MeasureError):
        divider.cycle_counts(rising, falling[:1], div, ratios)
    with pytest.raises(MeasureError):
        divider.cycle_counts(rising, falling, np.where(np.arange(div.size) == 2, np.nan, div), ratios)
    with pytest.raises(MeasureError):
        divider.cycle_counts(rising, falling[::-1], div, ratios)


def test_delay_deck_guesses_the_bank_switch_nodes(monkeypatch):
    monkeypatch.setattr(spice, "divider_state", lambda: {"xmmd.out1p": 1.8})
    text = divider.delay_body(14, 0.85, divider.DELAY_STOP)
    assert "xvco vctrl 0 vdd vdd vdd 0 nbias 0 outp outn vdd 0 vco" in text
    assert bank_nodeset("xvco") in text
