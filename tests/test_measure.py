import math
from pathlib import Path

import numpy as np
import pytest

from lysynth import measure
from lysynth.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-9
STEP = 1e-9
TAU = 0.4e-6
CYCLES = 300


def clock(edges, period, duty=0.3, ramp=80e-12, vdd=1.8, sample=10e-12, stop=3.2e-6):
    """Sampled square wave whose rising ramps are centred on edges."""
    corners, levels = [0.0], [0.0]
    for edge in edges:
        corners += [edge - ramp / 2, edge + ramp / 2, edge + duty * period - ramp / 2, edge + duty * period + ramp / 2]
        levels += [0.0, vdd, vdd, 0.0]
    time = np.arange(0.0, stop, sample)
    return time, np.interp(time, corners, levels)


def settling_pair():
    ref = 20e-9 + PERIOD * np.arange(CYCLES)
    div = ref + STEP * np.exp(-(ref - ref[0]) / TAU)
    return ref, div


def expected_lock(ref, div):
    spread = np.mean(np.exp(np.arange(measure.WINDOW) * PERIOD / TAU))
    final = np.mean(div[-measure.WINDOW:] - ref[-measure.WINDOW:])
    threshold = ref[0] + TAU * math.log(STEP * spread / (measure.LOCK_TOLERANCE + final))
    return ref[np.searchsorted(ref, threshold)]


# edges

def test_crossings_find_both_edges():
    ref, _ = settling_pair()
    time, wave = clock(ref[:20], PERIOD)
    rising = measure.crossings(time, wave, 0.9, "rising")
    falling = measure.crossings(time, wave, 0.9, "falling")
    assert np.allclose(rising, ref[:20], atol=1e-13, rtol=0)
    assert np.allclose(falling, ref[:20] + 0.3 * PERIOD, atol=1e-13, rtol=0)


def test_crossings_interpolate_between_samples():
    rising = measure.crossings([0.0, 1e-9], [0.0, 1.8], 0.45)
    assert rising == pytest.approx([0.25e-9], abs=1e-18)


def test_frequency_over_fixed_count():
    edges = np.arange(200) / 2.4e9
    assert measure.frequency(edges, 64) == pytest.approx(2.4e9, rel=1e-9)
    assert measure.frequency(edges[::2], 64) == pytest.approx(1.2e9, rel=1e-9)
    assert measure.periods(edges, 3, start=edges[10]) == pytest.approx([1 / 2.4e9] * 3)


def test_frequency_needs_enough_edges():
    with pytest.raises(MeasureError):
        measure.frequency(np.arange(10) / 2.4e9, 64)


# phase error and lock

def test_phase_error_sign_and_edge():
    ref, div = settling_pair()
    time, ref_wave = clock(ref, PERIOD)
    _, div_wave = clock(div, PERIOD, duty=0.5)
    times, errors = measure.phase_errors(measure.crossings(time, ref_wave, 0.9), measure.crossings(time, div_wave, 0.9))
    assert errors[0] == pytest.approx(STEP, abs=1e-12)
    assert times[0] == pytest.approx(ref[0], abs=1e-12)
    _, swapped = measure.phase_errors(div, ref)
    assert swapped[0] == pytest.approx(-STEP, abs=1e-15)


def test_lock_time_of_exponential_settling():
    ref, div = settling_pair()
    times, errors = measure.phase_errors(ref, div)
    locked, held, final = measure.lock(times, errors)
    assert locked == pytest.approx(expected_lock(ref, div), abs=1e-12)
    assert 1.0e-6 < locked < 1.2e-6
    assert held == pytest.approx(ref[-1] - locked, abs=1e-12)
    assert final == pytest.approx(np.mean(div[-32:] - ref[-32:]), abs=1e-15)


def test_lock_time_from_waveforms():
    ref, div = settling_pair()
    time, ref_wave = clock(ref, PERIOD)
    _, div_wave = clock(div, PERIOD)
    times, errors = measure.phase_errors(measure.crossings(time, ref_wave, 0.9), measure.crossings(time, div_wave, 0.9))
    assert measure.lock(times, errors)[0] == pytest.approx(expected_lock(ref, div), abs=1e-12)


def test_running_mean_stamp_is_last_cycle():
    times = np.arange(40) * PERIOD
    errors = np.arange(40) * 1e-12
    stamps, means = measure.running_mean(times, errors)
    assert stamps[0] == times[31]
    assert means[0] == pytest.approx(15.5e-12)
    assert means[-1] == pytest.approx(23.5e-12)


# a window leaves the band while it holds 3 cycles of 1.5 ns or 6 of 0.6 ns
@pytest.mark.parametrize("early, late, first_locked", [(1.5e-9, 0.6e-9, 214), (0.6e-9, 1.5e-9, 217)])
def test_lock_follows_the_last_excursion(early, late, first_locked):
    times = PERIOD * np.arange(CYCLES)
    errors = np.zeros(CYCLES)
    errors[100:108] = early
    errors[180:188] = late
    locked, held, final = measure.lock(times, errors)
    assert locked == times[first_locked]
    assert held == times[-1] - times[first_locked]
    assert final == 0


def test_loop_that_never_settles_holds_nothing():
    times = PERIOD * np.arange(CYCLES)
    errors = 20e-12 * np.arange(CYCLES)
    locked, held, _ = measure.lock(times, errors)
    assert held < 10 * PERIOD
    assert locked > times[-10]


def test_cycle_slip_shows_as_a_period():
    ref = PERIOD * np.arange(100)
    div = np.concatenate((ref[:50] + 1e-10, ref[51:] + 1e-10))
    _, errors = measure.phase_errors(ref, div)
    assert errors[49] == pytest.approx(1e-10)
    assert errors[50] == pytest.approx(PERIOD + 1e-10)


# hold after lock, on the error less the quantization phase

def held_trace(final=-40e-12):
    """A corrected error that settles from a 1 ns step onto final, its lock time by the 32-cycle means, and its times."""
    times = 20e-9 + PERIOD * np.arange(450)
    errors = final + STEP * np.exp(-(times - times[0]) / TAU)
    locked, _, _ = measure.lock(times, errors)
    return times, errors, locked


def test_clean_settling_holds_to_the_end():
    times, errors, locked = held_trace()
    assert measure.hold(times, errors, locked, -40e-12) == pytest.approx(times[-1] - locked, abs=1e-15)


def test_hold_is_measured_from_the_given_final_value():
    # the same trace judged against the final value of the other sign leaves at the first cycle after lock
    times, errors, locked = held_trace(final=60e-12)
    assert measure.hold(times, errors, locked, 60e-12) == pytest.approx(times[-1] - locked, abs=1e-15)
    first = np.searchsorted(times, locked, side="right")
    assert measure.hold(times, errors, locked, -60e-12) == pytest.approx(times[first] - locked, abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_late_ring_ends_hold(sign):
    # a ring of 150 ps from cycle 180, decaying by 0.8 a cycle, ends hold at its first cycle
    times, errors, locked = held_trace()
    cycles = np.arange(times.size)
    late = cycles >= 180
    errors[late] += sign * 150e-12 * np.cos(np.pi * (cycles[late] - 180)) * 0.8 ** (cycles[late] - 180)
    held = measure.hold(times, errors, locked, -40e-12)
    assert held == pytest.approx(times[180] - locked, abs=1e-15)
    assert held < 1.0e-6 < times[-1] - locked


@pytest.mark.parametrize("size, leaves", [(90e-12, False), (110e-12, True), (190e-12, True)])
def test_hold_tolerance_is_100_ps(size, leaves):
    times, errors, locked = held_trace()
    errors[380] += size
    expected = times[380] - locked if leaves else times[-1] - locked
    assert measure.hold(times, errors, locked, -40e-12) == pytest.approx(expected, abs=1e-15)


def test_slow_drift_after_lock_ends_hold():
    # 0.4 ps a cycle from lock on: the final value sits 113 ps above the first cycle after lock
    times = 20e-9 + PERIOD * np.arange(450)
    errors = np.where(np.arange(450) < 150, 0.0, 0.4e-12 * (np.arange(450) - 150))
    final = float(np.mean(errors[-measure.WINDOW:]))
    assert final == pytest.approx(113.4e-12, abs=0.1e-12)
    held = measure.hold(times, errors, times[150], final)
    assert held == pytest.approx(PERIOD, abs=1e-15)
    assert held < 1.0e-6


def test_drift_within_the_tolerance_holds():
    # 0.3 ps a cycle leaves the first cycle after lock 85 ps from the final value
    times = 20e-9 + PERIOD * np.arange(450)
    errors = np.where(np.arange(450) < 150, 0.0, 0.3e-12 * (np.arange(450) - 150))
    final = float(np.mean(errors[-measure.WINDOW:]))
    assert measure.hold(times, errors, times[150], final) == pytest.approx(times[-1] - times[150], abs=1e-15)


def test_hold_starts_after_the_lock_stamp():
    # the cycle stamped with lock itself is not judged
    times = PERIOD * np.arange(100)
    errors = np.zeros(100)
    errors[40] = 500e-12
    assert measure.hold(times, errors, times[40], 0.0) == pytest.approx(times[-1] - times[40], abs=1e-15)
    assert measure.hold(times, errors, times[39], 0.0) == pytest.approx(PERIOD, abs=1e-15)


@pytest.mark.parametrize("times, errors, locked, final", [
    (PERIOD * np.arange(100), np.where(np.arange(100) == 70, np.nan, 0.0), 30 * PERIOD, 0.0),
    (PERIOD * np.arange(100), np.zeros(99), 30 * PERIOD, 0.0),
    (PERIOD * np.arange(40), np.zeros(40), 10 * PERIOD, 0.0),
    (PERIOD * np.arange(100)[::-1], np.zeros(100), 30 * PERIOD, 0.0),
    (PERIOD * np.arange(100), np.zeros(100), np.nan, 0.0),
    (PERIOD * np.arange(100), np.zeros(100), 30 * PERIOD, np.nan),
    (PERIOD * np.arange(100), np.zeros(100), 120 * PERIOD, 0.0),
    (PERIOD * np.arange(100), np.zeros(100), -PERIOD, 0.0),
])
def test_hold_refuses_bad_input(times, errors, locked, final):
    with pytest.raises(MeasureError):
        measure.hold(times, errors, locked, final)


# power

def test_average_power_of_a_step():
    time = np.array([0.0, 0.5e-6, 0.5e-6 + 1e-12, 2e-6])
    current = np.array([0.0, 0.0, 10e-3, 10e-3])
    assert measure.average_power(time, current, 1.8, 1.0e-6, 2.0e-6) == pytest.approx(18e-3, rel=1e-9)
    assert measure.average_power(time, current, 1.8, 0.0, 1.0e-6) == pytest.approx(9e-3, rel=1e-4)


def test_average_power_window_outside_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(11), 1.8, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(11), 1.8, 0.5e-6, 0.5e-6)


# divider count

def count_case(seed=1):
    generator = np.random.default_rng(seed)
    ratios = np.where(generator.random(60) < 0.5, 23, 25)
    vco = np.arange(int(ratios.sum()) + 40) / 2.4e9 + 3e-12
    div = vco[np.concatenate(([5], 5 + np.cumsum(ratios)))] + 50e-12
    return vco, div, ratios


def test_count_clean():
    vco, div, ratios = count_case()
    errors, counted = measure.count_errors(vco, div, ratios)
    assert errors == 0
    assert np.array_equal(counted, ratios)


def test_count_catches_a_wrong_ratio():
    vco, div, ratios = count_case()
    asked = ratios.copy()
    asked[17] = 48 - asked[17]
    assert measure.count_errors(vco, div, asked)[0] == 1
    moved = div.copy()
    moved[30] += 1 / 2.4e9
    assert measure.count_errors(vco, moved, ratios)[0] == 2


def test_count_catches_a_shifted_word():
    vco, div, ratios = count_case()
    shifted = np.roll(ratios, 1)
    assert measure.count_errors(vco, div, shifted)[0] == np.count_nonzero(shifted != ratios)
    assert np.count_nonzero(shifted != ratios) > 10


def test_count_needs_one_ratio_per_cycle():
    vco, div, ratios = count_case()
    with pytest.raises(MeasureError):
        measure.count_errors(vco, div, ratios[:-1])


def test_word_of_bits():
    time = np.array([0.0, 1e-9, 1.1e-9, 3e-9])
    low, high = np.array([0, 0, 1.8, 1.8]), np.array([1.8, 1.8, 0, 0])
    assert list(measure.word_at(time, [high, low, low, high], [0.5e-9, 2e-9], 0.9)) == [9, 6]


# bad input

@pytest.mark.parametrize("time, signal", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1e-9, 2e-9], [0.0, 1.8]),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 1.8]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.8, 0.0]),
])
def test_crossings_refuse_bad_waveforms(time, signal):
    with pytest.raises(MeasureError):
        measure.crossings(time, signal, 0.9)


def test_crossings_refuse_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1e-9], [0.0, 1.8], 0.9, "rise")


def test_lock_refuses_short_or_nan_input():
    ref, div = settling_pair()
    times, errors = measure.phase_errors(ref, div)
    with pytest.raises(MeasureError):
        measure.lock(times[:40], errors[:40])
    bad = errors.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        measure.lock(times, bad)
    with pytest.raises(MeasureError):
        measure.lock(times, errors[:-1])


def test_phase_errors_refuse_unpaired_edges():
    ref = PERIOD * np.arange(50)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, ref[:1])
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, 1e-6 + ref)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref[::-1], ref)


def test_waveform_file_reads():
    time, (first, second) = measure.waveforms(CASES / "wrdata_clock.txt", 2)
    assert measure.crossings(time, first, 0.9)[0] == pytest.approx(0.5e-10)
    assert measure.crossings(time, second, 0.9, "falling")[0] == pytest.approx(5.05e-9)


@pytest.mark.parametrize("name, columns", [
    ("missing.txt", 2),
    ("wrdata_garbled.txt", 2),
    ("wrdata_nan.txt", 1),
    ("wrdata_short_row.txt", 2),
    ("wrdata_clock.txt", 3),
])
def test_waveform_file_refuses_bad_files(name, columns):
    with pytest.raises(MeasureError):
        measure.waveforms(CASES / name, columns)


def test_empty_waveform_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        measure.waveforms(empty, 1)


def test_table_reads_named_columns():
    time, vectors = measure.table(CASES / "table_clock.txt", ["ref", "div"])
    assert measure.crossings(time, vectors["ref"], 0.9)[0] == pytest.approx(0.5e-10)
    assert measure.crossings(time, vectors["div"], 0.9, "falling")[0] == pytest.approx(5.05e-9)


@pytest.mark.parametrize("name, names", [
    ("missing.txt", ["ref"]),
    ("table_missing_column.txt", ["ref", "div"]),
    ("table_clock.txt", ["div", "ref"]),
    ("wrdata_garbled.txt", ["a", "b", "c"]),
])
def test_table_refuses_bad_files(name, names):
    with pytest.raises(MeasureError):
        measure.table(CASES / name, names)


# named columns of a sweep

def test_pump_table_reads_columns():
    table = measure.columns(CASES / "pump_sweep_up.txt", ["v-sweep", "i(vforce)"])
    assert table["v-sweep"] == pytest.approx([0.35, 0.40, 0.45])
    assert table["i(vforce)"] == pytest.approx([99.06e-6, 99.05e-6, 99.04e-6])


@pytest.mark.parametrize("name", ["pump_sweep_garbled.txt", "pump_sweep_nan.txt", "no_such_file.txt"])
def test_bad_pump_table_fails(name):
    with pytest.raises(MeasureError):
        measure.columns(CASES / name, ["v-sweep", "i(vforce)"])


def test_pump_table_with_other_columns_fails():
    with pytest.raises(MeasureError):
        measure.columns(CASES / "pump_sweep_up.txt", ["v-sweep", "i(vsense)"])


def test_window_frequency_counts_whole_periods():
    edges = 1e-9 + np.arange(200) / 2.4e9
    assert measure.window_frequency(edges, 10e-9, 50e-9) == pytest.approx(2.4e9, rel=1e-9)


def test_window_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.window_frequency(np.array([1e-9, 2e-9]), 0.0, 3e-9)


# settled end of a settling run

def modulated_run(cycles, start=0, pump=1.0):
    """Phase errors of the model loop from a 1 ns step, in spread mode with the bit-true divider words,
    less the modulator's quantization phase, as the loop bench judges a settling run's end."""
    from lysynth import logic, loop
    from model.loop import locked_state, simulate
    from model.plant import Plant

    plant = Plant.load(CASES / "plant_typical.json").scaled_pump(pump)
    band = plant.band_near(2.4e9)
    ratios, _ = logic.divider_sequence("00", start + cycles)
    errors, _, _ = simulate(plant, 100e6, band, ratios[start:], locked_state(plant, band, 2.4e9), phase_step=1e-9)
    phase = loop.quantization_phase(start + cycles)[start:start + cycles]
    return 40e-9 + 10e-9 * np.arange(cycles), errors - phase


@pytest.mark.parametrize("cycles, start, pump", [(450, 0, 1.0), (450, 4, 1.0), (450, 6, 0.7), (450, 2, 1.4),
                                                 (450, 8, 1.0), (900, 0, 1.0), (900, 5, 0.7)])
def test_settled_run_agrees_within_the_bound(cycles, start, pump):
    times, errors = modulated_run(cycles, start, pump)
    earlier, later, drift = measure.settled_end(times, errors)
    assert abs(drift) < measure.SETTLED_BOUND
    assert earlier == pytest.approx(np.mean(errors[-200:-100]))
    assert later == pytest.approx(np.mean(errors[-100:]))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("start, pump", [(0, 1.0), (4, 1.0), (6, 0.7), (2, 1.4), (8, 1.4)])
def test_slow_tail_fails_in_either_sign(sign, start, pump):
    times, errors = modulated_run(450, start, pump)
    tail = sign * 300e-12 * np.exp(-(times - times[0]) / 2e-6)
    _, _, drift = measure.settled_end(times, errors + tail)
    assert abs(drift) > measure.SETTLED_BOUND
    assert np.sign(drift) == -sign


def test_slow_tail_has_gone_by_the_end_of_a_long_run():
    times, errors = modulated_run(1000)
    tail = 300e-12 * np.exp(-(times - times[0]) / 2e-6)
    assert abs(measure.settled_end(times, errors + tail)[2]) < measure.SETTLED_BOUND


def test_a_run_too_short_shows_no_settled_end():
    times, errors = modulated_run(440)
    with pytest.raises(MeasureError):
        measure.settled_end(times, errors)


def test_settled_end_of_known_means():
    times = 10e-9 * np.arange(500)
    errors = np.where(np.arange(500) < 400, -40e-12, -10e-12)
    assert measure.settled_end(times, errors) == pytest.approx((-40e-12, -10e-12, 30e-12))
    errors = np.where(np.arange(500) < 400, -10e-12, -40e-12)
    assert measure.settled_end(times, errors) == pytest.approx((-10e-12, -40e-12, -30e-12))


@pytest.mark.parametrize("times, errors", [
    (10e-9 * np.arange(500), np.full(499, -40e-12)),
    (10e-9 * np.arange(500), np.where(np.arange(500) == 450, np.nan, -40e-12)),
    (10e-9 * np.arange(500)[::-1], np.full(500, -40e-12)),
    (10e-9 * np.arange(150), np.full(150, -40e-12)),
])
def test_settled_end_refuses_bad_input(times, errors):
    with pytest.raises(MeasureError):
        measure.settled_end(times, errors)


# hold margin

@pytest.mark.parametrize("peak, expected", [(99.74e-12, 0.26e-12), (100.1e-12, -0.1e-12), (40e-12, 60e-12)])
def test_hold_margin_of_the_nearest_cycle(peak, expected):
    times = 1e-8 * np.arange(200)
    corrected = np.full(200, -30e-12)
    corrected[101] = -30e-12 + peak
    corrected[150] = -30e-12 - peak / 2
    assert measure.hold_margin(times, corrected, times[100], -30e-12) == pytest.approx(expected, abs=1e-15)
    corrected[101], corrected[150] = -30e-12 + peak / 2, -30e-12 - peak
    assert measure.hold_margin(times, corrected, times[100], -30e-12) == pytest.approx(expected, abs=1e-15)


def test_hold_margin_without_a_cycle_after_lock_fails():
    times = 1e-8 * np.arange(100)
    with pytest.raises(MeasureError):
        measure.hold_margin(times, np.zeros(100), times[-1], 0.0)
